import copy
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from arquet import ROOT
from arquet.cells import CELLS
from arquet.circuit import Cell, Device, Port
from arquet.demo import antenna
from arquet.layout.antenna import AntennaError, pin_antennas
from arquet.layout.shapes import CellLayout
from arquet.rules import RuleTable
from arquet.views import lef

from common import SUPPLY_PORTS, cell_layouts, run, tool

CASES = ROOT / "tests" / "cases" / "antenna"
TECHNOLOGY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DEVICE = re.compile(r"^(M\w+) (\S+) (\S+) (\S+) \S+ \S+ m=1 w=([0-9.]+)n l=([0-9.]+)n", re.M)


def um2(nm2):
    return nm2 / 1e6


def cdl_devices(name):
    """Drain, gate, source, width and length in um of each device of the committed CDL."""
    text = (ROOT / "cells" / f"{name}.cdl").read_text()
    devices = {device: (drain, gate, source, float(width) / 1000, float(length) / 1000)
               for device, drain, gate, source, width, length in DEVICE.findall(text)}
    assert len(devices) == len(re.findall(r"^M", text, re.M)), f"a device line of {name}.cdl does not parse"
    return devices


@pytest.fixture(scope="module")
def extents():
    """The source and drain extents along a strip of the rule table's devices, in um.

    An island that two fingers share runs from one gate edge to the next, two column pitches less
    a gate length; an island at the end of a strip runs from the gate edge past the contact centre
    to the Activ end, a column pitch less half a gate length, and half a contact and its Activ
    enclosure beyond.
    """
    rules = RuleTable.load()
    shared = 2 * rules["column_pitch"] - rules["unit_length"]
    end = rules["column_pitch"] - rules["unit_length"] / 2 + rules["Cnt.a"] / 2 + rules["Cnt.c"]
    return {"shared": shared, "end": end}


@pytest.fixture(scope="module")
def drawn():
    return cell_layouts(["arq_pg_dcvspg_1", "arq_buf_1", "arq_split_1"])


def figures(drawn, name):
    return pin_antennas(drawn[name], CELLS[name]())


# hand figures from the CDL and the rule table

def test_gate_only_input_matches_the_cdl(drawn):
    devices = cdl_devices("arq_pg_dcvspg_1")
    gated = sorted(name for name, (_, gate, _, _, _) in devices.items() if gate == "A")
    assert gated == ["MNN2", "MNN4", "MNN6", "MNN8"]

    # four nMOS of 0.30 um by 0.13 um: 4 x 0.30 x 0.13 = 0.156 um2
    hand = sum(devices[name][3] * devices[name][4] for name in gated)
    assert hand == pytest.approx(0.156, abs=1e-9)
    pin = figures(drawn, "arq_pg_dcvspg_1")["A"]
    assert um2(pin.gate) == pytest.approx(hand, abs=1e-6)
    assert pin.diffusion == 0


def test_output_matches_the_cdl(drawn, extents):
    devices = cdl_devices("arq_buf_1")
    drained = sorted(name for name, (drain, _, source, _, _) in devices.items() if "X" in (drain, source))
    assert drained == ["MNN2", "MPP2"]

    # X is the drain of the second stage's nMOS of 0.30 um and pMOS of 0.60 um, each at the end of
    # its strip: (0.30 + 0.60) x 0.34 = 0.306 um2
    hand = sum(devices[name][3] for name in drained) * extents["end"]
    assert hand == pytest.approx(0.306, abs=1e-9)
    pin = figures(drawn, "arq_buf_1")["X"]
    assert um2(pin.diffusion) == pytest.approx(hand, abs=1e-6)
    assert pin.gate == 0


def test_pass_pin_matches_the_cdl(drawn, extents):
    devices = cdl_devices("arq_pg_dcvspg_1")
    passing = sorted(name for name, (drain, _, source, _, _) in devices.items() if "B" in (drain, source))
    assert passing == ["MNN2", "MNN5", "MNN8"]
    assert all(devices[name][3] == pytest.approx(0.30) for name in passing)

    # MNN5 and MNN8 share one island between their gates, 0.30 x 0.38 = 0.114 um2, and MNN2 ends
    # its strip, 0.30 x 0.34 = 0.102 um2: 0.216 um2 in all, and no gate
    hand = 0.30 * extents["shared"] + 0.30 * extents["end"]
    assert hand == pytest.approx(0.216, abs=1e-9)
    pin = figures(drawn, "arq_pg_dcvspg_1")["B"]
    assert um2(pin.diffusion) == pytest.approx(hand, abs=1e-6)
    assert pin.gate == 0


def test_pass_pin_that_drives_gates_gets_both(drawn, extents):
    devices = cdl_devices("arq_split_1")
    gated = sorted(name for name, (_, gate, _, _, _) in devices.items() if gate == "A")
    passing = sorted(name for name, (drain, _, source, _, _) in devices.items() if "A" in (drain, source))
    assert gated == ["MNN1", "MPP1"] and passing == ["MNN3", "MPP3"]

    # gates (0.30 + 0.60) x 0.13 = 0.117 um2; the transmission gate's two 0.30 um devices each end
    # a strip on A, 2 x 0.30 x 0.34 = 0.204 um2
    gate = sum(devices[name][3] * devices[name][4] for name in gated)
    diffusion = sum(devices[name][3] for name in passing) * extents["end"]
    pin = figures(drawn, "arq_split_1")["A"]
    assert (um2(pin.gate), um2(pin.diffusion)) == (pytest.approx(gate, abs=1e-6), pytest.approx(diffusion, abs=1e-6))
    assert (gate, diffusion) == (pytest.approx(0.117), pytest.approx(0.204))


# the committed LEF

def macro_pins(text):
    """Direction and antenna figures of each signal pin of each macro of a LEF."""
    pins = {}
    for macro, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.M | re.S):
        for pin, pin_body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.M | re.S):
            if "USE SIGNAL" not in pin_body:
                continue
            direction = re.search(r"DIRECTION (\w+) ;", pin_body).group(1)
            gate = re.findall(r"ANTENNAGATEAREA ([0-9.]+) LAYER Metal1 ;", pin_body)
            diffusion = re.findall(r"ANTENNADIFFAREA ([0-9.]+) LAYER Metal1 ;", pin_body)
            pins[macro, pin] = (direction, gate, diffusion, pin_body)
    return pins


def test_every_signal_pin_of_the_library_lef_carries_antenna_area():
    pins = macro_pins((ROOT / "lef" / "arquet.lef").read_text())
    assert len(pins) > 40
    for (macro, pin), (direction, gate, diffusion, body) in pins.items():
        assert len(gate) <= 1 and len(diffusion) <= 1, (macro, pin)
        assert gate or diffusion, (macro, pin)
        if direction == "OUTPUT":
            assert diffusion, (macro, pin)
        if gate:
            assert "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA" in body, (macro, pin)


def test_lef_gate_areas_equal_the_cdl_devices():
    pins = macro_pins((ROOT / "lef" / "arquet.lef").read_text())
    checked = 0
    for macro in sorted({macro for macro, _ in pins}):
        devices = cdl_devices(macro)
        for (name, pin), (_, gate, _, _) in pins.items():
            if name != macro:
                continue
            hand = sum(width * length for _, gated, _, width, length in devices.values() if gated == pin)
            assert (float(gate[0]) if gate else 0.0) == pytest.approx(hand, abs=1e-6), (macro, pin)
            checked += 1
    assert checked == len(pins)


def test_committed_cell_lef_carries_the_pass_pin_figure():
    text = (ROOT / "lef" / "arq_pg_dcvspg_1.lef").read_text()
    assert ("  PIN B\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 0.216 LAYER Metal1 ;\n"
            "    PORT\n") in text


def test_openroad_reads_the_antenna_areas(tmp_path):
    assert TECHNOLOGY.is_file(), TECHNOLOGY
    (tmp_path / "read.py").write_text(
        "from openroad import Design, Tech\n"
        "tech = Tech()\n"
        "design = Design(tech)\n"
        f"design.evalTclString('read_lef {TECHNOLOGY}')\n"
        f"design.evalTclString('read_lef {ROOT / 'lef' / 'arquet.lef'}')\n"
        "master = tech.getDB().findMaster('arq_split_1')\n"
        "for term in master.getMTerms():\n"
        "    gate = term.getDefaultAntennaModel().getGateArea() if term.hasDefaultAntennaModel() else []\n"
        "    print('pin', term.getName(), sum(a for a, _ in gate), sum(a for a, _ in term.getDiffArea()))\n")
    code, output = run([tool("openroad"), "-python", "-no_init", "-no_splash", "-exit", "read.py"], tmp_path)
    assert code == 0, output
    found = {line.split()[1]: tuple(float(value) for value in line.split()[2:])
             for line in output.splitlines() if line.startswith("pin ")}
    assert found["A"] == (pytest.approx(0.117), pytest.approx(0.204))
    assert found["Q"] == (0.0, pytest.approx(0.51))


# the arithmetic on a drawn device

def one_device():
    """An nMOS of 0.30 um by 0.13 um, Y contacted at one end of its strip and VSS at the other, and a
    second strip beside it with no contact."""
    cell = Cell("arq_probe_1", [Port("A", "input"), Port("Y", "output")] + SUPPLY_PORTS,
                devices=[Device("1", "nmos", "Y", "A", "VSS")])
    layout = CellLayout("arq_probe_1", 1.44, 5.04)
    layout.add("Activ", 0.1, 1.0, 0.78, 1.3)
    layout.add("Activ", 1.0, 1.0, 1.3, 1.3)
    layout.add("GatPoly", 0.375, 0.82, 0.505, 1.48, "A")
    layout.add("GatPoly", 0.3, 1.48, 0.6, 1.78, "A")
    layout.add("Cont", 0.17, 1.07, 0.33, 1.23, "Y")
    layout.add("Cont", 0.55, 1.07, 0.71, 1.23, "VSS")
    layout.add("Cont", 0.37, 1.55, 0.53, 1.71, "A")
    layout.add("Metal1", 0.3, 1.55, 0.6, 1.71, "A", "pin")
    layout.add("Metal1", 0.12, 1.07, 0.38, 2.5, "Y", "pin")
    layout.add("Metal1", 0, 4.82, 1.44, 5.26, "VDD", "pin")
    layout.add("Metal1", 0, -0.22, 1.44, 0.22, "VSS", "pin")
    return layout, cell


def test_drawn_device_areas():
    layout, cell = one_device()
    pins = pin_antennas(layout, cell)

    # gate 0.13 x 0.30; Y's island from the Activ end at 0.1 to the gate edge at 0.375, 0.275 x 0.30;
    # the strip with no contact belongs to no pin
    assert (pins["A"].gate, pins["A"].diffusion) == (39000, 0)
    assert (pins["Y"].gate, pins["Y"].diffusion) == (0, 82500)


def test_drawn_device_lef_lines():
    layout, cell = one_device()
    text = lef.write(layout, cell, "arq_site")
    assert ("  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
            "      ANTENNAGATEAREA 0.039 LAYER Metal1 ;\n    PORT\n") in text
    assert "  PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 0.0825 LAYER Metal1 ;\n" in text
    assert text.count("ANTENNA") == 3


@pytest.mark.parametrize("area, text", [(0, "0"), (25, "0.000025"), (156000, "0.156"), (1000000, "1"),
                                        (2082500, "2.0825")])
def test_square_um(area, text):
    assert lef.square_um(area) == text


def garbled(kind):
    layout, cell = one_device()
    if kind == "contact of no net":
        layout.add("Cont", 1.07, 1.07, 1.23, 1.23)
    elif kind == "island of two nets":
        layout.add("Cont", 0.17, 1.07, 0.33, 1.23, "A")
    elif kind == "gate of no net":
        layout.shapes = [replace(shape, net="") if shape.layer == "GatPoly" else shape for shape in layout.shapes]
    elif kind == "no Activ":
        layout.shapes = [shape for shape in layout.shapes if shape.layer != "Activ"]
    elif kind == "contact of the output lost":
        layout.shapes = [shape for shape in layout.shapes if not (shape.layer == "Cont" and shape.net == "Y")]
    elif kind == "gate of an output":
        layout.add("GatPoly", 1.085, 0.82, 1.215, 1.48, "Y")
    elif kind == "device missing":
        cell.devices = []
    elif kind == "other cell":
        layout.name = "arq_buf_1"
    return layout, cell


KINDS = ["contact of no net", "island of two nets", "gate of no net", "no Activ", "contact of the output lost",
         "gate of an output", "device missing", "other cell"]


@pytest.mark.parametrize("kind", KINDS)
def test_garbled_layout_fails(kind):
    layout, cell = garbled(kind)
    with pytest.raises(AntennaError):
        pin_antennas(layout, cell)


@pytest.mark.parametrize("kind", KINDS)
def test_garbled_layout_stops_the_lef(kind):
    layout, cell = garbled(kind)
    with pytest.raises(lef.AbstractError):
        lef.write(layout, cell, "arq_site")


def test_drawn_cell_with_a_gate_lost_fails(drawn):
    layout = copy.deepcopy(drawn["arq_pg_dcvspg_1"])
    layout.shapes = [replace(shape, net="") if shape.layer == "GatPoly" and shape.net == "A" else shape
                     for shape in layout.shapes]
    with pytest.raises(AntennaError, match="pin A reaches a gate of a device but none in the layout"):
        pin_antennas(layout, CELLS["arq_pg_dcvspg_1"]())


# the check of a routed block

def probe_odb(folder, lef_text=None):
    """A database of two gates of 0.01 um2, each on a Metal2 wire of 0.20 um: 9.6 um long on net short,
    10.2 um on net long."""
    assert TECHNOLOGY.is_file(), TECHNOLOGY
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "probe.lef"
    cells.write_text(lef_text if lef_text is not None else (CASES / "probe.lef").read_text())
    (folder / "write.tcl").write_text(f"read_lef {TECHNOLOGY}\nread_lef {cells}\nread_def {CASES / 'probe.def'}\n"
                                      f"write_db {folder / 'probe.odb'}\n")
    code, output = run([tool("openroad"), "-no_init", "-no_splash", "-exit", "write.tcl"], folder)
    assert code == 0, output
    return folder / "probe.odb"


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    return probe_odb(folder / "odb"), folder


def test_wire_just_past_the_ratio_violates(probe):
    odb, folder = probe
    verdict = antenna.check_block("probe", odb, folder / "check")

    # the cumulative area ratio on Metal2 is the wire's area over the gate's, ends not counted:
    # 0.20 x 10.2 / 0.01 = 204 on net long, over the kit's 200, and 0.20 x 9.6 / 0.01 = 192 on net
    # short, under it
    assert (verdict.net_count, verdict.pin_count) == (1, 1)
    assert sorted(verdict.nets) == ["long"]
    breach = verdict.nets["long"][0]
    assert (breach.pin, breach.master, breach.layer, breach.rule) == ("over/A", "probe_gate", "Metal2",
                                                                      "Cumulative area")
    assert breach.ratio == pytest.approx(0.20 * 10.2 / 0.01, abs=0.01)
    assert breach.required == 200


def test_database_without_antenna_data_fails(tmp_path):
    text = re.sub(r"\n *ANTENNA[^\n]*", "", (CASES / "probe.lef").read_text())
    assert "ANTENNA" not in text
    odb = probe_odb(tmp_path / "odb", text)
    with pytest.raises(antenna.AntennaCheckError, match="probe_gate/A carries no antenna area"):
        antenna.check_block("probe", odb, tmp_path / "check")


def test_missing_database_fails(tmp_path):
    with pytest.raises(antenna.AntennaCheckError, match="is missing"):
        antenna.check_block("probe", tmp_path / "6_final.odb", tmp_path / "check")


def test_garbled_database_fails(tmp_path):
    odb = tmp_path / "6_final.odb"
    odb.write_bytes(b"not a database\n" * 40)
    with pytest.raises(antenna.AntennaCheckError, match="openroad exits with"):
        antenna.check_block("probe", odb, tmp_path / "check")


def test_missing_openroad_fails(probe, monkeypatch, tmp_path):
    monkeypatch.setattr(antenna.shutil, "which", lambda name: None)
    with pytest.raises(antenna.AntennaCheckError, match="openroad is not on PATH"):
        antenna.check_block("probe", probe[0], tmp_path)


def test_time_out_fails(probe, monkeypatch, tmp_path):
    monkeypatch.setattr(antenna, "TIMEOUT_S", 0.01)
    with pytest.raises(antenna.AntennaCheckError, match="ran past"):
        antenna.check_block("probe", probe[0], tmp_path)


# the log and report

def case(name):
    return (CASES / name).read_text()


def test_stored_report_reads():
    verdict = antenna.judge("probe", case("probe.log"), case("probe.rpt"))
    assert verdict.pins == [("long", "over/A")]
    assert str(verdict.nets["long"][0]) == ("pin over/A (probe_gate) on Metal2: cumulative area ratio 204.00 "
                                            "against 200.00")


@pytest.mark.parametrize("log, report, message", [
    (lambda text: text.replace("[INFO ANT-0001] Found 1 pin violations.\n", ""), None, "0 counts of violating pins"),
    (lambda text: text + "[INFO ANT-0002] Found 1 net violations.\n", None, "2 counts of violating nets"),
    (lambda text: text.replace("Found 1 net", "Found 2 net"), None, "returns another count"),
    (lambda text: text.replace("Found 1 net", "Found 2 net").replace("nets 1", "nets 2"), None,
     "names 1 nets and 1 pins, the log counts 2 and 1"),
    (lambda text: re.sub(r"^antenna pin.*\n", "", text, flags=re.M), None, "lists no signal pin"),
    (lambda text: text.replace("gate 0.010000", "gate 0.000000"), None, "carries no antenna area"),
    (None, lambda text: text.replace(" (VIOLATED)", ""), "names 0 nets and 0 pins, the log counts 1 and 1"),
    (None, lambda text: text.replace("Partial area ratio:  204.00", "Partial area ratio:  n/a"), "does not parse"),
    (None, lambda text: text.replace("Layer: Metal2", "Layer Metal2"), "does not parse"),
    (None, lambda text: text + "Net: other\n  Cumulative area ratio: 3.00\n", "does not parse"),
    (None, lambda text: text.replace("(Cumulative area)", "(Cumulative diffusion area)"), "does not parse"),
])
def test_garbled_log_or_report_fails(log, report, message):
    log_text, report_text = case("probe.log"), case("probe.rpt")
    log_text = log(log_text) if log else log_text
    report_text = report(report_text) if report else report_text
    with pytest.raises(antenna.AntennaCheckError, match=re.escape(message)):
        antenna.judge("probe", log_text, report_text)


def test_empty_report_of_a_clean_block():
    log = case("probe.log").replace("Found 1", "Found 0").replace("nets 1", "nets 0")
    verdict = antenna.judge("probe", log, "")
    assert (verdict.nets, verdict.net_count, verdict.pin_count) == ({}, 0, 0)


# the command

def test_violation_off_the_pending_list_fails(probe, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("miss:antenna_probe_short  a net that does not violate\n")
    assert antenna.main("probe", probe[0], tmp_path / "check", pending) == 1
    captured = capsys.readouterr()
    assert "probe: 1 violating nets and 1 violating pins by check_antennas" in captured.out
    assert "probe: antenna violation on net long, pin over/A (probe_gate) on Metal2" in captured.out
    assert captured.err.startswith("arquet: probe: 1 violating nets are not on the pending list")


def test_violation_on_the_pending_list_stands_open(probe, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("miss:antenna_probe_long  204 against 200 on Metal2\n")
    assert antenna.main("probe", probe[0], tmp_path / "check", pending) == 0
    assert "stands open on the pending list as miss:antenna_probe_long" in capsys.readouterr().out


def test_unreadable_pending_list_fails(probe, tmp_path, capsys):
    assert antenna.main("probe", probe[0], tmp_path / "check", tmp_path / "nothing") == 1
    assert capsys.readouterr().err.startswith("arquet: cannot read the pending list")


def test_command_on_a_missing_block_fails(tmp_path, capsys):
    assert antenna.main("cla8", tmp_path / "6_final.odb", tmp_path / "check") == 1
    error = capsys.readouterr().err
    assert error.startswith("arquet: ") and error.count("\n") == 1
