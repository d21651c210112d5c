import re

import pytest

from arquet.demo import timing
from arquet.demo.timing import (
    RESULTS, Block, TimingError, check_ratio, pass_pin_loads, read_netlist, read_spef, read_spef_totals,
    run_sta, sta_script, worst_path)
from arquet.sim.grid import corners
from test_sim_checks import PDK_ROOT, required

CASES = timing.ROOT / "tests" / "cases" / "timing"


# ratio limits

@pytest.mark.parametrize("sta, spice, passed", [
    (0.94, 1.0, False), (1.21, 1.0, False), (0.95, 1.0, True), (1.20, 1.0, True), (1.1, 1.0, True)])
def test_ratio_limits(sta, spice, passed):
    ratio, ok = check_ratio(sta, spice)
    assert ok is passed
    assert ratio == pytest.approx(sta / spice)


@pytest.mark.parametrize("sta, spice", [(None, 1.0), (1.0, None), (0.0, 1.0), (1.0, float("nan"))])
def test_missing_delay_fails(sta, spice):
    with pytest.raises(TimingError, match="missing or not positive"):
        check_ratio(sta, spice)


# parasitics

def test_spef_nets_and_names():
    spef = read_spef(CASES / "two_nets.spef")
    assert spef.ports == {"CI": "I"}
    assert spef.nets["cin"]["res"] == [("split_17:Q", "merge_1:GI", 12.5)]
    assert spef.nets["g0_m1"]["cap"] == [("merge_1:GO", None, 0.003)]
    assert read_spef_totals(CASES / "two_nets.spef") == {"cin": 0.002, "g0_m1": 0.003}


def test_garbled_spef_fails():
    with pytest.raises(TimingError, match="does not parse"):
        read_spef(CASES / "garbled.spef")


def test_missing_spef_fails(tmp_path):
    with pytest.raises(TimingError, match="missing"):
        read_spef(tmp_path / "none.spef")
    with pytest.raises(TimingError, match="missing"):
        read_spef_totals(tmp_path / "none.spef")


# pass-pin loads

def chain_block(s_load, s_n_load):
    block = Block({
        "split_1": ("arq_split_1", {"A": "CI", "Q": "cin", "Q_N": "cin_n"}),
        "sum_1": ("arq_sum_dcvspg_1", {"A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n", "C": "cin",
                                       "C_N": "cin_n", "S": "s", "S_N": "s_n"}),
        "outinv_1": ("arq_outinv_1", {"A": "s_n", "A_N": "s", "Y": "Y"}),
    })
    wires = {"cin": 0.001, "s": s_load, "s_n": s_n_load}
    pins = {"arq_sum_dcvspg_1": {"C": 0.002, "C_N": 0.002}, "arq_outinv_1": {"A": 0.0005, "A_N": 0.0005}}
    return block, wires, pins


@pytest.mark.parametrize("s_load, s_n_load", [(0.002, 0.005), (0.005, 0.002)])
def test_pass_pin_takes_the_larger_output_in_either_order(s_load, s_n_load):
    block, wires, pins = chain_block(s_load, s_n_load)
    loads = pass_pin_loads(block, wires, pins)
    assert loads["cin"] == pytest.approx(0.005 + 0.0005)
    assert loads["cin_n"] == pytest.approx(0.005 + 0.0005)
    assert "s" not in loads and "s_n" not in loads


def test_pass_loads_add_up_through_a_chain():
    block = Block({
        "merge_1": ("arq_merge_dcvspg_1", {"GI": "c0", "GO": "c1", "PI": "p0", "PO": "p1"}),
        "merge_2": ("arq_merge_dcvspg_1", {"GI": "c1", "GO": "c2", "PI": "p1", "PO": "p2"}),
    })
    wires = {"c0": 0.001, "c1": 0.002, "c2": 0.004, "p1": 0.0, "p2": 0.0}
    pins = {"arq_merge_dcvspg_1": {"GI": 0.001}}
    loads = pass_pin_loads(block, wires, pins)
    assert loads["c1"] == pytest.approx(0.004)
    assert loads["c0"] == pytest.approx(0.002 + 0.001 + 0.004)


# the routed block

@pytest.fixture(scope="module")
def routed():
    netlist = required(RESULTS / "6_final.v")
    spef = required(RESULTS / "6_final.spef")
    return read_netlist(netlist, "cla8"), read_spef_totals(spef)


def test_added_load_equals_the_pass_cells_output_load_in_opensta(routed, tmp_path):
    block, wires = routed
    typ = corners()["typ"]
    liberty = timing.ROOT / "lib" / f"arquet_{typ.library_name}.lib"
    loads = pass_pin_loads(block, wires, timing.read_pin_capacitance(liberty))

    # a net that drives one pass pin, and the output that pin reaches
    passing = {name: timing.pass_outputs(timing.CELLS[name]()) for name in ("arq_merge_dcvspg_1",)}
    net, output = None, None
    for name, (cell, pins) in sorted(block.instances.items()):
        if cell == "arq_merge_dcvspg_1":
            candidate = pins["GI"]
            users = [p for p in block.pins_on(candidate) if p[2] in ("GI", "GI_N", "PI", "PI_N", "C", "C_N", "B", "B_N")]
            if len(users) == 1:
                net, output = candidate, pins[passing[cell]["GI"][0]]
                break
    assert net is not None

    script = sta_script(liberty, timing.kit_liberty(typ, PDK_ROOT), RESULTS / "6_final.v", "cla8",
                        RESULTS / "6_final.spef", timing.ROOT / "demo" / "cla8" / "constraint.sdc", loads)
    script = script.replace("report_checks", f"report_net -digits 6 {{{output}}}\nreport_checks")
    log = run_sta(script, tmp_path)
    # the report gives the least and greatest capacitance in the Liberty's unit, pF
    assert "capacitive_load_unit (1, pf);" in liberty.read_text()
    total = re.search(r"Total capacitance: *([0-9.]+)-([0-9.]+)", log)
    assert total, log[-2000:]
    sta_total_pf = float(total.group(2))
    assert abs(loads[net] - sta_total_pf) / sta_total_pf < 0.05, (net, output, loads[net], sta_total_pf)


def test_sta_report_without_arrival_fails():
    with pytest.raises(TimingError, match="no single path"):
        worst_path((CASES / "no_arrival.log").read_text())


def test_sta_report_with_a_warning_fails():
    with pytest.raises(TimingError, match="sta reports"):
        worst_path("Warning: something unexpected\n")


def test_sensitising_vector_moves_the_end_as_asked(routed):
    block, _ = routed
    for start_rises, end_rises in ((True, True), (False, False)):
        vector, _ = timing.sensitising_vector(block, "CI", start_rises, "CO", end_rises, [], tries=2000)
        logic = timing.Logic(block, list(vector))
        first = logic.values(vector)
        second = logic.values(dict(vector, CI=1 - vector["CI"]))
        assert vector["CI"] == (0 if start_rises else 1)
        assert first["CO"] != second["CO"] and second["CO"] == int(end_rises)
