import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arquet import ROOT
from arquet.cells import CELLS
from arquet.sim import waveform
from arquet.sim.arcs import Event
from arquet.sim.characterise import Job, characterise
from arquet.sim.deck import DeckError, DeckWriter, Transient, net, number, pwl, subckt_ports
from arquet.sim.grid import NOMINAL_LOAD_FF, Corner
from arquet.sim.measure import SimError, parse, run_batch
from arquet.sim.waveform import (BUFFER, BUFFER_NETLIST, CUT, DECIMALS, GENERATOR, TOLERANCE, WaveformError,
                                 checked, derive, deviation, normalised, read, trimmed, write)
from common import run, tool

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL = "arq_pg_dcvspg_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
TYP = Corner("typ", "tt", 1.2, 25.0, "typ", "typ")
VDD = 1.2


def required(path):
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def level_time(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1 and min(v0, v1) <= level <= max(v0, v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    pytest.fail(f"the edge never reaches {level}")


# clipping and cut

def test_trim_clips_the_dip_and_starts_where_the_edge_crosses_zero():
    edge = trimmed([0, 1, 2, 3, 4], [0.0, -0.1, 0.5, 0.9949, 0.9951])
    assert edge[0] == pytest.approx((1 + 0.1 / 0.6, 0.0))
    assert edge[1:3] == [(2, 0.5), (3, 0.9949)]
    assert edge[3] == pytest.approx((3.5, CUT))


def test_trim_keeps_a_point_just_under_the_cut():
    edge = trimmed([0, 1, 2, 3, 4], [0.0, 0.0, 0.5, 0.99499, 0.99501])
    assert edge[-2] == (3, 0.99499)
    assert edge[-1] == pytest.approx((3.5, CUT))


def test_trim_cuts_at_a_point_on_the_cut():
    edge = trimmed([0, 1, 2, 3, 4], [0.0, 0.0, 0.5, CUT, 0.999])
    assert edge == [(1, 0.0), (2, 0.5), (3, CUT)]


def test_trim_ignores_what_comes_before_the_start_and_after_the_cut():
    edge = trimmed([0, 1, 2, 3, 4, 5], [1e-7, 2e-8, -0.1, 0.5, 0.996, 0.99])
    assert edge[0][0] == pytest.approx(2 + 0.1 / 0.6)
    assert len(edge) == 3


@pytest.mark.parametrize("second, rises", [(0.5, False), (0.4999, False), (0.5000001, True)])
def test_trim_refuses_a_point_that_does_not_rise(second, rises):
    times, shares = [0, 1, 2, 3, 4], [0.0, -0.1, 0.5, second, 0.9951]
    if rises:
        assert trimmed(times, shares)[2] == (3, second)
    else:
        with pytest.raises(WaveformError, match="does not rise at 3"):
            trimmed(times, shares)


@pytest.mark.parametrize("start, starts", [(0.0, True), (-1e-9, True), (1e-9, False)])
def test_trim_needs_a_sample_at_or_below_zero(start, starts):
    times, shares = [0, 1, 2, 3], [start, 0.3, 0.7, 0.9951]
    if starts:
        assert trimmed(times, shares)[0][1] == 0.0
    else:
        with pytest.raises(WaveformError, match="does not start at 0"):
            trimmed(times, shares)


@pytest.mark.parametrize("times, shares, message", [
    ([0, 1, 2], [0.0, 0.5, 0.9949], "never reaches 99.5%"),
    ([0, 1, 2], [0.0, 0.5], "as many times as levels"),
    ([0], [0.0], "two or more samples"),
    ([0, 1, 1, 3], [0.0, 0.2, 0.5, 1.0], "does not follow"),
    ([0, 1, 2, 3], [0.0, math.nan, 0.5, 1.0], "not a finite number"),
    ([0, 1, 2, 3], [0.0, 0.2, math.inf, 1.0], "not a finite number"),
    ([0, 1, "2", 3], [0.0, 0.2, 0.5, 1.0], "not a finite number"),
])
def test_trim_fails_on_a_missing_or_garbled_edge(times, shares, message):
    with pytest.raises(WaveformError, match=message):
        trimmed(times, shares)


def smooth_edge(dip):
    """A flat start, a dip held for 20 ps, then a rise with an exponential tail, sampled each ps."""
    times = [index * 1e-12 for index in range(1000)]
    shares = [0.0 if index < 100 else dip if index < 120 else 1 - math.exp(-(index - 120) / 60)
              for index in range(1000)]
    return times, shares


def test_derived_list_starts_at_zero_has_its_thresholds_one_unit_apart_and_closes_at_one():
    found = derive(*smooth_edge(-0.05)).points
    assert found[0] == (0, 0) and found[-1][1] == 1
    low = next(t for t, v in found if v == 0.2)
    high = next(t for t, v in found if v == 0.8)
    assert high - low == pytest.approx(1, abs=1e-12)

    # the cut of the exponential, in units of its own 20% to 80% time
    assert found[-1][0] == pytest.approx(math.log(1 / (1 - CUT)) / math.log(0.8 / 0.2), abs=2 * 10 ** -DECIMALS)


def test_derived_list_ignores_the_dip():
    assert derive(*smooth_edge(-0.05)) == derive(*smooth_edge(0.0)) == derive(*smooth_edge(-1e-9))


def test_derived_list_follows_the_edge_within_the_tolerance():
    times, shares = smooth_edge(-0.05)
    found = derive(times, shares).points
    edge = normalised(times, shares)
    before_close = list(found[:-1]) + [(found[-1][0], CUT)]
    assert deviation(before_close, edge) <= TOLERANCE + 2 * 10 ** -DECIMALS
    assert 5 <= len(found) <= 40
    tighter = derive(times, shares, tolerance=TOLERANCE / 4).points
    assert len(tighter) > len(found)


# the list in the configuration

LIST = "[[0, 0], [0.4, 0.2], [1.4, 0.8], [4, 1]]"


def write_config(tmp_path, text):
    path = tmp_path / "arquet.toml"
    if text is not None:
        path.write_text(text)
    return path


def test_reader_reads_a_list():
    assert checked([[0, 0], [0.4, 0.2], [1.4, 0.8], [4, 1]], "here").points == (
        (0, 0), (0.4, 0.2), (1.4, 0.8), (4, 1))


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the driver waveform"),
    ("[models\n", "cannot read the driver waveform"),
    ('name = "arquet"\n', r"has no \[models\] waveform"),
    ('[models]\ndiffers = {hold = "knee"}\n', r"has no \[models\] waveform"),
    ('[models]\nwaveform = "rising"\n', "not a list of two or more"),
    ("[models]\nwaveform = [[0, 0]]\n", "not a list of two or more"),
    ("[models]\nwaveform = [[0, 0], [1, 0.5, 2], [2, 1]]\n", r"is not a \[time, share\] pair"),
    ("[models]\nwaveform = [[0, 0], 1, [2, 1]]\n", r"is not a \[time, share\] pair"),
    ('[models]\nwaveform = [[0, 0], [1, "0.5"], [2, 1]]\n', "not a finite number"),
    ("[models]\nwaveform = [[0, 0], [1, true], [2, 1]]\n", "not a finite number"),
    ("[models]\nwaveform = [[0, 0], [nan, 0.5], [2, 1]]\n", "not a finite number"),
    ("[models]\nwaveform = [[0, 0], [1, 0.5], [inf, 1]]\n", "not a finite number"),
    ("[models]\nwaveform = [[0, 0.0001], [1, 0.5], [2, 1]]\n", r"starts at \[0.0, 0.0001\]"),
    ("[models]\nwaveform = [[0.0001, 0], [1, 0.5], [2, 1]]\n", r"starts at \[0.0001, 0.0\]"),
    ("[models]\nwaveform = [[0, 0], [1, 0.5], [2, 0.9999]]\n", "ends at share 0.9999"),
    ("[models]\nwaveform = [[0, 0], [1, 0.5], [2, 1.0001]]\n", "ends at share 1.0001"),
    ("[models]\nwaveform = [[0, 0], [1, 0.5], [1, 0.6], [2, 1]]\n", "point 2 .* does not rise"),
    ("[models]\nwaveform = [[0, 0], [1, 0.5], [0.9, 0.6], [2, 1]]\n", "point 2 .* does not rise"),
    ("[models]\nwaveform = [[0, 0], [1, 0.5], [1.5, 0.5], [2, 1]]\n", "point 2 .* does not rise"),
    ("[models]\nwaveform = [[0, 0], [1, 0.5], [1.5, 0.4999], [2, 1]]\n", "point 2 .* does not rise"),
])
def test_reader_refuses_a_missing_or_garbled_list(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        read(write_config(tmp_path, text))


def test_reader_takes_a_list_that_rises_by_little():
    found = checked([[0, 0], [1, 0.5], [1.000001, 0.500001], [2, 1]], "here")
    assert len(found.points) == 4


def test_project_list_reads_and_is_normalised():
    found = read(required(ROOT / "signoff" / "arquet.toml"))
    assert found.points[0] == (0, 0) and found.points[-1][1] == 1
    assert found.span == pytest.approx(1, abs=1e-9)
    assert (0.2 in [v for _, v in found.points]) and (0.8 in [v for _, v in found.points])


def test_project_configuration_validates():
    code, output = run([tool("signoff"), "validate", "signoff/arquet.toml"], ROOT)
    assert code == 0, output


# mirroring

@pytest.mark.parametrize("points", [
    [[0, 0], [0.4, 0.2], [1.4, 0.8], [4, 1]],
    [[0, 0], [0.8, 0.2], [2.8, 0.8], [8, 1]],
], ids=["normalised", "twice-as-long"])
def test_falling_edge_is_the_mirror_with_the_slew_from_80_to_20_percent(points):
    listed = checked(points, "here")
    falling = listed.edge(50e-12, 20e-12, VDD, 0.0)
    rising = listed.edge(50e-12, 20e-12, 0.0, VDD)
    assert [v for _, v in falling] == pytest.approx([VDD * (1 - v) for _, v in listed.points])
    assert [t for t, _ in falling] == [t for t, _ in rising]
    assert falling[0] == (20e-12, VDD) and falling[-1][1] == 0.0
    assert level_time(falling, 0.24) - level_time(falling, 0.96) == pytest.approx(50e-12, rel=1e-9)
    assert level_time(rising, 0.96) - level_time(rising, 0.24) == pytest.approx(50e-12, rel=1e-9)
    assert level_time(falling, 0.6) == pytest.approx(level_time(rising, 0.6), rel=1e-12)
    assert listed.duration(50e-12) == pytest.approx(falling[-1][0] - falling[0][0], rel=1e-12)


# characteriser and its input

@pytest.fixture
def garbled(tmp_path, monkeypatch):
    def use(text):
        path = write_config(tmp_path, text)
        monkeypatch.setattr(waveform, "CONFIGURATION", path)
        return path
    return use


@pytest.mark.parametrize("text", [None, "[models]\nwaveform = [[0, 0], [1, 0.5], [2, 0.99]]\n",
                                  "[models]\nwaveform = [[0, 0], [1, 0.6], [2, 0.5], [3, 1]]\n"],
                         ids=["missing", "not closed at 1", "falling"])
def test_characterisation_fails_on_a_missing_or_garbled_list(tmp_path, garbled, text):
    garbled(text)
    cell = CELLS[CELL]()
    with pytest.raises(WaveformError):
        DeckWriter(cell, TYP, required(NETLIST))
    with pytest.raises(WaveformError):
        Transient(Event("A", True, (("B", 1),)), 0.05, 2).stop_ns
    folder = tmp_path / "job"
    with pytest.raises(SimError, match="driver waveform"):
        characterise(Job(cell, TYP, required(NETLIST), folder), pdk_root=PDK_ROOT)
    assert not folder.exists()


def test_characteriser_reads_a_changed_list(garbled):
    garbled("[models]\n" + f"waveform = {LIST}\n")
    run = Transient(Event("A", True, (("B", 1),)), 0.05, 2)
    assert run.edge_ns == pytest.approx(0.2)
    garbled("[models]\nwaveform = [[0, 0], [0.4, 0.2], [1.4, 0.8], [5, 1]]\n")
    assert run.edge_ns == pytest.approx(0.25)


# writing the list

CONFIG = 'name = "arquet"\n\n[library]\ncells = ["arq_buf_1"]\n\n[[corner]]\nname = "typ"\nlib = ["typ.lib"]\n'


def without_models(text):
    table = tomllib.loads(text)
    table.pop("models", None)
    return table


def test_writer_adds_the_table_and_then_replaces_only_the_list(tmp_path):
    path = write_config(tmp_path, CONFIG)
    first = checked([[0, 0], [0.4, 0.2], [1.4, 0.8], [4, 1]], "first")
    write(first, path)
    text = path.read_text()
    assert read(path) == first
    assert without_models(text) == tomllib.loads(CONFIG)
    assert text.index("[models]") < text.index("[[corner]]")
    assert text.count(GENERATOR) == 1

    second = checked([[0, 0], [0.5, 0.2], [1.5, 0.8], [2.5, 0.9], [5, 1]], "second")
    write(second, path)
    assert read(path) == second
    assert path.read_text().count(GENERATOR) == 1 and path.read_text().count("waveform = [") == 1
    write(first, path)
    assert path.read_text() == text


def test_writer_keeps_the_other_keys_of_the_table(tmp_path):
    path = write_config(tmp_path, CONFIG + '\n[models]\ndiffers = {hold = "knee"}\nwaveform = [\n  [0, 0],\n'
                                           '  [1, 1],\n]\nno_liberty = "none"\n')
    listed = checked([[0, 0], [0.4, 0.2], [1.4, 0.8], [4, 1]], "listed")
    write(listed, path)
    table = tomllib.loads(path.read_text())
    assert table["models"]["differs"] == {"hold": "knee"} and table["models"]["no_liberty"] == "none"
    assert read(path) == listed


def test_writer_fails_on_a_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        write(checked([[0, 0], [1, 1]], "listed"), tmp_path / "missing.toml")


# the list against the extracted buffer

@pytest.fixture(scope="module")
def buffer_edge(tmp_path_factory):
    required(BUFFER_NETLIST)
    return waveform.simulate(BUFFER_NETLIST, tmp_path_factory.mktemp("buffer"), TYP, PDK_ROOT)


def test_configured_list_is_the_derivation_of_the_extracted_buffer(buffer_edge):
    assert derive(*buffer_edge) == read(required(ROOT / "signoff" / "arquet.toml"))


def test_buffer_edge_dips_and_the_list_follows_it(buffer_edge):
    times, shares = buffer_edge
    assert min(shares) < -0.01
    found = derive(times, shares).points
    edge = normalised(times, shares)
    before_close = list(found[:-1]) + [(found[-1][0], CUT)]
    assert deviation(before_close, edge) <= TOLERANCE + 2 * 10 ** -DECIMALS
    assert 10 <= len(found) <= 40


def test_bench_fails_on_a_wrong_buffer_netlist(tmp_path):
    netlist = tmp_path / f"{BUFFER}.spice"
    netlist.write_text(required(BUFFER_NETLIST).read_text().replace(" X A VDD VSS", " X A VDD", 1))
    with pytest.raises(WaveformError, match="has ports"):
        waveform.simulate(netlist, tmp_path / "bench", TYP, PDK_ROOT)
    with pytest.raises(WaveformError, match="cannot read the extracted"):
        waveform.simulate(tmp_path / "missing.spice", tmp_path / "bench", TYP, PDK_ROOT)


# decks

def one_arc_deck():
    writer = DeckWriter(CELLS[CELL](), TYP, required(NETLIST))
    writer.transient(Transient(Event("A", True, (("B", 1),)), 0.05, 2))
    writer.transient(Transient(Event("B", False, (("A", 0),)), 0.01, 0), capacitance=True)
    writer.leakage((("A", 1), ("B", 0)))
    return writer, writer.write("labels")


def test_each_run_has_a_label_after_a_blank_line():
    _, deck = one_arc_deck()
    lines = deck.text.splitlines()
    labels = [index for index, line in enumerate(lines) if line.startswith("* run ")]
    assert [lines[index] for index in labels] == [
        "* run 0: A rise at B=1, 0.05 ns, 2 fF",
        "* run 1: B fall at A=0, 0.01 ns, 0 fF, pin charge",
        "* run 2: leakage in state A=1 B=0"]
    assert all(lines[index - 1] == "" for index in labels)
    assert lines[labels[1] - 2] == lines[labels[2] - 2] == "destroy all"


def test_measures_are_named_after_their_arc_and_run():
    _, deck = one_arc_deck()
    for measure in deck.measures:
        edge = "rise" if measure.rises else "fall"
        expected = {"delay": f"delay_{net(measure.pin)}_{net(measure.output)}_{edge}_{measure.run}",
                    "slew": f"slew_{net(measure.output)}_{edge}_{measure.run}",
                    "final": f"final_{net(measure.output)}_{measure.run}",
                    "supply": f"supply_{measure.run}",
                    "charge": f"charge_{net(measure.pin)}_{measure.run}",
                    "current": f"current_{net(measure.pin)}_{measure.run}"}[measure.kind]
        assert measure.name == expected
    assert "delay_a_g_rise_0" in deck.names() and "delay_b_n_p_n_rise_1" in deck.names()
    assert len(set(deck.names())) == len(deck.names())


def test_a_doubled_measure_name_fails():
    writer, _ = one_arc_deck()
    writer.measure("supply", "meas tran {name} integ i(vvdd) from=0 to=1n")
    with pytest.raises(DeckError, match="two measures named supply_2"):
        writer.measure("supply", "meas tran {name} integ i(vvdd) from=0 to=1n")


# parser

ARC_LOG = """Note: No compatibility mode selected!

Circuit: * arq_pg_dcvspg_1 tables at typ

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 67
delay_a_g_rise_1    =  7.169649e-11 targ=  1.333630e-10 trig=  6.166650e-11
delay_a_g_rise_12   =  6.186302e-11 targ=  1.621307e-10 trig=  1.002677e-10
final_g_12          =  1.200000e+00
supply_12           =  -3.14867e-15 from=  0.00000e+00 to=  5.03333e-10
current_vdd_13 = -4.24012e-11
ngspice-45 done
"""
ARC_NAMES = ["delay_a_g_rise_1", "delay_a_g_rise_12", "final_g_12", "supply_12", "current_vdd_13"]
FINAL = "final_g_12          =  1.200000e+00"


def test_parser_reads_measures_named_after_their_arc():
    assert parse(ARC_LOG, ARC_NAMES) == {"delay_a_g_rise_1": 7.169649e-11, "delay_a_g_rise_12": 6.186302e-11,
                                         "final_g_12": 1.2, "supply_12": -3.14867e-15,
                                         "current_vdd_13": -4.24012e-11}


@pytest.mark.parametrize("replacement, named", [
    ("", "1 measures missing: final_g_12"),
    ("final_g_12 = 1.2.0", "final_g_12 has no number"),
    ("final_g_12 = inf", "final_g_12 has no number"),
    ("final_g_12 = 1e999", "final_g_12 is not finite"),
    ("final_g_12 = nan", "final_g_12 has no number"),
    (f"{FINAL}\n{FINAL}", "final_g_12 is printed twice"),
    (f"{FINAL}\nfinal_g_1 = 1.2", "unparsed log line 13: final_g_1 = 1.2"),
    (f"{FINAL}\nfinal_g_120 = 1.2", "unparsed log line 13: final_g_120 = 1.2"),
    (f"{FINAL}\nFinal_g_12 = 1.2", "unparsed log line 13: Final_g_12 = 1.2"),
])
def test_parser_fails_on_a_missing_garbled_doubled_or_unknown_arc_measure(replacement, named):
    assert FINAL in ARC_LOG
    with pytest.raises(SimError, match="^arcs: ") as error:
        parse(ARC_LOG.replace(FINAL, replacement), ARC_NAMES, "arcs")
    assert named in str(error.value)


def test_parser_names_the_arc_measure_of_a_failed_run_by_its_whole_name():
    # the first measure missing is delay_a_g_rise_1, which only a match on part of the name would blame
    lines = ARC_LOG.splitlines()
    assert lines[9].startswith("delay_a_g_rise_1 ") and lines[10].startswith("delay_a_g_rise_12 ")
    lines[9:11] = ["Error: measure  delay_a_g_rise_12  trig(TARG) : out of interval"]
    with pytest.raises(SimError) as error:
        parse("\n".join(lines) + "\n", ARC_NAMES, "arcs", lambda name: name)
    assert str(error.value).endswith("out of interval at delay_a_g_rise_12")


# a real buffer against the list

# the real sg13g2_buf_1 gives 23 to 35 ps at these pins, so the nominal 2 fF puts each comparison near
# the diagonal between the 0.02 and 0.05 ns rows and the 1 and 2 fF columns
LOAD_FF = NOMINAL_LOAD_FF
PARTNER = {"A": "A_N", "B": "B_N"}
SIDE = {"A": {"B": 1, "B_N": 0}, "B": {"A": 1, "A_N": 0}}
OUTPUTS = ("G", "G_N", "P", "P_N")
SOURCE_START_NS = 0.1
SOURCE_SLEW_NS = 0.05
STOP_NS = 1.0
STEP_PS = 0.5
ALIGNED_S = 0.01e-12
ATTEMPTS = 8
AGREE = 0.02
MEASURES = ["first", "half", "last", "partner_half", "delay", "final"]


def chain(lines, ports, name, node, rising, delay_s):
    """A straight ramp into a like buffer into the buffer that drives the node."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    start = SOURCE_START_NS * 1e-9 + delay_s
    ramp = SOURCE_SLEW_NS * 1e-9 / 0.6
    lines.append(f"vsource_{name} source_{name} 0 pwl({number(0)} {number(low)} {number(start)} {number(low)} "
                 f"{number(start + ramp)} {number(high)})")
    for stage, (a, x) in (("shaper", (f"source_{name}", f"shaped_{name}")), ("driver", (f"shaped_{name}", node))):
        nodes = {"A": a, "X": x, "VDD": "vdd", "VSS": "vss"}
        lines.append(f"x{stage}_{name} {' '.join(nodes[port] for port in ports)} {BUFFER}")


def cross_deck(pin, rising, edge, partner_delay_s):
    """The arc from the pin to G with the pin driven by a real buffer, or by the edge's points
    where given, and its partner by a real buffer whose source starts later by the delay."""
    cell_ports = subckt_ports(required(NETLIST).read_text(), CELL)
    buffer_ports = subckt_ports(required(BUFFER_NETLIST).read_text(), BUFFER)
    partner = PARTNER[pin]
    lines = [f"* {CELL} {pin} {'rise' if rising else 'fall'} to G, {'a listed edge' if edge else 'a real buffer'}"]
    lines += TYP.models(PDK_ROOT)
    lines += [f".temp {number(TYP.temp)}", f'.include "{NETLIST}"', f'.include "{BUFFER_NETLIST}"']
    lines.append(f"xcell {' '.join(net(port) for port in cell_ports)} {CELL}")
    lines += [f"vvdd vdd 0 {number(VDD)}", "vvss vss 0 0"]
    lines += [f"v{net(side)} {net(side)} 0 {number(VDD * value)}" for side, value in SIDE[pin].items()]
    lines += [f"cload_{net(output)} {net(output)} 0 {number(LOAD_FF * 1e-15)}" for output in OUTPUTS]
    if edge is None:
        chain(lines, buffer_ports, "pin", net(pin), rising, 0.0)
    else:
        lines.append(f"v{net(pin)} {net(pin)} 0 pwl({pwl(edge)[2:-2]})")
    chain(lines, buffer_ports, "partner", net(partner), not rising, partner_delay_s)

    direction, other = ("rise", "fall") if rising else ("fall", "rise")
    first, last = (0.2, 0.8) if rising else (0.8, 0.2)
    half = number(VDD / 2)
    lines += [".option method=gear noinit", ".control", f"tran 0.1p {number(STOP_NS)}n 0 {number(STEP_PS)}p",
              f"meas tran first when v({net(pin)})={number(VDD * first)} {direction}=1",
              f"meas tran half when v({net(pin)})={half} {direction}=1",
              f"meas tran last when v({net(pin)})={number(VDD * last)} {direction}=1",
              f"meas tran partner_half when v({net(partner)})={half} {other}=1",
              f"meas tran delay trig v({net(pin)}) val={half} {direction}=1 targ v(g) val={half} {direction}=last",
              f"meas tran final find v(g) at={number(STOP_NS - 0.001)}n",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated(text, folder):
    log = run_batch(text, folder, folder.name, PDK_ROOT)
    values = parse(log, MEASURES, folder.name)
    return dict(values, slew=values["last"] - values["first"])


def listed_edge(pin, rising, slew, half, straight=False):
    """The list's edge, or a straight ramp, with the real edge's 20% to 80% time and 50% point."""
    first, last = (0.0, VDD) if rising else (VDD, 0.0)
    if straight:
        ramp = slew / 0.6
        points = [(half - ramp / 2, first), (half + ramp / 2, last)]
    else:
        listed = waveform.driver()
        start = half - listed.crossing(0.5) * listed.scale(slew)
        points = listed.edge(slew, start, first, last)
    return [(0, first)] + points + [(2 * STOP_NS * 1e-9, last)]


def compare(pin, rising, folder):
    # the partner's source moves until both rails cross 50% together, as in the characterisation
    delay_s = 0.0
    for attempt in range(ATTEMPTS):
        real = simulated(cross_deck(pin, rising, None, delay_s), folder / f"real_{attempt}")
        skew = real["partner_half"] - real["half"]
        if abs(skew) < ALIGNED_S:
            break
        delay_s -= skew
    else:
        pytest.fail(f"{pin} {'rise' if rising else 'fall'}: the rails are still {skew * 1e12:.3f} ps apart")
    listed = simulated(cross_deck(pin, rising, listed_edge(pin, rising, real["slew"], real["half"]), delay_s),
                       folder / "listed")
    ramp = simulated(cross_deck(pin, rising, listed_edge(pin, rising, real["slew"], real["half"], True), delay_s),
                     folder / "ramp")
    return {"real": real, "listed": listed, "ramp": ramp}


@pytest.fixture(scope="module")
def comparisons(tmp_path_factory):
    required(NETLIST)
    required(BUFFER_NETLIST)
    cases = [(pin, rising) for pin in ("A", "B") for rising in (True, False)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {case: pool.submit(compare, *case, tmp_path_factory.mktemp(f"{case[0]}_{case[1]}"))
                   for case in cases}
        return {case: future.result() for case, future in futures.items()}


def difference(found, kind="listed"):
    return (found[kind]["delay"] - found["real"]["delay"]) / found["real"]["delay"]


def figures(pin, rising, found):
    real, listed = found["real"], found["listed"]
    return (f"{pin} {'rise' if rising else 'fall'} to G at {real['slew'] * 1e12:.1f} ps and {LOAD_FF:g} fF: "
            f"list {listed['delay'] * 1e12:.2f} ps, real buffer {real['delay'] * 1e12:.2f} ps, "
            f"{difference(found):+.2%}")


@pytest.mark.parametrize("pin", [
    pytest.param("A", id="gate-A", marks=pytest.mark.xfail(strict=True, reason=(
        "A rise to G at 27.6 ps and 2 fF: the list gives 90.7 ps and a real sg13g2_buf_1 85.4 ps, +6.3%; the "
        "real edge at pin A has a shorter tail than into a like input, and G, passed high by the nMOS on A, "
        "follows that tail"))),
    pytest.param("B", id="pass-B"),
])
def test_rising_edge_agrees_with_a_real_buffer_within_two_percent(comparisons, pin):
    found = comparisons[(pin, True)]
    print(figures(pin, True, found))
    assert abs(difference(found)) <= AGREE, figures(pin, True, found)


@pytest.mark.parametrize("pin", [
    pytest.param("A", id="gate-A"),
    pytest.param("B", id="pass-B", marks=pytest.mark.xfail(strict=True, reason=(
        "B fall to G at 24.1 ps and 2 fF: the list gives 48.3 ps and a real sg13g2_buf_1 58.7 ps, -17.7%; the "
        "real B stalls near 12% of the swing while G's load discharges through the pass device into the "
        "buffer, which an ideal source takes at once"))),
])
def test_falling_edge_difference_within_two_percent(comparisons, pin):
    found = comparisons[(pin, False)]
    print(figures(pin, False, found))
    assert abs(difference(found)) <= AGREE, figures(pin, False, found)


def test_listed_edges_take_the_real_slew_and_midpoint(comparisons):
    for (pin, rising), found in comparisons.items():
        real = found["real"]
        for kind in ("listed", "ramp"):
            assert found[kind]["slew"] == pytest.approx(real["slew"], rel=2e-3), (pin, rising, kind)
            assert found[kind]["half"] == pytest.approx(real["half"], abs=0.05e-12), (pin, rising, kind)
            assert found[kind]["partner_half"] == pytest.approx(real["partner_half"], abs=1e-12), (pin, rising, kind)
        assert 15e-12 < real["slew"] < 50e-12, (pin, rising, real["slew"])


def test_every_run_settles(comparisons):
    for (pin, rising), found in comparisons.items():
        for kind, values in found.items():
            assert abs(values["final"] - (VDD if rising else 0.0)) < 0.02 * VDD, (pin, rising, kind)


def test_straight_ramp_misses_the_real_rising_edge_on_the_gate_pin(comparisons):
    found = comparisons[("A", True)]
    assert difference(found, "ramp") < -AGREE, figures("A", True, found)
