import itertools

import pytest

from arquet.build import draw
from arquet.cells import CELLS
from arquet.layout.generator import LayoutError, gap, place_pin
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


@pytest.fixture(scope="module")
def pg_layout(rules, template):
    return draw(CELLS["arq_pg_dcvspg_1"](), rules, template)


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


def test_pins_reach_metal2(pg_layout, rules, template):
    cell = CELLS["arq_pg_dcvspg_1"]()
    assert set(pg_layout.access) == set(cell.signal_ports)
    metal2 = [(s.x0, s.y0, s.x1, s.y1) for s in pg_layout.shapes if s.layer == "Metal2"]
    half_via = rules["V1.a"] / 2
    for net, (x, y) in pg_layout.access.items():
        assert round((x - template.site_width / 2) / template.site_width, 6).is_integer(), net
        pins = [s for s in pg_layout.shapes if s.purpose == "pin" and s.net == net]
        reach = half_via + rules["V1.c1"] - 1e-9
        assert any(p.x0 <= x - reach and x + reach <= p.x1
                   and p.y0 <= y <= p.y1 for p in pins), net
        pad = (x - half_via - rules["Mn.c"], y - half_via - rules["Mn.c1"],
               x + half_via + rules["Mn.c"], y + half_via + rules["Mn.c1"])
        assert all(gap(pad, other) >= rules["Mn.b"] - 1e-9 for other in metal2), net


def test_pins_on_signal_tracks(pg_layout, template):
    for shape in pg_layout.shapes:
        if shape.purpose == "pin" and shape.net not in ("VDD", "VSS"):
            track = round((shape.y0 + shape.y1) / 2 / template.track_pitch, 6)
            assert track.is_integer() and template.is_signal_track(int(track)), shape


def test_cell_fits_the_site_grid(pg_layout, template):
    sites = pg_layout.width / template.site_width
    assert abs(sites - round(sites)) < 1e-9
    rails = [s for s in pg_layout.shapes if s.layer == "Metal1" and s.net in ("VDD", "VSS") and s.purpose == "pin"]
    assert sorted((s.net, s.x0, s.x1, s.height) for s in rails) == [
        ("VDD", 0, pg_layout.width, template.rail_width), ("VSS", 0, pg_layout.width, template.rail_width)]


def test_no_metal3_in_row_cells(pg_layout):
    assert not [s for s in pg_layout.shapes if s.layer == "Metal3"]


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
