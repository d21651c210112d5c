import copy
import json

import pytest

from arquet import ROOT
from arquet.cells import CELLS
from arquet.cells.kit import condition, holds, interpolated, one_table
from arquet.circuit import Cell, Port
from arquet.sim.grid import corners
from arquet.liberty import liberty_number, read_liberty
from arquet.sim.measure import parse, run_batch
from arquet.studies import comparison
from arquet.studies.comparison import (CompareError, Family, PERIOD_NS, analyse, answer, crossings, integral, page,
                                       read_waves, slew, states, transitions, worst)

CASES = ROOT / "tests" / "cases" / "compare"
RUN = ROOT / "build" / "compare"
LIBERTY = {"typ": ROOT / "lib" / "arquet_typ_1p20V_25C.lib", "slow": ROOT / "lib" / "arquet_slow_1p08V_125C.lib"}
SUPPLIES = [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")]


# the walk

@pytest.mark.parametrize("count", [1, 2, 3])
def test_walk_takes_every_single_input_transition_once(count):
    walk, visited = transitions(count), states(count)
    assert len(walk) == count << count
    assert visited[0] == visited[-1] == 0
    steps = [(state, variable) for state, variable in zip(visited, walk)]
    assert sorted(steps) == sorted((state, variable) for state in range(1 << count) for variable in range(count))
    assert all(after == before ^ 1 << variable for before, variable, after in zip(visited, walk, visited[1:]))


# picks

def test_worst_takes_the_greater_in_either_order():
    low, high = {"value": 1.0, "pin": "A"}, {"value": 2.0, "pin": "B"}
    assert worst([low, high]) is high and worst([high, low]) is high


def test_worst_keeps_the_first_of_equal_values():
    first, second = {"value": 3.0, "pin": "A"}, {"value": 3.0, "pin": "B"}
    assert worst([first, second]) is first


def test_worst_of_nothing_fails():
    with pytest.raises(CompareError, match="nothing to pick"):
        worst([])


def rows_with(delays):
    rows = {}
    for name, delay in zip(comparison.FAMILIES, delays):
        rows[name] = {"delay": {"value": delay}, "power_uw": 10.0, "pdp_ratio": delay / delays[0], "area_um2": 20.0}
    return rows


@pytest.mark.parametrize("delays, winner", [((300, 200, 100, 50), "static DCVSPG"),
                                            ((300, 100, 200, 50), "static DCVS")])
def test_answer_names_the_sum_with_the_least_delay_in_either_order(delays, winner):
    text = answer("typ", rows_with(delays))
    assert f"the {winner} sum wins on delay" in text
    assert "0.50 times that of" in text


def test_answer_leaves_the_kit_cell_out_of_the_ranking():
    text = answer("typ", rows_with((300, 200, 150, 10)))
    assert "the static DCVSPG sum wins on delay" in text and "sg13g2_xor2_1 of the kit" in text


# reading

def test_waves_are_read_by_column():
    data = read_waves(CASES / "good.txt", ["v(m_a)", "i(vm_a)"])
    assert data["time"] == [0.0, 1e-10] and data["i(vm_a)"] == [2e-6, 3e-6]


@pytest.mark.parametrize("case, message", [
    ("header_wrong.txt", "not the columns asked for"),
    ("short_line.txt", "line 3 has 2 values, not 3"),
    ("not_number.txt", "line 3 holds a value that is not a number"),
    ("not_finite.txt", "line 3 holds a value that is not finite"),
    ("time_still.txt", "the time at line 3 does not increase"),
    ("one_point.txt", "fewer than two time points"),
    ("empty.txt", "is empty"),
    ("missing.txt", "cannot read"),
])
def test_garbled_or_missing_waves_fail(case, message):
    with pytest.raises(CompareError, match=message):
        read_waves(CASES / case, ["v(m_a)", "i(vm_a)"])


def test_crossings_integral_and_slew_of_a_ramp():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0]
    assert crossings(times, values, 0.5) == [1.5]
    assert integral(times, values, 0.0, 3.0) == pytest.approx(1.5)
    assert integral(times, values, 1.5, 2.5) == pytest.approx(0.875)
    assert slew(times, values, 1.0, 0.0, 3.0) == pytest.approx(0.6)
    with pytest.raises(CompareError, match="not over"):
        integral(times, values, 0.0, 4.0)


# figures from made-up waves

def probe_family():
    cell = Cell("probe_xor2", [Port("A", "input"), Port("B", "input"), Port("X", "output")] + SUPPLIES, [],
                {"X": "A ^ B"})
    return Family(cell, CASES / "none.spice")


def made_up_waves(delays_ps, vdd=1.2, settle=None, stuck=None):
    """Waves of a middle XOR2 whose output follows each step after the delay given, with ramps of
    20 ps and a current into A that carries 3 fF of charge at each of its edges."""
    family = probe_family()
    walk, visited = transitions(2), states(2)
    period, ramp = PERIOD_NS * 1e-9, 20e-12
    times = [index * 1e-12 for index in range(int(period * (len(walk) + 2) / 1e-12) + 1)]

    def level(bits_of, t):
        steps = [(period * (step + 1), bits_of(state)) for step, state in enumerate(visited[1:])]
        value = bits_of(visited[0])
        for start, new in steps:
            if t >= start + ramp:
                value = new
            elif t > start:
                return value + (new - value) * (t - start) / ramp
        return value

    def delayed(t):
        value = 0
        for step, state in enumerate(visited[1:]):
            start = period * (step + 1) + ramp / 2 + delays_ps[step] * 1e-12
            new = (state & 1) ^ (state >> 1 & 1)
            if stuck is not None and step == stuck:
                new = value
            if t >= start + ramp / 2:
                value = new
            elif t > start - ramp / 2:
                return value + (new - value) * (t - start + ramp / 2) / ramp
        return value

    data = {"time": times}
    data["v(m_a)"] = [vdd * level(lambda s: s & 1, t) for t in times]
    data["v(m_b)"] = [vdd * level(lambda s: s >> 1 & 1, t) for t in times]
    data["v(m_x)"] = [vdd * delayed(t) for t in times]
    if settle is not None:
        data["v(m_x)"] = [value if t < settle else 0.5 * vdd for t, value in zip(times, data["v(m_x)"])]
    charge = 3e-15 * vdd
    data["i(vm_a)"] = [0.0] * len(times)
    for step, variable in enumerate(walk):
        if variable == 0:
            start = int(period * (step + 1) / 1e-12)
            for index in range(start, start + 20):
                data["i(vm_a)"][index] = charge / 20e-12
    for name in ("i(vm_b)", "i(vm_x)", "i(vvdd_mid)"):
        data[name] = [0.0] * len(times)
    return family, data, walk


@pytest.fixture(scope="module")
def typ():
    return corners()["typ"]


@pytest.mark.parametrize("slowest", [2, 5])
def test_made_up_delays_give_the_worst_step_in_either_place(typ, slowest):
    delays = [100.0] * 8
    delays[slowest] = 300.0
    family, data, walk = made_up_waves(delays)
    result = analyse(family, typ, data, walk)
    assert result["delay"]["value"] == pytest.approx(300.0, abs=1.0)
    assert result["delay"]["transition"] == comparison.transition_label(
        family.variables, walk[slowest],
        dict(zip(("A", "B"), ((states(2)[slowest + 1] >> 0) & 1, (states(2)[slowest + 1] >> 1) & 1))))
    assert result["gate"]["value"] == pytest.approx(3.0, rel=0.02) and result["gate"]["pin"] == "A"
    assert result["pass"] is None and result["power_uw"] == 0


def test_output_that_never_switches_fails(typ):
    family, data, walk = made_up_waves([100.0] * 8, stuck=3)
    with pytest.raises(CompareError, match="ends on .* at"):
        analyse(family, typ, data, walk)


def test_output_that_does_not_settle_fails(typ):
    family, data, walk = made_up_waves([100.0] * 8, settle=9e-9)
    with pytest.raises(CompareError, match="within the 2 ns period"):
        analyse(family, typ, data, walk)


def test_page_names_its_generator_and_holds_the_paper(typ):
    rows = rows_with((300, 200, 100, 50))
    for name, row in rows.items():
        row.update(gate={"value": 1.0}, load={"value": 1.0}, devices={"p": 1, "n": 1}, area_ratio=1.0,
                   **{"pass": None})
        row["delay"].update(pin="A", output="S", transition="on A rise")
    text = page({"typ": rows}, [typ])
    assert text.splitlines()[3].startswith(".. Generated by arquet compare sum")
    assert "``arquet compare sum``" in text and "   * - static DCVSPG\n     - 24\n" in text


# cross-checks against the characterisation and a second simulation

@pytest.fixture(scope="module")
def table():
    path = RUN / "comparison.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run arquet compare sum first")
    return json.loads(path.read_text())


def liberty_delay(name, corner, entry):
    """The Liberty table of the cell's arc at the entry's input slew and load."""
    top = read_liberty(LIBERTY[corner])
    templates = {group.names[0]: group for group in top.children("lu_table_template") if group.names}
    cell = CELLS[name]()
    side = tuple((variable, value) for variable, value in entry["side"])
    found = []
    for timing in top.child("cell", name).child("pin", entry["output"]).children("timing"):
        if timing.value("related_pin") != entry["pin"]:
            continue
        if timing.values("when", required=False) is None or \
                holds(cell, condition(cell, timing.value("when"), timing.where()), entry["pin"], side):
            found.append(timing)
    assert len(found) == 1, found
    table = one_table(found[0], "cell_rise" if entry["rises"] else "cell_fall")
    return interpolated(table, templates, ("input_net_transition", "total_output_net_capacitance"),
                        entry["slew_ps"] / 1000, entry["load_ff"] / 1000) * 1000


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_chain_delay_of_the_dcvs_sum_matches_its_liberty_arc(table, corner):
    entry = table[corner]["arq_sum_dcvs_1"]["delay"]
    assert entry["value"] == pytest.approx(liberty_delay("arq_sum_dcvs_1", corner, entry), rel=0.10)


def test_the_other_edge_of_the_liberty_arc_would_fail(table):
    entry = copy.deepcopy(table["slow"]["arq_sum_dcvs_1"]["delay"])
    measured = entry["value"]
    entry["rises"] = not entry["rises"]
    assert measured != pytest.approx(liberty_delay("arq_sum_dcvs_1", "slow", entry), rel=0.10)


@pytest.mark.parametrize("name", ["arq_sum_dcvs_1", "arq_sum_dcvspg_1", "arq_sum_cmos_1"])
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_gate_capacitance_matches_the_liberty_pin(table, name, corner):
    gate = table[corner][name]["gate"]
    pin = read_liberty(LIBERTY[corner]).child("cell", name).child("pin", gate["pin"])
    assert gate["value"] == pytest.approx(liberty_number(pin.value("capacitance"), pin, None) * 1000, rel=0.15)


def test_power_matches_the_supply_integral_of_a_separate_deck(table, tmp_path):
    result = table["typ"]["arq_sum_dcvspg_1"]
    deck = (RUN / "arq_sum_dcvspg_1_typ" / "deck.sp").read_text()
    start, end = PERIOD_NS, PERIOD_NS * (result["transitions"] + 1)
    lines = [line for line in deck.splitlines() if not line.startswith("wrdata")]
    lines.insert(lines.index(".endc"), "\n".join([
        "let delivered = v(m_c) * i(vm_c) + v(m_c_n) * i(vm_c_n)",
        f"meas tran supply integ i(vvdd_mid) from={start}n to={end}n",
        f"meas tran delivered integ delivered from={start}n to={end}n"]))
    log = run_batch("\n".join(lines) + "\n", tmp_path, "separate deck")
    values = parse(log, ["supply", "delivered"], "separate deck")
    duration = (end - start) * 1e-9
    vdd = corners()["typ"].vdd
    assert result["supply_uw"] == pytest.approx(-vdd * values["supply"] / duration * 1e6, rel=0.01)
    assert result["pass_uw"] == pytest.approx(values["delivered"] / duration * 1e6, rel=0.01)
