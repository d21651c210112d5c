import io
import json
import math
import shutil

import pytest

from arquet import ROOT
from arquet.cells import CELLS
from arquet.cells import kit
from arquet.sim.arcs import arcs, switching
from arquet.sim.characterise import FORMAT, group_events
from arquet.sim.grid import LOADS_FF, SLEWS_NS, corners
from arquet.sim.library import load_result
from arquet import characterisation as command
from arquet.sim.measure import SimError
from arquet.views import library
from common import drbuf_cell

BUILD = ROOT / "build"
REPORT = BUILD / "signoff" / "arquet" / "report.json"
KIT_COUNTS = {
    "sg13g2_and2_1": (["X", "A", "B"], 3, 3, {"X": "(A*B)"}),
    "sg13g2_xor2_1": (["X", "A", "B"], 5, 5, {"X": "(A^B)"}),
    "sg13g2_a21o_1": (["X", "A1", "A2", "B1"], 4, 4, {"X": "((A1*A2)+B1)"}),
    "sg13g2_buf_1": (["X", "A"], 2, 2, {"X": "A"}),
    "sg13g2_inv_1": (["Y", "A"], 1, 1, {"Y": "!(A)"}),
}


@pytest.fixture(scope="module")
def typical():
    return corners()["typ"]


@pytest.fixture(scope="module")
def kit_library(typical):
    return kit.kit_corner_liberty(typical)


@pytest.fixture(scope="module")
def kit_cells(typical, kit_library):
    return kit.kit_cells(typical, library=kit_library)


# kit cell descriptions

@pytest.mark.parametrize("name", kit.KIT_CELLS)
def test_kit_cell_comes_from_the_kit_files(kit_cells, name):
    signals, nmos, pmos, functions = KIT_COUNTS[name]
    cell = kit_cells[name]
    assert [port.name for port in cell.ports] == signals + ["VDD", "VSS"]
    assert cell.outputs == signals[:1] and cell.inputs == signals[1:]
    assert [(port.direction, port.use) for port in cell.ports[-2:]] == [("inout", "power"), ("inout", "ground")]
    assert sum(device.kind == "nmos" for device in cell.devices) == nmos
    assert sum(device.kind == "pmos" for device in cell.devices) == pmos
    assert cell.functions == functions
    assert all(device.units == 0 for device in cell.devices)


def test_kit_devices_keep_their_drawn_sizes(kit_cells):
    inverter = {device.kind: device for device in kit_cells["sg13g2_inv_1"].devices}
    assert (inverter["nmos"].width_um, inverter["nmos"].length_um) == (0.74, 0.13)
    assert (inverter["pmos"].drain, inverter["pmos"].gate, inverter["pmos"].source) == ("Y", "A", "VDD")


def test_kit_cells_are_not_in_the_library():
    assert not set(kit.KIT_CELLS) & set(CELLS)


@pytest.mark.parametrize("corner_name", ["typ", "slow"])
def test_characteriser_arcs_match_the_kit_liberty(kit_cells, corner_name):
    top = kit.kit_corner_liberty(corners()[corner_name])
    for name, cell in kit_cells.items():
        matched = kit.matched_arcs(cell, top.child("cell", name))
        assert set(matched) == {arc.key for arc in arcs(cell)}
    xor = kit.matched_arcs(kit_cells["sg13g2_xor2_1"], top.child("cell", "sg13g2_xor2_1"))
    assert [group.value("timing_sense") for group in xor[("A", "X", "!B")]] == ["positive_unate"]
    assert [group.value("timing_sense") for group in xor[("A", "X", "B")]] == ["negative_unate"]
    merged = kit.matched_arcs(kit_cells["sg13g2_a21o_1"], top.child("cell", "sg13g2_a21o_1"))
    assert sorted(group.value("when") for group in merged[("B1", "X", "")]) == \
        ["(!A1 * !A2)", "(!A1 * A2)", "(A1 * !A2)"]


def test_kit_sizes_come_from_the_kit_lef():
    assert kit.kit_size("sg13g2_xor2_1") == (3.84, 3.78)
    with pytest.raises(kit.KitError, match="no macro nokit"):
        kit.kit_size("nokit")


def test_kit_liberty_of_a_corner_the_kit_lacks_fails(typical, tmp_path):
    with pytest.raises(kit.KitError, match="has no Liberty file"):
        kit.kit_corner_liberty(typical, pdk_root=tmp_path / "nokit")


def test_kit_liberty_at_another_supply_fails(typical, kit_library):
    shifted = type(typical)(typical.name, typical.process, typical.vdd + 0.01, typical.temp, typical.res,
                            typical.cap)
    with pytest.raises(kit.KitError, match="nom_voltage is 1.2"):
        kit.check_corner(kit_library, shifted)
    kit.check_corner(kit_library, typical)


# fake kit files

FAKE_CDL = """* fake cells
.SUBCKT fake_xor2 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 X A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 X A n2 VDD sg13_lv_pmos m=1 w=1.12u
+ l=130.00n ng=1
MP1 n2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
"""

TEMPLATES = """  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.011");
  }
  power_lut_template (energy) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("0.001, 0.011");
    index_2 ("0.01, 0.1");
  }
"""


def tables(kinds, template, values):
    return "".join(f'        {kind} ({template}) {{ values ({values}); }}\n' for kind in kinds)


DELAYS = '"0.01, 0.02", "0.1, 0.2"'
ENERGIES = '"0.001, 0.002", "0.011, 0.012"'


def timing(pin, sense, when=None, delays=DELAYS):
    condition = f'        when : "{when}";\n' if when else ""
    return (f'      timing () {{\n        related_pin : "{pin}";\n        timing_sense : {sense};\n{condition}'
            + tables(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), "delay", delays)
            + "      }\n")


def power(pin, when=None):
    condition = f'        when : "{when}";\n' if when else ""
    return (f'      internal_power () {{\n        related_pin : "{pin}";\n{condition}'
            + tables(("rise_power", "fall_power"), "energy", ENERGIES) + "      }\n")


def xor_arcs(delays=DELAYS):
    return (timing("A", "positive_unate", "!B", delays) + timing("A", "non_unate")
            + timing("A", "negative_unate", "B") + timing("B", "positive_unate", "!A")
            + timing("B", "negative_unate", "A") + power("A", "!B") + power("A", "B") + power("B"))


def fake_liberty(arcs_text, extra=""):
    return f"""library (nokit_typ) {{
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
{TEMPLATES}{extra}  cell (fake_xor2) {{
    area : 14.5152;
    cell_leakage_power : 184.8;
    pin (X) {{
      direction : "output";
      function : "(A^B)";
{arcs_text}    }}
    pin (A) {{ direction : "input"; capacitance : 0.0057; }}
    pin (B) {{ direction : "input"; capacitance : 0.0051; }}
  }}
}}
"""


def fake_cell(tmp_path, arcs_text=None, extra=""):
    (tmp_path / "fake.cdl").write_text(FAKE_CDL)
    (tmp_path / "fake.lib").write_text(fake_liberty(xor_arcs() if arcs_text is None else arcs_text, extra))
    top = kit.read_kit_liberty(tmp_path / "fake.lib")
    schematic = kit.read_cdl(tmp_path / "fake.cdl", ["fake_xor2"])
    return kit.describe("fake_xor2", schematic["fake_xor2"], top), top


def test_fake_cell_reads_with_a_continued_device_line(tmp_path):
    cell, _ = fake_cell(tmp_path)
    assert [device.name for device in cell.devices] == ["0", "1", "0", "1"]
    assert cell.devices[2].length_um == 0.13
    assert cell.driving_pins("X") == ["A", "B"]


def test_liberty_figures_of_a_fake_cell(tmp_path):
    cell, top = fake_cell(tmp_path)
    figures = kit.liberty_figures(cell, top)
    assert figures["area_um2"] == 14.5152 and figures["leakage_pw"] == pytest.approx(184.8)
    assert figures["capacitance_ff"] == pytest.approx({"A": 5.7, "B": 5.1})
    by_arc = {(arc["pin"], arc["when"]): arc for arc in figures["arcs"]}
    # 0.05 ns lies 4/9 of the way from 0.01 to 0.1, and 2 fF a tenth of the way from 1 to 11
    expected = 0.011 + (0.11 - 0.011) * 4 / 9
    assert by_arc[("A", "!B")]["delay_ps"]["rise"] == pytest.approx(expected * 1000)
    # the power tables vary load first, so they are read across
    energy = 0.001 + 0.001 * 4 / 9 + 0.01 * 0.1
    assert by_arc[("A", "!B")]["energy_fj"] == pytest.approx(2 * energy * 1000)
    assert by_arc[("B", "A")]["energy_fj"] == pytest.approx(2 * energy * 1000)


def test_the_default_arc_is_set_aside(tmp_path):
    cell, top = fake_cell(tmp_path)
    matched = kit.matched_arcs(cell, top.child("cell", "fake_xor2"))
    assert all(group.values("when", required=False) for groups in matched.values() for group in groups)


@pytest.mark.parametrize("arcs_text, message", [
    (xor_arcs().replace('timing_sense : negative_unate;\n        when : "B"',
                        'timing_sense : positive_unate;\n        when : "B"'),
     "the arc from A to X is positive_unate, and the characteriser's is negative_unate"),
    (timing("A", "positive_unate", "!B") + timing("A", "negative_unate", "B") + timing("B", "positive_unate", "!A")
     + power("A") + power("B"), "leave out states in which B switches X"),
    (xor_arcs() + timing("C", "positive_unate"), "times C to X, and the characteriser does not"),
    (xor_arcs().replace("timing_sense : non_unate", "timing_sense : positive_unate"),
     "the default arc from A to X is positive_unate, not non_unate"),
    (xor_arcs().replace('when : "B";', 'when : "B&!B";', 1), "holds in no state"),
    (xor_arcs() + timing("B", "negative_unate", "A&A"), "two arcs from B to X hold in one state"),
    (xor_arcs().replace('when : "!B";', 'when : "!A";', 1), "names A itself"),
])
def test_arcs_that_differ_from_the_characteriser_fail(tmp_path, arcs_text, message):
    cell, top = fake_cell(tmp_path, arcs_text)
    with pytest.raises(kit.KitError, match=message):
        kit.matched_arcs(cell, top.child("cell", "fake_xor2"))


def test_a_garbled_liberty_value_fails(tmp_path):
    cell, top = fake_cell(tmp_path, xor_arcs(delays='"0.01, 0.0x2", "0.1, 0.2"'))
    with pytest.raises(SimError, match="'0.0x2'.* is not a number"):
        kit.liberty_figures(cell, top)


def test_a_liberty_table_of_the_wrong_shape_fails(tmp_path):
    cell, top = fake_cell(tmp_path, xor_arcs(delays='"0.01, 0.02", "0.1"'))
    with pytest.raises(SimError, match="is not 2 by 2"):
        kit.liberty_figures(cell, top)


@pytest.mark.parametrize("index, fails", [("0.05, 0.1", False), ("0.0501, 0.1", True), ("0.01, 0.0499", True)])
def test_the_nominal_point_must_lie_inside_the_kit_table(tmp_path, index, fails):
    cell, top = fake_cell(tmp_path)
    template = top.child("lu_table_template", "delay")
    template.attributes = [entry if entry[0] != "index_1" else ("index_1", [index], entry[2])
                           for entry in template.attributes]
    if fails:
        with pytest.raises(kit.KitError, match="outside the index"):
            kit.liberty_figures(cell, top)
    else:
        rise = {(arc["pin"], arc["when"]): arc for arc in kit.liberty_figures(cell, top)["arcs"]}
        assert rise[("A", "!B")]["delay_ps"]["rise"] == pytest.approx((0.01 + 0.001) * 1000)


def test_a_string_over_several_lines_reads(tmp_path):
    extra = ('  cell (latch) {\n    statetable ("D", "Q") {\n'
             '      table : "L : - : L ,\\\n               H : - : H ";\n    }\n  }\n')
    cell, top = fake_cell(tmp_path, extra=extra)
    assert top.children("cell", "latch") and top.children("cell", "fake_xor2")


@pytest.mark.parametrize("line, message", [
    ("MN2 X A VSS VSS sg13_hv_nmos m=1 w=740.00n l=130.00n ng=1", "not an sg13_lv device"),
    ("MN2 X A VSS VSS sg13_lv_nmos m=2 w=740.00n l=130.00n ng=1", "only single devices"),
    ("MN2 X A VSS VDD sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1", "body on VDD"),
    ("MN2 X A VSS VSS sg13_lv_nmos m=1 w=74o.00n l=130.00n ng=1", "'74o.00n' is not a number"),
])
def test_a_cdl_device_the_reader_does_not_take_fails(tmp_path, line, message):
    (tmp_path / "fake.cdl").write_text(FAKE_CDL.replace(".ENDS", line + "\n.ENDS"))
    with pytest.raises(kit.KitError, match=message):
        kit.read_cdl(tmp_path / "fake.cdl", ["fake_xor2"])


def test_a_cdl_without_the_cell_fails(tmp_path):
    (tmp_path / "fake.cdl").write_text(FAKE_CDL)
    with pytest.raises(kit.KitError, match="no subcircuit nokit"):
        kit.read_cdl(tmp_path / "fake.cdl", ["nokit"])


# nominal values of a characterisation

def grid(nominal_value, background=9.0):
    table = [[background + row + column / 10 for column in range(len(LOADS_FF))] for row in range(len(SLEWS_NS))]
    table[SLEWS_NS.index(0.05)][LOADS_FF.index(2)] = nominal_value
    return table


def fake_result(cell, corner_name, delays=None, energy=0.001):
    """A characterisation of the cell whose tables hold the given figures at the nominal point and other
    values elsewhere."""
    groups = []
    for arc in arcs(cell):
        entry = {"pin": arc.pin, "output": arc.output, "sense": arc.sense, "when": arc.when}
        for edge in ("rise", "fall"):
            delay = (delays or {}).get((arc.pin, arc.output, edge), 0.05)
            event = group_events(cell, arc, edge == "rise")[0]
            entry[edge] = {"states": [[event.label()] * len(LOADS_FF) for _ in SLEWS_NS], "delay": grid(delay),
                           "slew": grid(0.03), "energy": grid(energy)}
        groups.append(entry)
    return {"format": FORMAT, "cell": cell.name, "corner": corner_name,
            "capacitance_pf": {pin: {"rise": 0.0012345, "fall": 0.0011} for pin in cell.inputs},
            "leakage_nw": [{"when": "", "value": 0.04}, {"when": "", "value": 0.06}], "groups": groups}


def test_the_nominal_value_is_the_entry_at_005_ns_and_2_ff():
    table = [[10 * row + column for column in range(len(LOADS_FF))] for row in range(len(SLEWS_NS))]
    assert library.nominal(table, "table") == 22
    with pytest.raises(SimError, match="not 7 by 7"):
        library.nominal(table[:-1], "table")
    with pytest.raises(SimError, match="not a number"):
        library.nominal([row[:2] + ["x"] + row[3:] for row in table], "table")


def test_nominal_figures_count_every_arc_of_a_switching():
    cell = drbuf_cell()
    figures = library.nominal_figures(cell, fake_result(cell, "typ", {("A_N", "Q", "rise"): 0.0421}))
    by_arc = {(arc["pin"], arc["output"]): arc for arc in figures["arcs"]}
    assert by_arc[("A_N", "Q")]["delay_ps"]["rise"] == pytest.approx(42.1)
    assert by_arc[("A_N", "Q")]["slew_ps"]["fall"] == pytest.approx(30.0)
    # a switching of the pair moves Q and Q_N, so each arc holds half of its energy
    assert by_arc[("A", "Q_N")]["energy_fj"] == pytest.approx(2 * 2 * 0.001 * 1000)
    assert figures["capacitance_ff"] == pytest.approx({"A": 1.2345, "A_N": 1.2345})
    assert figures["leakage_pw"] == pytest.approx(50.0)


def test_nominal_energy_counts_the_arcs_of_the_side_state_at_the_nominal_point():
    cell = CELLS["arq_merge_dcvspg_1"]()
    result = fake_result(cell, "typ")
    arc = next(arc for arc in arcs(cell) if (arc.pin, arc.output) == ("P", "GO"))
    fewer, more = group_events(cell, arc, True)
    assert (len(switching(cell, fewer)), len(switching(cell, more))) == (4, 8)
    entry = next(entry for entry in result["groups"] if (entry["pin"], entry["output"]) == ("P", "GO"))
    entry["rise"]["states"] = [[fewer.label()] * len(LOADS_FF) for _ in SLEWS_NS]
    entry["rise"]["states"][SLEWS_NS.index(0.05)][LOADS_FF.index(2)] = more.label()
    falling = group_events(cell, arc, False)[0]
    figures = library.nominal_figures(cell, result)
    found = next(figure for figure in figures["arcs"] if (figure["pin"], figure["output"]) == ("P", "GO"))
    assert found["energy_fj"] == pytest.approx((8 + len(switching(cell, falling))) * 0.001 * 1000)


@pytest.mark.parametrize("damage, message", [
    (lambda result: result["groups"].pop(), "lacks negative_unate arc from A to Q_N"),
    (lambda result: result["groups"].append(dict(result["groups"][0], when="A")), "extra negative_unate arc"),
    (lambda result: result["groups"].append(result["groups"][0]), "holds an arc twice"),
    (lambda result: result["capacitance_pf"].pop("A_N"), "has no 'A_N'"),
    (lambda result: result["groups"][0]["rise"]["states"][2].__setitem__(2, "A rise at nothing"),
     "has no 'A rise at nothing'"),
    (lambda result: result["groups"][0]["rise"]["states"].pop(), "side states: the table is not 7 by 7"),
    (lambda result: result["groups"][0]["fall"]["delay"][2].__setitem__(2, "0.0x4"), "'0.0x4' is not a number"),
    (lambda result: result.update(leakage_nw=[]), "has no leakage"),
])
def test_a_garbled_characterisation_fails(damage, message):
    cell = drbuf_cell()
    result = fake_result(cell, "typ")
    damage(result)
    with pytest.raises(SimError, match=message):
        library.nominal_figures(cell, result)


@pytest.mark.parametrize("values", [[1.5, 2.5], [2.5, 1.5]])
def test_largest_takes_the_greater_in_either_order(values):
    assert library.largest(values, "pair") == 2.5


def test_largest_of_nothing_fails():
    with pytest.raises(SimError, match="nothing"):
        library.largest([], "pair")


# page

GROUPS = (library.Group("Buffers", ("arq_drbuf_1",), ("fake_xor2",), "The dual-rail buffer beside a fake cell."),)


def entries(tmp_path, damage=None):
    cell, top = fake_cell(tmp_path)
    ours = drbuf_cell()
    figures = {}
    for name in ("typ", "slow"):
        delays = {("A_N", "Q", "rise"): 0.0421, ("A", "Q_N", "rise"): 0.0399} if name == "typ" else None
        figures[name] = library.nominal_figures(ours, fake_result(ours, name, delays))
    theirs = {name: library.nominal_figures(cell, fake_result(cell, name)) for name in ("typ", "slow")}
    liberty = {name: kit.liberty_figures(cell, top) for name in ("typ", "slow")}
    found = {"arq_drbuf_1": library.Entry(ours, 2.88, 14.5152, 2.6033, figures),
             "fake_xor2": library.Entry(cell, 3.84, 14.5152, 3.3144, theirs, liberty, kit=True)}
    if damage:
        damage(found)
    return found


def page(tmp_path, damage=None):
    return library.write(entries(tmp_path, damage), corners().values(), {"typ": "nokit_typ", "slow": "nokit_slow"},
                         GROUPS)


def rows(text):
    """The table rows of a page, each a list of its items."""
    found, row = [], None
    for line in text.splitlines():
        if line.startswith("   * -"):
            row = [line[6:].strip()]
            found.append(row)
        elif line.startswith("     -") and row is not None:
            row.append(line[6:].strip())
    return found


def test_page_formats_every_figure(tmp_path):
    text = page(tmp_path)
    assert text.splitlines()[3].startswith(".. Generated by arquet sim")
    table = rows(text)
    assert table[0] == ["cell", "figure", "typ", "typ, kit Liberty", "slow", "slow, kit Liberty"]
    named = {}
    cell = None
    for row in table[1:]:
        cell = row[0] or cell
        named[(cell, row[1])] = row[2:]
    assert named[("arq_drbuf_1", "width (um)")] == ["2.88", "", "2.88", ""]
    assert named[("arq_drbuf_1", "wiring capacitance (fF)")] == ["2.60", "", "2.60", ""]
    assert named[("arq_drbuf_1", "capacitance of A (fF)")] == ["1.23", "", "1.23", ""]
    assert named[("arq_drbuf_1", "delay to Q, rising (ps)")] == ["42.1", "", "50.0", ""]
    assert named[("arq_drbuf_1", "delay to Q_N, rising (ps)")] == ["39.9", "", "50.0", ""]
    assert named[("arq_drbuf_1", "switching energy (fJ)")] == ["4.00", "", "4.00", ""]
    assert named[("arq_drbuf_1", "leakage (pW)")] == ["50.0", "", "50.0", ""]
    assert named[("fake_xor2", "area (um2)")] == ["14.52", "14.52", "14.52", "14.52"]
    assert named[("fake_xor2", "capacitance of A (fF)")] == ["1.23", "5.70", "1.23", "5.70"]
    assert named[("fake_xor2", "leakage (pW)")] == ["50.0", "184.8", "50.0", "184.8"]
    assert ("fake_xor2", "slew of X, falling (ps)") in named
    assert page(tmp_path) == text


def test_page_takes_the_slower_arc_in_either_order(tmp_path):
    def swap(found):
        cell = found["fake_xor2"].cell
        for name, first, second in (("typ", 0.061, 0.062), ("slow", 0.062, 0.061)):
            delays = {("A", "X", "rise"): first, ("B", "X", "rise"): second}
            found["fake_xor2"].figures[name] = library.nominal_figures(cell, fake_result(cell, name, delays))

    named = {row[1]: row[2:] for row in rows(page(tmp_path, swap)) if row[1] == "delay to X, rising (ps)"}
    assert named["delay to X, rising (ps)"][0] == "62.0" and named["delay to X, rising (ps)"][2] == "62.0"


@pytest.mark.parametrize("damage, message", [
    (lambda found: found["arq_drbuf_1"].figures.pop("slow"), "arq_drbuf_1 has no figures from the "
                                                              "characterisation at slow"),
    (lambda found: found["fake_xor2"].liberty.pop("typ"), "fake_xor2 has no figures from the kit's Liberty at typ"),
    (lambda found: found.pop("fake_xor2"), "no figures of fake_xor2"),
    (lambda found: found["fake_xor2"].liberty["slow"].update(leakage_pw="0.0x1"), "'0.0x1' is not a number"),
    (lambda found: found["fake_xor2"].liberty["typ"]["arcs"][1]["delay_ps"].update(fall="9x"), "'9x' is not a number"),
    (lambda found: found["fake_xor2"].liberty["slow"]["capacitance_ff"].pop("B"), "capacitance of B .*no 'B'"),
    (lambda found: setattr(found["arq_drbuf_1"], "wiring_ff", math.nan), "wiring: nan is not a number"),
])
def test_page_with_a_missing_or_garbled_figure_fails(tmp_path, damage, message):
    with pytest.raises(SimError, match=message):
        page(tmp_path, damage)


def test_page_reads_as_restructured_text(tmp_path):
    try:
        from docutils.core import publish_doctree
    except ImportError:
        pytest.fail("docutils is not installed, so the page cannot be read as reStructuredText")
    errors = io.StringIO()
    publish_doctree(page(tmp_path), settings_overrides={"warning_stream": errors, "report_level": 2})
    assert errors.getvalue() == ""


def test_every_library_cell_with_devices_and_outputs_has_one_group():
    placed = library.page_cells()
    assert len(placed) == len(set(placed))
    wanted = [name for name, make in CELLS.items() if make().devices and make().outputs]
    assert sorted(placed) == sorted(wanted)
    assert sorted(library.page_kit_cells()) == sorted(kit.KIT_CELLS)


# wiring capacitance

NETLIST = """* fake, extracted by Magic
.subckt other A VSS
Cw0 A VSS 1e-15
.ends other
.subckt fake A X VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 A VDD 1.5e-16
Cw1 A X 0.25f
.ends fake
"""


def test_wiring_is_the_sum_of_the_cell_capacitors(tmp_path):
    path = tmp_path / "fake.spice"
    path.write_text(NETLIST)
    assert library.wiring_ff(path, "fake") == pytest.approx(0.4)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("0.25f", "0.2x5f"), "'0.2x5f' is not a number"),
    (NETLIST.replace("Cw1 A X 0.25f", "Cw1 A X c=0.25f m=1"), "cannot read the capacitor"),
    (NETLIST.replace(".ends fake\n", ""), "no complete subcircuit fake"),
    (NETLIST.replace("fake A X", "nokit A X"), "no complete subcircuit fake"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "fake.spice"
    path.write_text(text)
    with pytest.raises(SimError, match=message):
        library.wiring_ff(path, "fake")


@pytest.mark.parametrize("name", ["arq_pg_dcvspg_1", "arq_merge_dcvspg_1", "arq_buf_1"])
def test_wiring_equals_the_pex_figure_of_signoff(name):
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} is missing: run signoff run signoff/arquet.toml, at least --only pex, first")
    figures = json.loads(REPORT.read_text()).get("figures", {})
    key = f"{name}.wiring_fF"
    if key not in figures:
        pytest.fail(f"{REPORT} has no {key}: its run left out the pex check")
    netlist = BUILD / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run signoff extract signoff/arquet.toml first")
    assert library.wiring_ff(netlist, name) == pytest.approx(figures[key], rel=1e-9)


# our characterisation of a kit cell against the kit's own tables

def test_kit_xor2_delay_agrees_with_the_kit_liberty(typical, kit_library, kit_cells):
    name = "sg13g2_xor2_1"
    folder = BUILD / "sim" / name / typical.name
    if not (folder / "result.json").is_file():
        pytest.fail(f"{folder / 'result.json'} is missing: run signoff extract signoff/arquet.toml {name} and "
                    f"arquet sim {name} first")
    cell = kit_cells[name]
    result = load_result(cell, typical, folder, BUILD / "extracted" / f"{name}.spice")
    ours = {(arc["pin"], arc["when"]): arc for arc in library.nominal_figures(cell, result)["arcs"]}
    theirs = {(arc["pin"], arc["when"]): arc for arc in kit.liberty_figures(cell, kit_library)["arcs"]}
    measured, listed = ours[("A", "!B")]["delay_ps"]["rise"], theirs[("A", "!B")]["delay_ps"]["rise"]
    assert abs(measured - listed) <= 0.1 * listed, (measured, listed)


# the command that writes the page

def test_sim_writes_the_page_only_while_every_result_is_there(tmp_path):
    for name in library.page_cells() + library.page_kit_cells():
        for corner in ("typ", "slow"):
            found = BUILD / "sim" / name / corner / "result.json"
            if not found.is_file():
                pytest.fail(f"{found} is missing: run arquet sim --all first")
    for folder in ("extracted", "lef", "gds"):
        shutil.copytree(BUILD / folder, tmp_path / folder)
    for found in list((BUILD / "sim").glob("*/*/result.json")) + list((BUILD / "sim").glob("*/*/skew.json")):
        target = tmp_path / found.relative_to(BUILD)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(found, target)
    said = []
    command.sim([], ["typ"], out=tmp_path, echo=said.append)
    page = tmp_path / "results" / library.PAGE
    assert page.read_text().startswith("The library beside the kit's cells\n")

    (tmp_path / "sim" / "sg13g2_inv_1" / "slow" / "result.json").unlink()
    command.sim([], ["typ"], out=tmp_path, echo=said.append)
    assert not page.exists()
    assert said[-1] == "library page not written: sg13g2_inv_1 lacks current results at typ and slow"
