import subprocess
from pathlib import Path

import pytest

from arquet import ROOT
from arquet.cells import CELLS
from arquet.layout import pins
from arquet.layout.geometry import Rect
from arquet.pending import rows
from arquet.rules import RuleTable
from arquet.sim.measure import SimError
from arquet.template import Template
from arquet.views import library
from tests.common import tool

CASES = Path(__file__).parent / "cases" / "pin_access"
CASE = CASES / "pa_two_pins.lef"
BUILD = ROOT / "build"


@pytest.fixture(scope="module")
def rules():
    return RuleTable.load()


@pytest.fixture(scope="module")
def template(rules):
    return Template.load(rules)


@pytest.fixture(scope="module")
def grid(rules, template):
    return pins.Grid.of(rules, template)


def nm(rules, name):
    return round(rules[name] * 1000)


# the hand-made cell

def test_hand_made_cell(rules, template):
    # three sites give Metal2 tracks at x 0.24, 0.72 and 1.20 um. A lies on the Metal1 track at y 2.10 um
    # and reaches all three, but the Metal2 stub of another net at x 0.57 to 0.77 um ends 0.105 um below
    # the pad at x 0.72, so A keeps 0.24 and 1.20. Y lies on the track at y 3.36 um and keeps all three:
    # at x 1.20 its own Via1 is the access point's via. The stub covers track 0.72, Y's Metal2 covers
    # 1.20, and track 0.24 lies 0.33 um from the stub, past the 0.31 um of half of Mn.a plus Mn.b.
    found = pins.measure_lef(CASE, "pa_two_pins", rules, template)
    assert found.points == {"A": 2, "Y": 3}
    assert found.least() == 2
    assert found.few() == []
    assert (found.covered, found.tracks) == (2, 3)
    assert found.off_grid == ()


def test_hand_made_points_lie_where_worked_out(rules, template, grid):
    macro = pins.read_macro(CASE, "pa_two_pins")
    shapes = pins.nets(macro)
    assert pins.access_points(macro, grid, "A", shapes) == [(240, 2100), (1200, 2100)]
    assert pins.access_points(macro, grid, "Y", shapes) == [(240, 3360), (720, 3360), (1200, 3360)]


def test_an_obstruction_via_takes_the_net_it_touches(grid):
    macro = pins.read_macro(CASE, "pa_two_pins")
    nets = {rect: net for rect, net in pins.nets(macro)}
    assert nets[Rect("Via1", 1105, 3265, 1295, 3455)] == "Y"
    assert nets[Rect("Metal2", 570, 1200, 770, 1850)] not in macro.pins


def test_pins_that_touch_through_an_obstruction_fail(tmp_path):
    text = CASE.read_text().replace("      RECT 0.57 1.2 0.77 1.85 ;",
                                    "      RECT 0.57 1.2 0.77 1.85 ;\n    LAYER Metal1 ;\n      RECT 0.6 2.1 0.8 3.3 ;")
    path = tmp_path / "short.lef"
    path.write_text(text)
    macro = pins.read_macro(path, "pa_two_pins")
    with pytest.raises(pins.PinError, match="pins A and Y touch"):
        pins.nets(macro)


# spacing limits

def one_pin(neighbours, pin_rects=None):
    macro = pins.Macro("pa_limit", 480, 5040)
    macro.pins["A"] = pin_rects or [Rect("Metal1", 0, 2020, 480, 2180)]
    macro.uses["A"] = "SIGNAL"
    macro.obstructions = list(neighbours)
    return macro


def count(macro, rules, template):
    return pins.measure(macro, rules, template).points["A"]


def test_the_lone_pin_has_one_point(rules, template):
    assert count(one_pin([]), rules, template) == 1


@pytest.mark.parametrize("closer, expected", [(0, 1), (5, 0)])
def test_metal2_at_mn_b_beside_the_narrower_pad(rules, template, closer, expected):
    # the Metal2 pad is Mn.a wide across the track, so a neighbour beside the track meets its long side
    edge = 240 + nm(rules, "Mn.a") // 2 + nm(rules, "Mn.b") - closer
    neighbour = Rect("Metal2", edge, 1000, edge + 200, 3000)
    assert count(one_pin([neighbour]), rules, template) == expected


@pytest.mark.parametrize("closer, expected", [(0, 1), (5, 0)])
def test_metal1_at_m1_b_above_the_narrower_pad(rules, template, closer, expected):
    edge = 2100 + nm(rules, "V1.a") // 2 + nm(rules, "V1.c") + nm(rules, "M1.b") - closer
    neighbour = Rect("Metal1", 0, edge, 480, edge + 160)
    assert count(one_pin([neighbour]), rules, template) == expected


@pytest.mark.parametrize("closer, expected", [(0, 1), (5, 0)])
def test_via1_of_another_net_at_v1_b(rules, template, closer, expected):
    edge = 2100 + nm(rules, "V1.a") // 2 + nm(rules, "V1.b") - closer
    neighbour = Rect("Via1", 145, edge, 335, edge + 190)
    assert count(one_pin([neighbour]), rules, template) == expected


@pytest.mark.parametrize("closer, expected", [(0, 1), (5, 0)])
def test_own_via1_at_v1_b(rules, template, closer, expected):
    # a Via1 of the pin's own net, on a Metal1 stub of the pin, still holds V1.b
    edge = 240 + nm(rules, "V1.a") // 2 + nm(rules, "V1.b") - closer
    own = [Rect("Metal1", 0, 2020, 480 + 400, 2180), Rect("Via1", edge, 2005, edge + 190, 2195)]
    macro = one_pin([], own)
    macro.width = 960
    assert pins.measure(macro, rules, template).points["A"] == expected


@pytest.mark.parametrize("gap, covered", [(310, 0), (305, 1)])
def test_a_track_is_covered_closer_than_half_mn_a_plus_mn_b(rules, template, gap, covered):
    neighbour = Rect("Metal2", 240 + gap, 1000, 240 + gap + 200, 3000)
    macro = one_pin([neighbour])
    macro.width = 960
    found = pins.measure(macro, rules, template)
    assert found.tracks == 2
    assert found.covered == covered + 1


def test_pin_metal2_between_tracks_is_off_grid(rules, template):
    macro = one_pin([], [Rect("Metal1", 0, 2020, 480, 2180), Rect("Metal2", 250, 1900, 450, 2300)])
    assert pins.measure(macro, rules, template).off_grid == (("A", 250, 450),)
    macro = one_pin([], [Rect("Metal1", 0, 2020, 480, 2180), Rect("Metal2", 140, 1900, 340, 2300)])
    assert pins.measure(macro, rules, template).off_grid == ()


# the least and the few

@pytest.mark.parametrize("points", [{"A": 1, "B": 3}, {"A": 3, "B": 1}])
def test_least_takes_the_smaller_in_either_order(points):
    assert pins.least_points(points, "pa_cell") == 1


@pytest.mark.parametrize("points, few", [({"A": 1, "B": 2, "C": 0}, ["A", "C"]),
                                         ({"A": 2, "B": 1, "C": 4}, ["B"])])
def test_few_names_each_pin_under_two(points, few):
    assert pins.PinAccess("pa_cell", points, 3, 1, ()).few() == few


def test_least_of_no_pin_fails():
    with pytest.raises(pins.PinError, match="no signal pin"):
        pins.least_points({}, "pa_cell")


# missing and garbled LEF

def test_a_missing_lef_fails(tmp_path, rules, template):
    with pytest.raises(pins.PinError, match="cannot read the LEF"):
        pins.measure_lef(tmp_path / "none.lef", "pa_two_pins", rules, template)


@pytest.mark.parametrize("old, new, message", [
    ("RECT 0.1 2.02 1.34 2.18 ;", "RECT 0.1 2.02 1.34 ;", "cannot read the rectangle"),
    ("RECT 0.1 2.02 1.34 2.18 ;", "RECT 0.1 2.02 1.3x4 2.18 ;", "'1.3x4' is not a number"),
    ("RECT 0.1 2.02 1.34 2.18 ;", "RECT 1.34 2.02 0.1 2.18 ;", "is empty"),
    ("  SIZE 1.44 BY 5.04 ;\n  SYMMETRY", "  SYMMETRY", "has no SIZE"),
    ("END pa_two_pins", "", "'END LIBRARY' ends no open block"),
    ("END pa_two_pins\n\nEND LIBRARY", "", "has no END pa_two_pins"),
    ("  END A\n", "", "ends no open block|begins inside"),
    ("RECT 0.1 2.02 1.34 2.18 ;", "POLYGON 0.1 2.02 1.34 2.02 1.34 2.18 ;", "POLYGON is not read"),
    ("MACRO pa_two_pins", "MACRO pa_other", "has no macro pa_two_pins"),
])
def test_a_garbled_lef_fails(tmp_path, rules, template, old, new, message):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.lef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(pins.PinError, match=message):
        pins.measure_lef(path, "pa_two_pins", rules, template)


def test_a_lef_of_garbage_bytes_fails(tmp_path, rules, template):
    path = tmp_path / "garbage.lef"
    path.write_bytes(b"\xff\xfe\x00MACRO \x9c")
    with pytest.raises(pins.PinError, match="cannot read the LEF"):
        pins.measure_lef(path, "pa_two_pins", rules, template)


def test_the_library_page_fails_without_the_lef(tmp_path):
    with pytest.raises(SimError, match="pin access of arq_buf_1: cannot read the LEF"):
        library.pin_access(tmp_path / "arq_buf_1.lef", "arq_buf_1")


# the library's own cells

def built_lef(name):
    path = BUILD / "lef" / f"{name}.lef"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run arquet build --all first")
    return path


def test_every_library_cell_counts_its_signal_pins(rules, template):
    for name, make in CELLS.items():
        cell = make()
        found = pins.measure_lef(built_lef(name), name, rules, template)
        assert sorted(found.points) == sorted(cell.signal_ports), name
        assert 0 <= found.covered <= found.tracks, name


def test_every_pin_under_two_points_stands_on_the_pending_list_with_its_count(rules, template):
    listed = rows()
    for name in CELLS:
        found = pins.measure_lef(built_lef(name), name, rules, template)
        for pin, count in found.points.items():
            key = f"miss:pin_access_{name}_{pin}"
            if count < 2:
                assert key in listed and listed[key].startswith(f"{count} on-grid access point"), key
            else:
                assert key not in listed, key


def test_the_kit_cells_count_from_the_kit_lef(rules, template):
    kit = library.kit_lef()
    if not kit.is_file():
        pytest.fail(f"{kit} is missing")
    found = pins.measure_lef(kit, "sg13g2_xor2_1", rules, template)
    assert sorted(found.points) == ["A", "B", "X"]
    assert found.covered == 0


# against OpenROAD

DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pa ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( {die} {height} ) ;
ROW row0 {site} 0 0 N DO {sites} BY 1 STEP {step} 0 ;
COMPONENTS 1 ;
- u0 {cell} + PLACED ( {x} 0 ) N ;
END COMPONENTS
NETS {count} ;
{nets}
END NETS
END DESIGN
"""

ACCESS = """read_lef {tech}
read_lef {site}
read_lef {cell}
read_def pa.def
source {tracks}
set_routing_layers -signal Metal2-Metal5
pin_access -min_access_points 100
write_db pa.odb
"""

# an access point id past the last one gives an invalid object, which ends the walk
DUMP = """import odb
db = odb.dbDatabase.create()
odb.read_db(db, "pa.odb")
block = db.getChip().getBlock()
index = 1
while True:
    point = odb.dbAccessPoint.getAccessPoint(block, index)
    if point is None or not point.isValid():
        break
    index += 1
    pin = point.getMPin()
    if pin is None:
        continue
    x, y = point.getPoint()
    print("AP", pin.getMTerm().getName(), x, y, point.getLayer().getName(), int(point.hasAccess("UP")), flush=True)
print("DONE", index - 1)
"""


def openroad_points(name, folder):
    platform = BUILD / "platform" / "arquet"
    for path in (platform / "lef" / "sg13g2_tech.lef", platform / "lef" / "arq_site.lef",
                 platform / "make_tracks.tcl"):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make first")
    macro = pins.read_macro(built_lef(name), name)
    margin = 960
    nets = "\n".join(f"- n_{pin} ( u0 {pin} ) ;" for pin in macro.signal_pins())
    die = macro.width + 2 * margin
    (folder / "pa.def").write_text(DEF.format(
        die=die, height=macro.height, site="arq_site", sites=die // 480, step=480, cell=name, x=margin,
        count=len(macro.signal_pins()), nets=nets))
    (folder / "access.tcl").write_text(ACCESS.format(
        tech=platform / "lef" / "sg13g2_tech.lef", site=platform / "lef" / "arq_site.lef",
        cell=built_lef(name), tracks=platform / "make_tracks.tcl"))
    (folder / "dump.py").write_text(DUMP)
    openroad = tool("openroad")
    command = ["taskset", "-c", "4,5", openroad, "-no_init", "-exit", "access.tcl"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    command = ["taskset", "-c", "4,5", openroad, "-python", "-no_init", "-exit", "dump.py"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0 and "DONE" in result.stdout, result.stdout[-2000:] + result.stderr[-2000:]
    found = {pin: set() for pin in macro.signal_pins()}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["AP"] and words[4] == "Metal1" and words[5] == "1":
            found[words[1]].add((int(words[2]), int(words[3])))
    return macro, found


def test_openroad_finds_the_same_on_grid_points(tmp_path, rules, template, grid):
    # OpenROAD also refuses a via whose Metal1 pad leaves a notch narrower than M1.b against the pin's
    # own Metal1, which this count does not check: S_N at x 1.20, y 3.78 um, where the pad ends 55 nm
    # short of the pin's vertical strip
    macro, theirs = openroad_points("arq_sum_dcvspg_1", tmp_path)
    shapes = pins.nets(macro)
    columns, rows = set(grid.columns(macro.width)), set(grid.rows(macro.height))
    refused = {"S_N": {(1200, 3780)}}
    for pin in macro.signal_pins():
        ours = set(pins.access_points(macro, grid, pin, shapes))
        on_grid = {point for point in theirs[pin] if point[0] in columns and point[1] in rows}
        assert on_grid == ours - refused.get(pin, set()), pin
