import copy
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from arquet import ROOT
from arquet.cells import CELLS
from arquet import characterisation as command
from arquet.sim.arcs import Event, Variable, arcs, charged_by_input, side_states, switching, variables, when_text
from arquet.sim.characterise import (check_settled, group_events, internal_energy, largest, leakage_nw, run_session,
                                     slowest)
from arquet.sim.deck import DeckError, DeckWriter, Transient, number, subckt_ports
from arquet.sim.grid import MAX_STEP_PS, Corner, CornerError, corners
from arquet.sim.library import area_from_lef, load_result
from arquet.views.liberty import liberty_text
from arquet.views.specify import specify
from arquet.sim.measure import SimError, parse
from arquet.sim.waveform import driver
from arquet.views.liberty import LibertyError
from common import drbuf_cell, run, tool

CASES = Path(__file__).parent / "cases" / "sim_units"
BUILD = ROOT / "build"
NETLIST = BUILD / "extracted" / "arq_pg_dcvspg_1.spice"
RESULTS = BUILD / "sim" / "arq_pg_dcvspg_1"
TYP = Corner("typ", "tt", 1.2, 25.0, "typ", "typ")
SLOW = Corner("slow", "ss", 1.08, 125.0, "wcs", "wcs")
SHORT_LOG = CASES / "short_log.txt"
SHORT_LOG_NAMES = ["m0", "m1", "m2", "m3", "m4", "m5"]


def built(path):
    if not path.exists():
        pytest.fail(f"{path} is missing; run arquet sim arq_pg_dcvspg_1 first")
    return path


def pg_cell():
    return CELLS["arq_pg_dcvspg_1"]()



def event(variable, rising, **side):
    return Event(variable, rising, tuple(side.items()))


def state(**values):
    return tuple(values.items())


def deck_names(text):
    return [name for name in re.findall(r"^(?:meas tran|let) (\w+) ", text, re.MULTILINE)
            if not name.startswith(("total_", "best_"))]



# measure parser

@pytest.mark.parametrize("session", ["typ/session", "slow/session"])
def test_parser_reads_a_real_log(session):
    folder = RESULTS / session
    names = deck_names(built(folder / "deck.sp").read_text())
    values = parse(built(folder / "deck.log").read_text(), names, session)
    assert len(names) > 100 and len(set(names)) == len(names)
    assert sorted(values) == sorted(names)
    assert all(math.isfinite(value) for value in values.values())


def test_parser_reads_the_short_log():
    assert parse(SHORT_LOG.read_text(), SHORT_LOG_NAMES) == {
        "m0": 7.169649e-11, "m1": 6.186302e-11, "m2": 1.2, "m3": 4.350659e-11, "m4": -3.14867e-15,
        "m5": -4.24012e-11}


M3 = "m3                  =  4.350659e-11 targ=  1.051731e-10 trig=  6.166650e-11"


@pytest.mark.parametrize("replacement, named", [
    ("", "m3"),
    ("m3 = 1.2.3e-11", "m3 = 1.2.3e-11"),
    ("m3 = nan", "m3 = nan"),
    ("m3 = 1e999", "m3 = 1e999"),
    ("m3 =", "m3 ="),
    (f"{M3}\n{M3}", "m3 is printed twice"),
    ("Error: measure  m3  trig(TARG) : out of interval", "Error: measure  m3  trig(TARG) : out of interval"),
    ("meas tran m3 trig v(a) val=0.6 rise=1 targ v(p_n) val=0.6 fall=last failed!",
     "meas tran m3 trig v(a) val=0.6 rise=1 targ v(p_n) val=0.6 fall=last failed!"),
    (f"{M3}\nWarning: singular matrix:  check node g", "Warning: singular matrix:  check node g"),
    (f"{M3}\nTotal analysis time (seconds) = 0.05", "Total analysis time (seconds) = 0.05"),
    (f"{M3}\nm9 = 1.0e-11", "m9 = 1.0e-11"),
])
def test_parser_fails_on_a_missing_garbled_or_unknown_line(replacement, named):
    log = SHORT_LOG.read_text()
    assert M3 in log
    with pytest.raises(SimError) as error:
        parse(log.replace(M3, replacement), SHORT_LOG_NAMES, "short log")
    assert named in str(error.value)
    assert str(error.value).startswith("short log: ")


STOPPED_RUN = ("1 : condition met: stop  when v(window) > 0.5 when v(s) > 1.0746 when v(s_n) < 0.0054\n"
               "doAnalyses: {message}\n\ntran simulation interrupted")


@pytest.mark.parametrize("message", ["pause requested", "Too many iterations without convergence"])
def test_parser_passes_the_lines_of_a_run_ended_by_its_breakpoint(message):
    log = SHORT_LOG.read_text().replace(M3, f"{STOPPED_RUN.format(message=message)}\n{M3}")
    assert parse(log, SHORT_LOG_NAMES, "short log")["m3"] == 4.350659e-11


@pytest.mark.parametrize("lines", [
    "tran simulation interrupted",
    "doAnalyses: pause requested\ntran simulation interrupted",
    "doAnalyses: Too many iterations without convergence",
    STOPPED_RUN.format(message="pause requested").rsplit("\n", 1)[0],
    STOPPED_RUN.split("\n")[0],
    STOPPED_RUN.format(message="Timestep too small"),
])
def test_parser_fails_on_the_lines_of_a_stop_out_of_turn(lines):
    log = SHORT_LOG.read_text().replace(M3, f"{lines}\n{M3}")
    with pytest.raises(SimError):
        parse(log, SHORT_LOG_NAMES, "short log")


def test_parser_fails_on_a_log_that_ends_inside_a_stop():
    log = SHORT_LOG.read_text().rstrip("\n") + "\n" + STOPPED_RUN.split("\n")[0] + "\n"
    with pytest.raises(SimError, match="ends inside the lines of a run ended by its breakpoint"):
        parse(log, SHORT_LOG_NAMES, "short log")


@pytest.mark.parametrize("problem, named", [
    ("Error: measure  delay_a_g_rise_0  trig(TARG) : out of interval",
     "delay from A to G, A rise at B=1, 0.05 ns, 2 fF"),
    ("doAnalyses: TRAN:  Timestep too small", "delay from A to G, A rise at B=1, 0.05 ns, 2 fF"),
])
def test_parser_names_the_arc_of_a_failed_run(problem, named):
    writer = DeckWriter(pg_cell(), TYP, built(NETLIST))
    writer.transient(Transient(event("A", True, B=1), 0.05, 2))
    deck = writer.write("one arc")
    assert deck.measures[0].kind == "delay" and deck.measures[0].output == "G"
    with pytest.raises(SimError) as error:
        parse(f"Circuit: * one arc\n{problem}\n", deck.names(), "one arc", deck.describe)
    assert problem in str(error.value) and named in str(error.value)


# slowest side state at a point

@pytest.mark.parametrize("delays, expected", [
    ([65e-12, 66e-12], 1), ([66e-12, 65e-12], 0), ([40e-12, 90e-12, 50e-12], 1), ([50e-12, 40e-12, 90e-12], 2),
])
def test_slowest_state_is_the_greatest_delay_in_either_order(delays, expected):
    assert slowest(delays) == expected


def test_equal_delays_keep_the_first_state():
    assert slowest([7e-11, 7e-11]) == 0


def test_slowest_of_no_state_fails():
    with pytest.raises(SimError, match="no side state"):
        slowest([])


@pytest.mark.parametrize("states, expected", [
    ([(0, 1), (1, 0)], "(!B&C)|(B&!C)"),
    ([(0, 0), (1, 1)], "(!B&!C)|(B&C)"),
    ([(1, 1)], "B&C"),
    ([(1, 0), (1, 1)], "B"),
    ([(0, 0), (0, 1), (1, 0), (1, 1)], ""),
])
def test_when_text_is_a_minimal_sum_of_products(states, expected):
    pg = pg_cell()
    sides = [(("B", b), ("C", c)) for b, c in states]
    assert when_text(pg, variables(pg)[0], sides) == expected


def test_when_text_of_three_states_is_an_or():
    pg = pg_cell()
    sides = [(("B", b), ("C", c)) for b, c in [(0, 1), (1, 0), (1, 1)]]
    assert sorted(when_text(pg, variables(pg)[0], sides).split("|")) == ["B", "C"]


@pytest.mark.parametrize("cell, switched, expected", [
    (pg_cell(), event("A", True, B=1), [("A", "G", 1), ("A_N", "G", 1), ("A", "G_N", 0), ("A_N", "G_N", 0),
                                        ("A", "P", 0), ("A_N", "P", 0), ("A", "P_N", 1), ("A_N", "P_N", 1)]),
    (pg_cell(), event("B", True, A=1), [("B", "G", 1), ("B_N", "G_N", 0), ("B", "P", 0), ("B_N", "P", 0),
                                        ("B", "P_N", 1), ("B_N", "P_N", 1)]),
    (pg_cell(), event("A", True, B=0), [("A", "P", 1), ("A_N", "P", 1), ("A", "P_N", 0), ("A_N", "P_N", 0)]),
    (drbuf_cell(), event("A", False), [("A_N", "Q", 0), ("A", "Q_N", 1)]),
])
def test_switching_lists_every_timed_pin_and_output(cell, switched, expected):
    assert switching(cell, switched) == expected


@pytest.mark.parametrize("output, settled, expected", [
    ("G", state(A=1, B=1), True),
    ("G_N", state(A=0, B=1), False),
    ("G_N", state(A=0, B=0), False),
    ("G_N", state(A=1, B=0), True),
    ("P", state(A=0, B=1), True),
])
def test_charged_by_input(output, settled, expected):
    assert charged_by_input(pg_cell(), output, settled) == expected


# energy and leakage

LEAKAGE_NW = {state(A=0, B=0): 11.0, state(A=0, B=1): 22.0, state(A=1, B=0): 33.0, state(A=1, B=1): 44.0}


def test_internal_energy_when_an_input_charges_the_rising_output():
    # P rises through the pass device from B_N, so no CV2 comes off
    run = Transient(event("A", True, B=0), 0.05, 2)
    stop = (0.02 + driver().duration(0.05) + 0.4 + 0.06 * 2) * 1e-9
    expected = (1.2 * 12e-15 - 33.0e-9 * stop) / 4 * 1e12
    assert internal_energy(pg_cell(), TYP, run, -12e-15, LEAKAGE_NW) == pytest.approx(expected, rel=1e-9)


def test_internal_energy_when_vdd_charges_the_rising_output():
    # G_N rises from VDD through N3 and P through the pass device from B
    run = Transient(event("A", False, B=1), 0.05, 2)
    stop = (0.02 + driver().duration(0.05) + 0.4 + 0.06 * 2) * 1e-9
    expected = (1.2 * 20e-15 - 22.0e-9 * stop - 2e-15 * 1.2 ** 2) / 8 * 1e12
    assert internal_energy(pg_cell(), TYP, run, -20e-15, LEAKAGE_NW) == pytest.approx(expected, rel=1e-9)


def test_leakage_is_the_power_from_vdd_and_the_inputs():
    writer = DeckWriter(pg_cell(), TYP, built(NETLIST))
    writer.leakage(state(A=1, B=0))
    writer.leakage(state(A=0, B=1))
    deck = writer.write("leakage")
    assert [m.pin for m in deck.measures] == ["VDD", "A", "A_N", "B", "B_N"] * 2
    currents = [-40e-12, 2e-12, 7e-12, 3e-12, -5e-12, -30e-12, 4e-12, -1e-12, 6e-12, 9e-12]
    found = leakage_nw(pg_cell(), TYP, deck, dict(zip(deck.names(), currents)))
    assert found == pytest.approx({
        state(A=1, B=0): -(1.2 * -40e-12 + 1.2 * 2e-12 + 1.2 * -5e-12) * 1e9,
        state(A=0, B=1): -(1.2 * -30e-12 + 1.2 * -1e-12 + 1.2 * 6e-12) * 1e9}, rel=1e-9)


@pytest.mark.parametrize("output, level, settled", [
    ("G", 1.2 - 0.023, True), ("G", 1.2 - 0.025, False),
    ("G_N", 0.023, True), ("G_N", 0.025, False),
    ("P", -0.025, False), ("P_N", 1.2 + 0.025, False),
])
def test_settled_check_allows_two_percent_of_the_supply(output, level, settled):
    writer = DeckWriter(pg_cell(), TYP, built(NETLIST))
    writer.transient(Transient(event("A", True, B=1), 0.05, 2))
    deck = writer.write("settle")
    finals = {"G": 1.2, "G_N": 0.0, "P": 0.0, "P_N": 1.2, output: level}
    values = {m.name: finals[m.output] for m in deck.measures if m.kind == "final"}
    if settled:
        check_settled(pg_cell(), TYP, deck, values, "settle")
    else:
        with pytest.raises(SimError, match=f"{output} ends at"):
            check_settled(pg_cell(), TYP, deck, values, "settle")


def test_session_fails_without_ngspice(tmp_path, monkeypatch):
    writer = DeckWriter(pg_cell(), TYP, built(NETLIST))
    writer.leakage(state(A=0, B=0))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="ngspice is not on PATH"):
        run_session(writer.write("no ngspice"), tmp_path / "session", "no ngspice")


# decks

def pwl_points(lines, source):
    found = [line for line in lines if line.startswith(f"alter @{source}[pwl] = [ ")]
    assert len(found) == 1, (source, found)
    values = [float(word) for word in found[0].split("[ ", 1)[1].removesuffix(" ]").split()]
    return list(zip(values[::2], values[1::2]))


def level_time(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    pytest.fail(f"the edge never reaches {level} V")


def test_deck_edge_and_step():
    run = Transient(event("A", True, B=1), 0.05, 2)
    listed = driver().points
    assert listed[0] == (0, 0) and listed[-1][1] == 1
    assert run.edge_ns == pytest.approx(listed[-1][0] * 0.05, rel=1e-3)
    writer = DeckWriter(pg_cell(), TYP, built(NETLIST))
    writer.transient(run)
    lines = writer.write("edge").text.splitlines()

    # both rails follow the list from 20 ps, A_N mirrored, with 50 ps from 20% to 80%
    rising, falling = pwl_points(lines, "va"), pwl_points(lines, "va_n")
    assert len(rising) == len(falling) == len(listed) + 2
    assert rising[0] == (0, 0) and rising[-1] == (1, 1.2) and falling[0] == (0, 1.2) and falling[-1] == (1, 0)
    for (t, share), up, down in zip(listed, rising[1:-1], falling[1:-1]):
        assert up[0] == down[0] == pytest.approx(2e-11 + t * 5e-11, rel=1e-4, abs=1e-16)
        assert up[1] == pytest.approx(1.2 * share, abs=1e-5)
        assert down[1] == pytest.approx(1.2 * (1 - share), abs=1e-5)
    assert level_time(rising, 0.96) - level_time(rising, 0.24) == pytest.approx(5e-11, rel=1e-3)
    assert level_time(falling, 0.24) - level_time(falling, 0.96) == pytest.approx(5e-11, rel=1e-3)
    assert level_time(rising, 0.6) == pytest.approx(level_time(falling, 0.6), rel=1e-4)

    assert "alter @vb[pwl] = [ 0 1.2 1 1.2 ]" in lines
    assert f"tran 1p {number(run.stop_ns * 1e-9)} 0 5p" in lines
    assert run.stop_ns == pytest.approx(0.02 + listed[-1][0] * 0.05 + 0.4 + 0.06 * 2, rel=1e-3)
    assert MAX_STEP_PS == 5


@pytest.mark.parametrize("name", ["arq_pg_dcvspg_1", "arq_merge_dcvspg_1", "arq_sum_dcvs_1"])
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_each_cell_and_corner_runs_in_one_session(name, corner):
    folder = BUILD / "sim" / name / corner
    result = json.loads(built(folder / "result.json").read_text())
    deck = built(folder / "session" / "deck.sp").read_text()
    assert deck.count(".control") == 1 and deck.count(".endc") == 1
    log = built(folder / "session" / "deck.log").read_text()
    assert log.count("Circuit: ") == 1
    assert result["counts"]["transients"] == len(set(re.findall(r"^supply_(\d+)\s*=", log, re.MULTILINE)))
    assert result["cpu_s"] > 0


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_every_allowed_state_of_the_merge_runs_the_full_grid(corner):
    cell = CELLS["arq_merge_dcvspg_1"]()
    events = {event for group in arcs(cell) for rises in (True, False) for event in group_events(cell, group, rises)}
    deck = built(BUILD / "sim" / cell.name / corner / "session" / "deck.sp").read_text()
    labels = re.findall(r"^\* run \d+: (.*), [\d.]+ ns, [\d.]+ fF$", deck, re.MULTILINE)
    assert {label: labels.count(label) for label in set(labels)} == {event.label(): 49 for event in events}


def test_cmos_sum_s_fall_takes_each_side_state_where_it_is_slowest():
    result = json.loads(built(BUILD / "sim" / "arq_sum_cmos_1" / "typ" / "result.json").read_text())
    for group in result["groups"]:
        if group["output"] == "S" and group["pin"] in ("A", "B", "C"):
            states = group["fall"]["states"]
            assert len({label for row in states for label in row}) == 2, group["pin"]
            assert "CO_N=1" in states[0][0] and "CO_N=0" in states[-1][-1]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_dcvs_runs_end_at_their_breakpoint_once_settled(corner):
    folder = BUILD / "sim" / "arq_sum_dcvs_1" / corner / "session"
    deck = built(folder / "deck.sp").read_text()
    log = built(folder / "deck.log").read_text()
    assert "vwindow window 0 pwl(0 0 1 0)" in deck
    stops = re.findall(r"^stop when v\(window\) > 0\.5 when v\(s\) [<>] \S+ when v\(s_n\) [<>] \S+$", deck,
                       re.MULTILINE)
    ends = {int(run): float(value) for run, value in re.findall(r"^end_(\d+) = (\S+)$", log, re.MULTILINE)}
    assert len(stops) == len(re.findall(r"^tran ", deck, re.MULTILINE)) and ends
    # each pattern stays inside one run, so that an operating point without a tran line ends it
    within = r"^\* run (\d+): .*\n(?:(?!\* run ).*\n)*?"
    full = {int(run): float(value) for run, value in re.findall(within + r"tran 1p (\S+) ", deck, re.MULTILINE)}
    opens = {int(run): float(value)
             for run, value in re.findall(within + r"alter @vwindow\[pwl\] = \[ 0 0 (\S+) 0 ", deck, re.MULTILINE)}
    for run, end in ends.items():
        assert opens[run] <= end <= full[run] * (1 + 1e-9), run
    assert sum(end < full[run] * 0.99 for run, end in ends.items()) > len(ends) / 2
    assert log.count("condition met") >= sum(end < full[run] * 0.99 for run, end in ends.items())


def test_pin_charge_runs_leave_the_outputs_unloaded():
    deck = built(RESULTS / "typ" / "session" / "deck.sp").read_text()
    runs = deck.split("destroy all")
    charged = [run for run in runs if re.search(r"integ i\(v(?!vdd)", run)]
    assert {pin for run in charged for pin in re.findall(r"integ i\(v(\w+)\)", run)} >= {"a", "a_n", "b", "b_n"}
    for run in charged:
        loads = re.findall(r"^alter cload_\w+ = (\S+)$", run, re.MULTILINE)
        assert loads and all(load == "0" for load in loads), run


def test_deck_finds_a_measure_by_run_and_fails_on_one_it_lacks():
    writer = DeckWriter(pg_cell(), TYP, built(NETLIST))
    writer.transient(Transient(event("A", True, B=1), 0.05, 2))
    deck = writer.write("one arc")
    assert deck.find(0, "delay", "A", "G") == "delay_a_g_rise_0"
    assert deck.find(0, "supply") != deck.find(0, "slew", output="G")
    for arguments in ((0, "delay", "B_N", "G"), (1, "delay"), (0, "charge")):
        with pytest.raises(DeckError):
            deck.find(*arguments)


def test_deck_measure_names_are_unique():
    writer = DeckWriter(pg_cell(), TYP, built(NETLIST))
    writer.transient(Transient(event("A", True, B=1), 0.05, 2))
    writer.transient(Transient(event("B", False, A=0), 0.01, 0), capacitance=True)
    writer.leakage(state(A=1, B=1))
    writer.transient(Transient(event("A", False, B=0), 1.0, 50))
    deck = writer.write("names")
    assert deck_names(deck.text) == deck.names()
    assert len(set(deck.names())) == len(deck.names()) > 20


def spoiled_netlist(tmp_path, kind):
    path = tmp_path / "arq_pg_dcvspg_1.spice"
    text = built(NETLIST).read_text()
    if kind == "other cell":
        path.write_text(text.replace(".subckt arq_pg_dcvspg_1 ", ".subckt arq_pg_dcvspg_2 "))
    elif kind == "missing port":
        path.write_text(text.replace(" P_N VDD VSS\n", " VDD VSS\n", 1))
    return path


@pytest.mark.parametrize("kind, message", [
    ("other cell", "no .subckt arq_pg_dcvspg_1"),
    ("missing port", "no port P_N"),
    ("missing file", "cannot read the extracted netlist"),
])
def test_deck_fails_on_a_wrong_netlist(tmp_path, kind, message):
    with pytest.raises(DeckError, match=re.escape(message)):
        DeckWriter(pg_cell(), TYP, spoiled_netlist(tmp_path, kind))


def test_subckt_ports_follow_a_continued_line():
    text = ".subckt arq_pg_dcvspg_1 A A_N B B_N G G_N\n+ P P_N VDD VSS\nX0 VDD A_N G_N VSS sg13_lv_nmos\n.ends\n"
    assert subckt_ports(text, "arq_pg_dcvspg_1") == ["A", "A_N", "B", "B_N", "G", "G_N", "P", "P_N", "VDD", "VSS"]


# corners

def test_corners_of_the_limits():
    found = corners()
    assert found == {"typ": TYP, "slow": SLOW}
    assert found["typ"].library_name == "typ_1p20V_25C"
    assert found["slow"].library_name == "slow_1p08V_125C"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read corners"),
    ('[[corner]\nname = "typ"\n', "cannot read corners"),
    ('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\n', "corner typ is incomplete"),
    ('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = "high"\ntemp = 25\n', "corner typ is incomplete"),
    ('kind = "cells"\n', "names no corner"),
])
def test_corners_fail_on_a_missing_or_garbled_file(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CornerError, match=message):
        corners(path)


# results

@pytest.fixture
def copied(tmp_path):
    folder = tmp_path / "typ"
    folder.mkdir()
    shutil.copy(built(RESULTS / "typ" / "result.json"), folder)
    shutil.copy(built(NETLIST), tmp_path / "arq_pg_dcvspg_1.spice")
    return folder, tmp_path / "arq_pg_dcvspg_1.spice"


def test_load_result_reads_the_real_result(copied):
    result = load_result(pg_cell(), TYP, *copied)
    assert (result["cell"], result["corner"], len(result["groups"])) == ("arq_pg_dcvspg_1", "typ", 22)


def edit_json(path, **changes):
    path.write_text(json.dumps(dict(json.loads(path.read_text()), **changes)))


@pytest.mark.parametrize("kind", [
    "missing", "garbled", "other cell", "other corner", "other netlist",
    "missing netlist",
])
def test_load_result_fails_on_a_stale_or_garbled_result(copied, kind):
    folder, netlist = copied
    result, corner = folder / "result.json", TYP
    if kind == "missing":
        result.unlink()
    elif kind == "garbled":
        result.write_text(result.read_text()[:-200])
    elif kind == "other cell":
        edit_json(result, cell="arq_tap_1")
    elif kind == "other corner":
        corner = SLOW
    elif kind == "other netlist":
        netlist.write_bytes(netlist.read_bytes().replace(b"w=0.3u", b"w=0.4u", 1))
    elif kind == "missing netlist":
        netlist.unlink()
    with pytest.raises(SimError):
        load_result(pg_cell(), corner, folder, netlist)


@pytest.fixture(scope="module")
def results():
    return {name: load_result(pg_cell(), corner, built(RESULTS / name), built(NETLIST))
            for name, corner in (("typ", TYP), ("slow", SLOW))}


# Liberty

def typical_library(results):
    cells = [CELLS[name]() for name in CELLS]
    areas = {cell.name: area_from_lef(built(BUILD / "lef" / f"{cell.name}.lef")) for cell in cells}
    return liberty_text(cells, TYP, {"arq_pg_dcvspg_1": results["typ"]}, areas)


def pin_block(text, pin):
    start = text.index(f"\n    pin ({pin}) {{\n")
    return text[start:text.index("\n    }\n", start)]


def timing_groups(text, pin):
    found = []
    for body in re.findall(r"\n      timing \(\) \{\n(.*?)\n      \}", pin_block(text, pin), re.DOTALL):
        related = re.search(r'related_pin : "(\w+)";', body).group(1)
        when = re.search(r'\n        when : "([^"]*)";', body)
        found.append((related, when.group(1) if when else None))
    return found


def test_liberty_read_by_sta_without_warning(tmp_path, results):
    path = tmp_path / "arquet_typ_1p20V_25C.lib"
    path.write_text(typical_library(results))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "foreach cell [get_lib_cells */*] { report_lib_cell [get_full_name $cell] }\n")
    code, output = run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert code == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Cell arq_pg_dcvspg_1" in output


def test_liberty_read_by_yosys_without_warning(tmp_path, results):
    path = tmp_path / "arquet_typ_1p20V_25C.lib"
    path.write_text(typical_library(results))
    code, output = run([tool("yosys"), "-p", f"read_liberty -lib {path}"], tmp_path)
    assert code == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    cells = len(re.findall(r"^  cell \(", path.read_text(), re.M))
    assert cells >= 2
    assert f"Imported {cells} cell types from liberty file." in output


def test_liberty_tables_groups_and_capacitance(results):
    text = typical_library(results)
    index = ('    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1");\n'
             '    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");\n')
    assert f"  lu_table_template (delay_template_7x7) {{\n    variable_1 : input_net_transition;\n" \
           f"    variable_2 : total_output_net_capacitance;\n{index}" in text
    assert f"  power_lut_template (energy_template_7x7) {{\n    variable_1 : input_transition_time;\n" \
           f"    variable_2 : total_output_net_capacitance;\n{index}" in text
    assert [group for group in timing_groups(text, "G") if group[0] == "A"] == [("A", None)]
    assert sorted(group[1] for group in timing_groups(text, "P") if group[0] == "A") == ["!B", "B"]
    assert "B_N" not in [group[0] for group in timing_groups(text, "G")]
    block = pin_block(text, "B")
    assert "\n      rise_capacitance : " in block and "\n      fall_capacitance : " in block


def test_liberty_fails_on_a_nan_in_a_table(results):
    spoiled = copy.deepcopy(results["typ"])
    spoiled["groups"][3]["fall"]["slew"][4][5] = float("nan")
    cells = [pg_cell()]
    with pytest.raises(LibertyError, match="arq_pg_dcvspg_1"):
        liberty_text(cells, TYP, {"arq_pg_dcvspg_1": spoiled}, {"arq_pg_dcvspg_1": 29.0304})


# Verilog specify

def group_of(result, pin, output, when):
    return next(g for g in result["groups"] if (g["pin"], g["output"], g["when"]) == (pin, output, when))


def test_specify_takes_typ_and_max_at_the_nominal_point(results):
    typical, slow = copy.deepcopy(results["typ"]), copy.deepcopy(results["slow"])
    group_of(typical, "A", "G", "")["rise"]["delay"][2][2] = 0.1111
    group_of(typical, "A", "G", "")["fall"]["delay"][2][2] = 0.0444
    group_of(slow, "A", "G", "")["rise"]["delay"][2][2] = 0.2222
    group_of(slow, "A", "G", "")["fall"]["delay"][2][2] = 0.0888
    lines = specify(pg_cell(), typical, slow)
    assert lines[0] == "(A => G) = (0.111:0.111:0.222, 0.044:0.044:0.089);"
    assert len(lines) == 22
    assert [line for line in lines if "(A => P)" in line][1].startswith("if (~B) (A => P) = (")


def test_specify_fails_on_a_group_the_slow_result_lacks(results):
    slow = copy.deepcopy(results["slow"])
    slow["groups"].remove(group_of(slow, "A", "P", "B"))
    with pytest.raises(SimError, match="A to P is missing at slow"):
        specify(pg_cell(), results["typ"], slow)


# area

@pytest.mark.parametrize("text, area", [
    ("MACRO arq_pg_dcvspg_1\n  CLASS CORE ;\n  SIZE 5.76 BY 5.04 ;\nEND arq_pg_dcvspg_1\n", 29.0304),
    ("MACRO arq_pg_dcvspg_1\n  CLASS CORE ;\nEND arq_pg_dcvspg_1\n", None),
    (None, None),
])
def test_area_from_lef(tmp_path, text, area):
    path = tmp_path / "arq_pg_dcvspg_1.lef"
    if text is not None:
        path.write_text(text)
    if area is None:
        with pytest.raises(SimError):
            area_from_lef(path)
    else:
        assert area_from_lef(path) == area


# command line

def sim(*arguments):
    result = subprocess.run([sys.executable, "-m", "arquet.cli", "sim", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stderr


@pytest.mark.parametrize("arguments, code, message", [
    (["nocell"], 1, "no cell nocell"),
    (["arq_pg_dcvspg_1", "--corner", "nokit"], 1, "no corner nokit"),
    ([], 2, "sim needs a cell name or --all"),
])
def test_sim_rejects_a_wrong_call(arguments, code, message):
    found, output = sim(*arguments)
    assert found == code and output.startswith(f"arquet: {message}"), output


def test_sim_without_an_extracted_netlist_fails(tmp_path):
    code, output = sim("arq_pg_dcvspg_1", "--out", str(tmp_path))
    assert code == 1
    assert f"{tmp_path / 'extracted' / 'arq_pg_dcvspg_1.spice'} is missing" in output
    assert list(tmp_path.rglob("*")) == []


def test_sim_runs_a_corner_named_twice_once(tmp_path, monkeypatch):
    (tmp_path / "extracted").mkdir()
    shutil.copy(built(NETLIST), tmp_path / "extracted")
    queued = []

    def record(jobs, workers, pdk_root=None):
        queued.extend(jobs)
        raise SimError("stopped before ngspice")

    monkeypatch.setattr(command, "run_jobs", record)
    with pytest.raises(SimError):
        command.sim(["arq_pg_dcvspg_1"], ["typ", "typ"], out=tmp_path)
    folders = [job.folder for job in queued]
    assert len(folders) == len(set(folders))


# operating point found by a later method

FALLBACK = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
            "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
            "Note: Starting source stepping", "Note: Source stepping completed"]


def test_failed_gmin_stepping_that_source_stepping_completes_is_read():
    log = SHORT_LOG.read_text() + "\n".join(FALLBACK) + "\n"
    assert parse(log, SHORT_LOG_NAMES)["m3"] == pytest.approx(4.350659e-11)


def test_failed_gmin_stepping_that_true_gmin_stepping_completes_is_read():
    log = SHORT_LOG.read_text() + "\n".join(FALLBACK[:3] + ["Note: True gmin stepping completed"]) + "\n"
    assert parse(log, SHORT_LOG_NAMES)["m0"] == pytest.approx(7.169649e-11)


@pytest.mark.parametrize("tail", [FALLBACK[:5], FALLBACK[:5] + ["Warning: source stepping failed"], FALLBACK[:2]])
def test_failed_gmin_stepping_with_no_later_method_completed_fails(tail):
    log = SHORT_LOG.read_text() + "\n".join(tail) + "\n"
    with pytest.raises(SimError, match="stepping failed"):
        parse(log, SHORT_LOG_NAMES, "short log")
