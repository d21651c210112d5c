import itertools

import pytest

from arquet.build import draw
from arquet.cells import CELLS
from arquet.layout.generator import (
    LayoutError, Plan, RowGenerator, Strip, Finger, gap, grown, place_pin, spread)
from arquet.layout.tap import _contacts
from arquet.layout.shapes import CellLayout, GridError
from arquet.rules import RuleTable
from arquet.synth import resolve
from arquet.template import Template


@pytest.fixture(scope="module")
def rules():
    return RuleTable.load()


@pytest.fixture(scope="module")
def template(rules):
    return Template.load(rules)


DCVSPG_CELLS = ["arq_pg_dcvspg_1", "arq_merge_dcvspg_1", "arq_sum_dcvspg_1"]
ROW_CELLS = DCVSPG_CELLS + ["arq_drbuf_1", "arq_outinv_1", "arq_buf_1", "arq_split_1", "arq_tiehi_1",
                            "arq_tielo_1"]


@pytest.fixture(scope="module")
def layouts(rules, template):
    return {name: draw(CELLS[name](), rules, template) for name in ROW_CELLS}


@pytest.fixture(scope="module", params=ROW_CELLS)
def row_cell(request, layouts):
    return request.param, layouts[request.param]


@pytest.fixture(scope="module")
def pg_layout(layouts):
    return layouts["arq_pg_dcvspg_1"]


@pytest.mark.parametrize("track", [0, 1, 11, 12])
def test_pin_off_signal_track_refused(template, track):
    layout = CellLayout("probe", 1.92, template.height)
    with pytest.raises(LayoutError, match=f"track {track} is off the signal tracks"):
        place_pin(layout, template, "A", track, 0.1, 1.0)


@pytest.mark.parametrize("track", [2, 10])
def test_pin_on_outer_signal_track_accepted(template, track):
    layout = CellLayout("probe", 1.92, template.height)
    place_pin(layout, template, "A", track, 0.1, 1.0)
    assert layout.labels[0].y == template.track_y(track)


@pytest.mark.parametrize("value", [0.1234, 0.0025, 1.0001])
def test_shape_off_grid_refused(value):
    layout = CellLayout("probe", 1.92, 5.04)
    with pytest.raises(GridError, match="off the 5 nm grid"):
        layout.add("Metal1", value, 0.0, 1.0, 0.16, "A")


def test_shape_on_grid_accepted():
    layout = CellLayout("probe", 1.92, 5.04)
    layout.add("Metal1", 0.005, 0.0, 1.0, 0.16, "A")
    assert len(layout.shapes) == 1


def test_pg_pass_trees_match_function():
    cell = CELLS["arq_pg_dcvspg_1"]()
    passes = [d for d in cell.devices if d.kind == "nmos"]
    assert len(passes) == 8
    assert sum(d.kind == "pmos" for d in cell.devices) == 4
    assert all(d.units == 1 for d in cell.devices)

    class Network:
        devices = passes
        outputs = ["G", "G_N", "P", "P_N"]

    for a, b in itertools.product((0, 1), repeat=2):
        values = resolve(Network, {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b})
        assert values["G"] == (a & b) and values["G_N"] == 1 - (a & b)
        assert values["P"] == (a ^ b) and values["P_N"] == 1 - (a ^ b)


def test_pins_reach_metal2(row_cell, rules, template):
    name, layout = row_cell
    cell = CELLS[name]()
    assert set(layout.access) == set(cell.signal_ports)
    metal2 = [(s.x0, s.y0, s.x1, s.y1) for s in layout.shapes if s.layer == "Metal2"]
    half_via = rules["V1.a"] / 2
    for net, (x, y) in layout.access.items():
        assert round((x - template.site_width / 2) / template.site_width, 6).is_integer(), net
        pins = [s for s in layout.shapes if s.purpose == "pin" and s.net == net]
        reach = half_via + rules["V1.c1"] - 1e-9
        assert any(p.x0 <= x - reach and x + reach <= p.x1
                   and p.y0 <= y <= p.y1 for p in pins), net
        pad = (x - half_via - rules["Mn.c"], y - half_via - rules["Mn.c1"],
               x + half_via + rules["Mn.c"], y + half_via + rules["Mn.c1"])
        assert all(gap(pad, other) >= rules["Mn.b"] - 1e-9 for other in metal2), net

    # the router takes every pin at once, so no two landings may crowd each other
    pads = {net: (x - half_via - rules["Mn.c"], y - half_via - rules["Mn.c1"],
                  x + half_via + rules["Mn.c"], y + half_via + rules["Mn.c1"])
            for net, (x, y) in layout.access.items()}
    for first, second in itertools.combinations(sorted(pads), 2):
        assert gap(pads[first], pads[second]) >= rules["Mn.b"] - 1e-9, (first, second)


def test_signal_metal1_is_pin_throughout(row_cell):
    _, layout = row_cell
    ports = {net for net in layout.access}
    drawn = {(s.x0, s.y0, s.x1, s.y1, s.net) for s in layout.on("Metal1") if s.net in ports}
    pins = {(s.x0, s.y0, s.x1, s.y1, s.net) for s in layout.on("Metal1", "pin")}
    assert drawn <= pins


def test_pins_on_signal_tracks(row_cell, template):
    _, layout = row_cell
    for label in layout.labels:
        if label.text in ("VDD", "VSS"):
            continue
        track = round(label.y / template.track_pitch, 6)
        assert track.is_integer() and template.is_signal_track(int(track)), label
        assert any(s.x0 <= label.x <= s.x1 and s.y0 <= label.y <= s.y1 for s in layout.on("Metal1", "pin")
                   if s.net == label.text), label


def test_cell_fits_the_site_grid(row_cell, template):
    _, layout = row_cell
    sites = layout.width / template.site_width
    assert abs(sites - round(sites)) < 1e-9
    rails = [s for s in layout.shapes if s.layer == "Metal1" and s.net in ("VDD", "VSS") and s.purpose == "pin"]
    assert sorted((s.net, s.x0, s.x1, s.height) for s in rails) == [
        ("VDD", 0, layout.width, template.rail_width), ("VSS", 0, layout.width, template.rail_width)]


def test_no_metal3_in_row_cells(row_cell):
    assert not [s for s in row_cell[1].shapes if s.layer == "Metal3"]


def test_stubs_meet_metal1_area_and_keep_off_the_rails(row_cell, rules, template):
    _, layout = row_cell
    reach = template.rail_width / 2 + rules["M1.e"]
    for shape in layout.on("Metal1"):
        if shape.net in ("VDD", "VSS") or shape.width > shape.height:
            continue
        assert shape.y0 >= reach - 1e-9 and shape.y1 <= template.height - reach + 1e-9, shape


def test_device_counts_of_the_dcvspg_cells():
    counts = {name: (sum(d.kind == "nmos" for d in CELLS[name]().devices),
                     sum(d.kind == "pmos" for d in CELLS[name]().devices)) for name in DCVSPG_CELLS}
    assert counts == {"arq_pg_dcvspg_1": (8, 4), "arq_merge_dcvspg_1": (12, 4), "arq_sum_dcvspg_1": (8, 2)}


def test_layout_is_deterministic(rules, template):
    first = draw(CELLS["arq_pg_dcvspg_1"](), rules, template)
    second = draw(CELLS["arq_pg_dcvspg_1"](), rules, template)
    assert first.shapes == second.shapes and first.labels == second.labels


def test_tap_ties_straddle_the_edges(rules, template):
    tap = draw(CELLS["arq_tap_1"](), rules, template)
    activ = sorted(tap.on("Activ"), key=lambda s: s.y0)
    assert activ[0].y0 < 0 < activ[0].y1
    assert activ[1].y0 < template.height < activ[1].y1
    assert tap.width == template.tap_sites * template.site_width


@pytest.mark.parametrize("shift", [1, 2, 3])
def test_tap_contacts_meet_a_shifted_tap_cleanly(rules, template, shift):
    tap = draw(CELLS["arq_tap_1"](), rules, template)
    offset = shift * template.site_width
    for edge in (0.0, template.height):
        own = [s.x0 for s in tap.on("Cont") if s.y0 < edge < s.y1]
        moved = [x + offset for x in own]
        for x in own:
            for other in moved:
                apart = abs(x - other)
                assert apart < 1e-9 or apart - rules["Cnt.a"] >= rules["Cnt.b"] - 1e-9, (edge, x, other)


def test_tap_tie_too_short_for_a_contact_refused(rules, template):
    layout = CellLayout("probe", 0.96, template.height)
    with pytest.raises(ValueError, match="holds no contact"):
        _contacts(layout, 0.1, 0.35, 0.0, rules["Cnt.a"], template.site_width, rules["Cnt.c"], "VSS")


def test_spread_keeps_strips_apart_and_inside():
    order = [[None] * 2, [None] * 1]
    found = spread(order, 12, 100)
    assert found[0] == [0, 6]
    assert all(second >= first + 4 + 2 for first, second in found)
    assert all(second + 2 <= 12 for _, second in found)
    assert len(spread(order, 12, 3)) == 3
    assert spread(order, 0, 10) == [[0, 6]]


def test_grown_spans_reach_three_columns():
    assert grown({"a": (4, 4), "b": (0, 1), "c": (2, 9)}) == {"a": (3, 5), "b": (0, 2), "c": (2, 9)}


def finger(device, left, gate, right):
    return Finger(device, "nmos", left, gate, right, 0.3)


def probe_plan(top_start, spans=None):
    bottom = Strip("nmos", [finger("N1", "X", "A", "Y"), finger("N2", "Y", "B", "Z")], 0)
    top = Strip("pmos", [Finger("P1", "pmos", "X", "Z", "VDD", 0.3)], top_start)
    spans = spans or {"X": (0, 8), "Y": (2, 2)}
    return Plan({"bottom": [bottom], "top": [top]}, [], spans, columns=10)


def test_track_over_the_top_row_is_free_beside_its_strips(rules, template):
    generator = RowGenerator(rules, template)
    tracks, blocked = generator.channel(probe_plan(8))
    over = [track for track in blocked if track > max(t for t in tracks if t not in blocked)]
    assert over == [template.signal_tracks[1]]
    assert blocked[over[0]] == set(range(7, 12))


@pytest.mark.parametrize("starts", [(0, 8), (8, 0)])
def test_cost_prefers_the_plan_with_more_room(rules, template, starts):
    generator = RowGenerator(rules, template)
    tracks, blocked = generator.channel(probe_plan(0))
    crowded = {f"net{index}": (0, 4) for index in range(len(tracks))}
    plans = [probe_plan(start, crowded) for start in starts]
    costs = [generator.cost(plan) for plan in plans]
    best = min(range(2), key=lambda index: costs[index])
    assert costs[0] != costs[1]
    assert plans[best].strips["top"][0].start == 8


@pytest.mark.parametrize("sites", [1, 2, 4, 8])
def test_fill_holds_the_frame_only(rules, template, sites):
    fill = draw(CELLS[f"arq_fill_{sites}"](), rules, template)
    assert fill.width == round(sites * template.site_width, 4)
    assert sorted({(s.layer, s.purpose) for s in fill.shapes}) == [
        ("Metal1", "drawing"), ("Metal1", "pin"), ("NWell", "drawing"), ("pSD", "drawing"),
        ("prBoundary", "boundary")]
    assert all(s.x0 == 0 and s.x1 == fill.width for s in fill.shapes)


@pytest.mark.parametrize("name, constant", [("arq_tiehi_1", True), ("arq_tielo_1", False)])
def test_tie_output_is_driven_through_a_gate_protected_device(name, constant):
    cell = CELLS[name]()
    assert cell.inputs == [] and cell.outputs == ["Y"]
    drivers = [d for d in cell.devices if "Y" in d.diffusion]
    assert len(drivers) == 1
    driver = drivers[0]
    assert driver.kind == ("pmos" if constant else "nmos")
    assert driver.gate not in ("VDD", "VSS")
    holders = [d for d in cell.devices if d.gate == driver.gate and d is not driver]
    assert len(holders) == 1 and holders[0].drain == holders[0].gate
    assert holders[0].source == ("VSS" if constant else "VDD")
