import pytest

from arquet.cells import CELLS
from arquet.circuit import Cell, Device, Port
from arquet.layout.placement import (
    Finger, Pitches, PlacementError, cell_width, complementary, density, floating_nets, fold, lay_row, lay_strip,
    least_trails, matched_top, odd_nets, paired_fold, placements, row_extent, trails, wire_estimate)
from arquet.rules import RuleTable
from arquet.template import Template

SUPPLIES = [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")]


@pytest.fixture(scope="module")
def pitches():
    rules = RuleTable.load()
    return Pitches(rules, Template.load(rules))


def nand2():
    return Cell("probe_nand2", [Port("A", "input"), Port("B", "input"), Port("Y", "output")] + SUPPLIES,
                [Device("N1", "nmos", "Y", "A", "x", 2), Device("N2", "nmos", "x", "B", "VSS", 2),
                 Device("P1", "pmos", "Y", "A", "VDD", 2), Device("P2", "pmos", "Y", "B", "VDD", 2)],
                {"Y": "!(A & B)"})


def nmos_fingers(name, pitches):
    return fold([d for d in CELLS[name]().devices if d.kind == "nmos"], pitches)


# folding

@pytest.mark.parametrize("units, count, width", [(1, 1, 300), (3, 1, 900), (4, 2, 600), (6, 2, 900), (12, 4, 900)])
def test_fold_into_fingers_of_at_most_three_units(pitches, units, count, width):
    fingers = fold([Device("N1", "nmos", "d", "g", "s", units)], pitches)
    assert len(fingers) == count and {f.width for f in fingers} == {width}


def test_folded_fingers_alternate_and_share_their_diffusions(pitches):
    fingers = fold([Device("N1", "nmos", "d", "g", "s", 6)], pitches)
    assert [(f.left, f.right) for f in fingers] == [("s", "d"), ("d", "s")]


def test_fold_off_the_grid_fails(pitches):
    with pytest.raises(PlacementError, match="do not fold"):
        fold([Device("N1", "nmos", "d", "g", "s", 19)], pitches)


# euler trails

@pytest.mark.parametrize("name, least", [("arq_pg_dcvspg_1", 2), ("arq_merge_dcvspg_1", 4), ("arq_sum_dcvspg_1", 1)])
def test_least_trails_of_the_dcvspg_networks(pitches, name, least):
    assert least_trails(nmos_fingers(name, pitches)) == least


def test_odd_nets_of_the_merge_set_its_strips(pitches):
    assert odd_nets(nmos_fingers("arq_merge_dcvspg_1", pitches)) == sorted(
        ["n1", "n2", "VDD", "VSS", "GI", "GI_N", "PI", "PI_N"])


@pytest.mark.parametrize("name", ["arq_pg_dcvspg_1", "arq_merge_dcvspg_1", "arq_sum_dcvspg_1"])
def test_every_decomposition_is_a_set_of_trails_using_each_finger_once(pitches, name):
    fingers = nmos_fingers(name, pitches)
    found = trails(fingers)
    assert found
    for decomposition in found:
        assert len(decomposition) == least_trails(fingers)
        used = sorted((f.device, frozenset((f.left, f.right))) for strip in decomposition for f in strip)
        assert used == sorted((f.device, frozenset((f.left, f.right))) for f in fingers)
        for strip in decomposition:
            assert all(a.right == b.left for a, b in zip(strip, strip[1:]))


def test_trails_of_two_separate_parts():
    fingers = [Finger("N1", "nmos", "a", "g", "b", 300), Finger("N2", "nmos", "c", "g", "d", 300)]
    assert least_trails(fingers) == 2
    assert all(len(option) == 2 for option in trails(fingers))


def test_trails_search_that_finds_nothing_fails():
    fingers = [Finger(f"N{i}", "nmos", "a", "g", "b", 300) for i in range(3)]
    with pytest.raises(PlacementError, match="no decomposition"):
        trails(fingers, budget=1)


# positions along a row

def test_series_node_of_a_stack_has_no_contact(pitches):
    cell = nand2()
    fingers = fold([d for d in cell.devices if d.kind == "nmos"], pitches)
    assert floating_nets(cell, fingers) == {"x"}
    strip = lay_strip("bottom", trails(fingers)[0][0], 255, pitches, {"x"})
    assert [n.contacted for n in strip.nodes] == [True, False, True]
    gates = [g.x for g in strip.gates]
    assert gates[1] - gates[0] == pitches.stacked
    assert strip.nodes[-1].x - gates[-1] == pitches.contact_to_gate


def test_node_that_a_gate_also_uses_keeps_its_contact(pitches):
    cell = CELLS["arq_split_1"]()
    fingers = fold(cell.devices, pitches)
    assert floating_nets(cell, fingers) == set()


def test_contacted_strip_steps_by_the_contact_pitch(pitches):
    fingers = [Finger("N1", "nmos", "a", "g", "b", 300), Finger("N2", "nmos", "b", "h", "c", 600)]
    strip = lay_strip("bottom", fingers, 255, pitches, set())
    assert [n.x for n in strip.nodes] == [255, 765, 1275]
    assert [g.x for g in strip.gates] == [510, 1020]

    # the node between two widths takes the narrower band
    assert (strip.nodes[1].low, strip.nodes[1].high) == (480, 780)


def test_merge_row_is_at_least_seventeen_sites(pitches):
    """The merge's nMOS network needs four strips and sixteen contacted diffusions, 8.16 um with
    the side margins of Act.b / 2."""
    fingers = nmos_fingers("arq_merge_dcvspg_1", pitches)
    order = trails(fingers)[0]
    row = lay_row("bottom", order, pitches, set())
    assert sum(len(strip.nodes) for strip in row) == 16
    assert row_extent("bottom", row, pitches) == 8160
    assert cell_width({"bottom": row}, pitches) == 17 * pitches.site


def test_top_row_keeps_the_nwell_enclosure_at_the_side(pitches):
    fingers = [Finger("P1", "pmos", "a", "g", "VDD", 300)]
    row = lay_row("top", [fingers], pitches, set())
    assert row[0].left - pitches.contact_reach == pitches.top_margin
    assert pitches.top_margin > pitches.bottom_margin


def test_least_sites_widens_the_cell(pitches):
    row = lay_row("bottom", [[Finger("N1", "nmos", "a", "g", "b", 300)]], pitches, set())
    assert cell_width({"bottom": row}, pitches) == 3 * pitches.site
    assert cell_width({"bottom": row}, pitches, least_sites=5) == 5 * pitches.site


# scoring

@pytest.mark.parametrize("intervals, most", [
    ([(0, 10), (5, 20), (30, 40)], 2),
    ([(30, 40), (5, 20), (0, 10)], 2),
    ([(0, 10), (10, 20)], 2),
    ([(0, 9), (10, 20)], 1),
    ([], 0),
])
def test_density_counts_the_busiest_point(intervals, most):
    assert density(intervals) == most


def test_wire_estimate_prefers_the_shorter_net(pitches):
    near = {"bottom": lay_row("bottom", [[Finger("N1", "nmos", "a", "g", "b", 300),
                                          Finger("N2", "nmos", "b", "h", "c", 300)]], pitches, set())}
    far = {"bottom": lay_row("bottom", [[Finger("N1", "nmos", "a", "g", "b", 300)],
                                         [Finger("N2", "nmos", "c", "h", "b", 300)]], pitches, set())}
    for first, second in ((near, far), (far, near)):
        scores = [wire_estimate(rows, {}, 0) for rows in (first, second)]
        assert min(scores) == wire_estimate(near, {}, 0) < wire_estimate(far, {}, 0)


def test_placements_are_narrowest_first_and_inside_the_cell(pitches):
    cell = CELLS["arq_pg_dcvspg_1"]()
    found = placements(cell, pitches, {}, 4080, keep=4, least_sites=len(cell.signal_ports))
    assert found and all(p.width == found[0].width for p in found)
    for placement in found:
        for side, strips in placement.rows.items():
            assert row_extent(side, strips, pitches) <= placement.width
        devices = sorted(f.device for strip in placement.strips() for f in strip.fingers)
        assert devices == sorted(d.name for d in cell.devices)


# paired placement

def test_complementary_cells_are_the_static_gates():
    assert complementary(nand2()) and complementary(CELLS["arq_sum_cmos_1"]())
    assert not complementary(CELLS["arq_sum_dcvs_1"]()) and not complementary(CELLS["arq_pg_dcvspg_1"]())


def test_paired_fold_gives_each_gate_as_many_fingers_in_both_rows(pitches):
    cell = CELLS["arq_sum_cmos_1"]()
    for units in (3, 2):
        nfingers, pfingers = paired_fold(cell, pitches, units)
        for gate in {d.gate for d in cell.devices}:
            assert sum(f.gate == gate for f in nfingers) == sum(f.gate == gate for f in pfingers), (units, gate)
        assert all(f.width <= units * pitches.unit for f in nfingers + pfingers)


def test_paired_fold_splits_the_side_with_fewer_fingers(pitches):
    cell = Cell("probe_inverter", [Port("A", "input"), Port("Y", "output")] + SUPPLIES,
                [Device("N1", "nmos", "Y", "A", "VSS", 2), Device("P1", "pmos", "Y", "A", "VDD", 4)], {"Y": "!A"})
    nfingers, pfingers = paired_fold(cell, pitches, 2)
    assert [f.width for f in nfingers] == [300, 300] and [f.width for f in pfingers] == [600, 600]


def test_paired_fold_refuses_fingers_below_a_unit(pitches):
    # one-unit pMOS fingers would need the 3-unit nMOS of the sum's carry stack in half units
    assert paired_fold(CELLS["arq_sum_cmos_1"](), pitches, 1) is None
    cell = Cell("probe_inverter", [Port("A", "input"), Port("Y", "output")] + SUPPLIES,
                [Device("N1", "nmos", "Y", "A", "VSS", 1), Device("P1", "pmos", "Y", "A", "VDD", 4)], {"Y": "!A"})
    assert paired_fold(cell, pitches, 2) is None


def test_paired_placements_stand_gate_over_gate(pitches):
    cell = CELLS["arq_sum_cmos_1"]()
    found = placements(cell, pitches, {}, 4080, keep=3, least_sites=len(cell.signal_ports), paired=True,
                       finger_units=2)
    assert found and all(p.width == found[0].width for p in found)
    for placement in found:
        columns = {side: sorted((g.x, g.net) for strip in strips for g in strip.gates)
                   for side, strips in placement.rows.items()}
        assert columns["bottom"] == columns["top"]


def test_paired_placement_of_a_ratioed_cell_fails(pitches):
    cell = CELLS["arq_sum_dcvs_1"]()
    with pytest.raises(PlacementError, match="not every gate drives both rows"):
        placements(cell, pitches, {}, 4080, paired=True)


def test_matched_top_follows_the_bottom_gates(pitches):
    nfingers, pfingers = paired_fold(nand2(), pitches, 3)
    bottom = [[nfingers[0], nfingers[1]]]
    top = matched_top(bottom, pfingers)
    assert [f.gate for strip in top for f in strip] == ["A", "B"]
    assert matched_top([[nfingers[0]]], pfingers) is None
