import dataclasses
import itertools
import os
import pickle
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from arquet import ROOT, build
from arquet.build import draw
from arquet.cells import CELLS, REGISTRY, cell_names, row_cells
from arquet.layout import cache
from arquet.layout.channel import Rules
from arquet.layout.geometry import Rect
from arquet.layout.tap import _contacts
from arquet.layout.shapes import CellLayout, GridError
from arquet.rules import RuleTable
from arquet.synth import resolve
from arquet.template import Template
from common import cell_layouts


@pytest.fixture(scope="module")
def rules():
    return RuleTable.load()


@pytest.fixture(scope="module")
def template(rules):
    return Template.load(rules)


def gap(first, second):
    """Edge distance between two boxes given in um, in um."""
    boxes = [Rect("", *(round(value * 1000) for value in box)) for box in (first, second)]
    return boxes[0].distance(boxes[1]) / 1000


DCVSPG_CELLS = cell_names("pg", "dcvspg") + cell_names("merge", "dcvspg") + cell_names("sum", "dcvspg")
ROW_CELLS = row_cells()


@pytest.fixture(scope="module")
def layouts():
    return cell_layouts(ROW_CELLS)


@pytest.fixture(scope="module", params=ROW_CELLS)
def row_cell(request, layouts):
    return request.param, layouts[request.param]


@pytest.fixture(scope="module")
def pg_layout(layouts):
    return layouts["arq_pg_dcvspg_1"]


@pytest.mark.parametrize("value", [0.1234, 0.0025, 1.0001])
def test_shape_off_grid_refused(value):
    layout = CellLayout("probe", 1.92, 5.04)
    with pytest.raises(GridError, match="off the 5 nm grid"):
        layout.add("Metal1", value, 0.0, 1.0, 0.16, "A")


def test_shape_on_grid_accepted():
    layout = CellLayout("probe", 1.92, 5.04)
    layout.add("Metal1", 0.005, 0.0, 1.0, 0.16, "A")
    assert len(layout.shapes) == 1


def test_registry_matches_the_signoff_cell_list():
    configuration = tomllib.loads((ROOT / "signoff" / "arquet.toml").read_text())
    assert configuration["library"]["cells"] == [entry.name for entry in REGISTRY]


def test_registry_kinds_and_styles():
    assert cell_names("sum", "dcvspg") == ["arq_sum_dcvspg_1"]
    assert cell_names("tie") == ["arq_tiehi_1", "arq_tielo_1"]
    assert "arq_tap_1" not in ROW_CELLS and "arq_fill_1" not in ROW_CELLS
    assert set(DCVSPG_CELLS) <= set(ROW_CELLS)
    with pytest.raises(KeyError, match="no cell of kind 'nokit'"):
        cell_names("nokit")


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


def covered(shapes, box):
    """Whether the union of the shapes covers the box, which the merge may have cut into strips."""
    def region(boxes):
        return db.Region([db.Box(*(round(value * 1000) for value in corners)) for corners in boxes])

    return (region([box]) - region([(s.x0, s.y0, s.x1, s.y1) for s in shapes])).is_empty()


def test_pins_reach_metal2(row_cell, rules, template):
    name, layout = row_cell
    cell = CELLS[name]()
    assert set(layout.access) == set(cell.signal_ports)
    half_via = rules["V1.a"] / 2
    for net, (x, y) in layout.access.items():
        metal2 = [(s.x0, s.y0, s.x1, s.y1) for s in layout.shapes if s.layer == "Metal2" and s.net != net]
        assert round((x - template.site_width / 2) / template.site_width, 6).is_integer(), net
        pins = [s for s in layout.shapes if s.purpose == "pin" and s.net == net and s.layer == "Metal1"]
        reach = half_via + rules["V1.c1"]
        assert covered(pins, (x - reach, y - half_via, x + reach, y + half_via)), net
        pad = (x - half_via - rules["Mn.c"], y - half_via - rules["Mn.c1"],
               x + half_via + rules["Mn.c"], y + half_via + rules["Mn.c1"])
        assert all(gap(pad, other) >= rules["Mn.b"] - 1e-9 for other in metal2), net

    # the router takes every pin at once, so no two landings may crowd each other
    pads = {net: (x - half_via - rules["Mn.c"], y - half_via - rules["Mn.c1"],
                  x + half_via + rules["Mn.c"], y + half_via + rules["Mn.c1"])
            for net, (x, y) in layout.access.items()}
    for first, second in itertools.combinations(sorted(pads), 2):
        assert gap(pads[first], pads[second]) >= rules["Mn.b"] - 1e-9, (first, second)


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_signal_metal_is_pin_throughout(row_cell, layer):
    _, layout = row_cell
    ports = {net for net in layout.access}
    drawn = {(s.x0, s.y0, s.x1, s.y1, s.net) for s in layout.on(layer) if s.net in ports}
    pins = {(s.x0, s.y0, s.x1, s.y1, s.net) for s in layout.on(layer, "pin")}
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


def test_layout_does_not_follow_the_hash_seed(layouts):
    # sets of net names iterate in an order that the hash seed sets, so none may steer the drawing
    script = ("from arquet.build import draw; from arquet.cells import CELLS; from arquet.rules import RuleTable; "
              "from arquet.template import Template; r = RuleTable.load(); "
              "layout = draw(CELLS['arq_sum_dcvspg_1'](), r, Template.load(r)); "
              "print(sorted((s.layer, s.x0, s.y0, s.x1, s.y1, s.net, s.purpose) for s in layout.shapes))")

    def drawn_with(seed):
        return subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=300,
                              env=dict(os.environ, PYTHONHASHSEED=seed), cwd=ROOT)

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(drawn_with, ("1", "2")))
    for result in results:
        assert result.returncode == 0, result.stderr
    outputs = [result.stdout for result in results]
    assert outputs[0] == outputs[1]
    assert outputs[0].strip() == str(sorted((s.layer, s.x0, s.y0, s.x1, s.y1, s.net, s.purpose)
                                            for s in layouts["arq_sum_dcvspg_1"].shapes))


# layouts saved by arquet build

SAVED = "arq_tiehi_1"


@pytest.fixture(scope="module")
def fresh(rules, template):
    return draw(CELLS[SAVED](), rules, template)


@pytest.fixture
def drawings(monkeypatch):
    """The names of the cells that the fixtures draw afresh."""
    names = []
    real = build.draw_all

    def recorded(wanted, jobs=None):
        names.extend(wanted)
        return real(wanted, jobs)

    monkeypatch.setattr(build, "draw_all", recorded)
    return names


def test_saved_layout_equals_a_fresh_drawing(fresh, layouts, rules, template, tmp_path):
    cache.save(draw(CELLS[SAVED](), rules, template), tmp_path)
    saved = cache.load(SAVED, tmp_path)
    assert saved.shapes == fresh.shapes
    assert saved == fresh
    assert layouts[SAVED] == fresh


def test_current_saved_layout_is_taken_without_drawing(fresh, tmp_path, drawings):
    cache.save(fresh, tmp_path)
    assert cell_layouts([SAVED], tmp_path) == {SAVED: fresh}
    assert drawings == []


def stale(folder, layout):
    present = cache.digest()
    cache.save(layout, folder, present[:-1] + ("1" if present[-1] == "0" else "0"))
    return folder


def missing(folder, layout):
    return folder / "never_built"


def truncated(folder, layout):
    path = cache.save(layout, folder)
    path.write_bytes(path.read_bytes()[:-1])
    return folder


def not_a_pickle(folder, layout):
    cache.path_of(layout.name, folder).write_text("not a layout\n")
    return folder


def not_a_layout(folder, layout):
    with cache.path_of(layout.name, folder).open("wb") as file:
        pickle.dump(cache.digest(), file)
        pickle.dump(dataclasses.asdict(layout), file)
    return folder


def another_cell(folder, layout):
    path = cache.save(dataclasses.replace(layout, name="arq_tielo_1"), folder)
    path.rename(cache.path_of(layout.name, folder))
    return folder


@pytest.mark.parametrize("spoil", [stale, missing, truncated, not_a_pickle, not_a_layout, another_cell],
                         ids=lambda spoil: spoil.__name__)
def test_unusable_saved_layout_is_drawn_afresh(fresh, tmp_path, drawings, spoil):
    folder = spoil(tmp_path, fresh)
    assert cache.load(SAVED, folder) is None
    assert cell_layouts([SAVED], folder) == {SAVED: fresh}
    assert drawings == [SAVED]


def test_failed_save_leaves_the_saved_layout_whole(fresh, tmp_path):
    cache.save(fresh, tmp_path)
    broken = dataclasses.replace(fresh, pins={"Y": lambda: None})
    with pytest.raises((pickle.PicklingError, AttributeError)):
        cache.save(broken, tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == [f"{SAVED}.pickle"]
    assert cache.load(SAVED, tmp_path) == fresh


@pytest.mark.parametrize("source", ["rules/sg13g2.toml", "template/arquet12t.toml"])
def test_digest_follows_the_rule_table_and_template(tmp_path, monkeypatch, source):
    present = cache.digest()
    for folder in ("rules", "template"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    monkeypatch.setattr(cache, "ROOT", tmp_path)
    assert cache.digest() == present
    path = tmp_path / source
    path.write_text(path.read_text() + "\n")
    assert cache.digest() != present
    path.unlink()
    assert cache.digest() != present


@pytest.mark.parametrize("source, counts", [
    ("layout/generator.py", True), ("cells/merge.py", True), ("synth.py", True), ("build.py", True),
    ("template.py", True), ("sim/deck.py", False), ("views/lef.py", False),
])
def test_digest_follows_the_drawing_code_only(tmp_path, monkeypatch, source, counts):
    present = cache.digest()
    shutil.copytree(cache.PACKAGE, tmp_path / "arquet", ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(cache, "PACKAGE", tmp_path / "arquet")
    assert cache.digest() == present
    path = tmp_path / "arquet" / source
    path.write_text(path.read_text() + "\n")
    assert (cache.digest() != present) is counts


def test_build_saves_a_current_layout_of_each_cell(fresh, tmp_path):
    result = subprocess.run([sys.executable, "-m", "arquet.cli", "build", "tie", "--out", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert cache.load(SAVED, tmp_path / "layout") == fresh
    assert cache.load("arq_tielo_1", tmp_path / "layout") is not None

def test_nothing_drawn_past_the_side_edges(row_cell):
    _, layout = row_cell
    assert min(s.x0 for s in layout.shapes) == 0
    assert max(s.x1 for s in layout.shapes) == layout.width


def test_gate_contacts_sit_beside_their_gates(row_cell, rules):
    name, layout = row_cell
    r = Rules(rules, Template.load(rules))
    reach = r.poly_pad + rules["Gat.b"] * 1000 + r.poly_half
    gates = [s for s in layout.on("GatPoly") if s.height > 0.3 and s.width < 0.14]
    for contact in layout.on("Cont"):
        centre = (contact.x0 + contact.x1) / 2
        on_poly = any(p.x0 <= contact.x0 and contact.x1 <= p.x1 and p.y0 <= contact.y0 and contact.y1 <= p.y1
                      for p in layout.on("GatPoly"))
        if on_poly:
            assert any(abs(centre - (g.x0 + g.x1) / 2) * 1000 <= reach for g in gates if g.net == contact.net), \
                (name, contact)


def test_each_dcvspg_output_has_one_pull_down_contact(layouts):
    for name in DCVSPG_CELLS:
        cell = CELLS[name]()
        layout = layouts[name]
        for output in cell.outputs:
            contacts = {s.x0 for s in layout.on("Cont") if s.net == output and s.y1 < 2.0}
            assert len(contacts) == 1, (name, output)


def test_loads_sit_over_the_devices_that_drive_their_outputs(layouts):
    for name in DCVSPG_CELLS:
        cell = CELLS[name]()
        layout = layouts[name]
        for true in cell.outputs[::2]:
            pair = (true, f"{true}_N")
            bottom = [s.x0 for s in layout.on("Cont") if s.net in pair and s.y1 < 2.0]
            top = [s.x0 for s in layout.on("Cont") if s.net in pair and s.y0 > 3.0]
            assert max(top) >= min(bottom) and min(top) <= max(bottom), (name, pair)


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


def connected(devices, values, start, end):
    """Whether the devices whose gates are on join start to end."""
    joined, changed = {start}, True
    while changed:
        changed = False
        for device in devices:
            on = values[device.gate] == (1 if device.kind == "nmos" else 0)
            if on and (device.source in joined) != (device.drain in joined):
                joined |= {device.source, device.drain}
                changed = True
    return end in joined


def test_device_counts_and_sizes_of_the_rival_sums():
    dcvs, cmos = CELLS["arq_sum_dcvs_1"](), CELLS["arq_sum_cmos_1"]()
    assert (sum(d.kind == "nmos" for d in dcvs.devices), sum(d.kind == "pmos" for d in dcvs.devices)) == (10, 2)
    assert (sum(d.kind == "nmos" for d in cmos.devices), sum(d.kind == "pmos" for d in cmos.devices)) == (8, 8)
    assert {d.units for d in dcvs.devices if d.kind == "nmos"} == {3}
    assert {d.units for d in dcvs.devices if d.kind == "pmos"} == {1}
    stage = [d for d in cmos.devices if d.name[1:] != "8"]
    for device in stage:
        partner = next(d for d in stage if d.name[1:] == device.name[1:] and d.kind != device.kind)
        assert device.units == (2 if device.kind == "pmos" else 0.5) * partner.units, device.name


@pytest.mark.parametrize("a, b, c", list(itertools.product((0, 1), repeat=3)))
def test_dcvs_tree_pulls_down_the_rail_that_is_low(a, b, c):
    cell = CELLS["arq_sum_dcvs_1"]()
    tree = [d for d in cell.devices if d.kind == "nmos"]
    values = {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b, "C": c, "C_N": 1 - c}
    total = a ^ b ^ c
    assert connected(tree, values, "S", "VSS") == (total == 0)
    assert connected(tree, values, "S_N", "VSS") == (total == 1)


@pytest.mark.parametrize("a, b, c", list(itertools.product((0, 1), repeat=3)))
def test_cmos_stage_gives_the_sum_from_the_carry_complement(a, b, c):
    cell = CELLS["arq_sum_cmos_1"]()
    stage = [d for d in cell.devices if d.name[1:] != "8"]
    carry = int(a + b + c >= 2)
    values = {"A": a, "B": b, "C": c, "CO_N": 1 - carry}
    total = a ^ b ^ c
    assert connected(stage, values, "stage", "VSS") == (total == 1)
    assert connected(stage, values, "stage", "VDD") == (total == 0)
