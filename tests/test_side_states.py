import itertools

import pytest

from arquet import ROOT, processes
from arquet.cells import entry
from arquet.sim import arcs as arcs_module
from arquet.sim.characterise import group_events, run_session
from arquet.sim.deck import DeckWriter, Transient
from arquet.sim.grid import corners
from test_sim_checks import PDK_ROOT, arc_group, required, table

CELLS = ("arq_sum_cmos_1", "arq_merge_dcvspg_1", "arq_sum_dcvs_1", "arq_sum_dcvspg_1")
LIBERTY = {"typ": ROOT / "lib" / "arquet_typ_1p20V_25C.lib", "slow": ROOT / "lib" / "arquet_slow_1p08V_125C.lib"}

# input transition in ns and load in fF
POINTS = {"typ": ((0.05, 2), (0.01, 0.5)), "slow": ((0.05, 2),)}

# the sign-off's allowance, and the margin within which two states may each stand as the slowest
RELATIVE = 0.05
ABSOLUTE_S = 2e-12


def allowed(value, reference):
    return abs(value - reference) <= max(RELATIVE * abs(reference), ABSOLUTE_S)


def contested(cell):
    """Each group and output edge that its side states can time in more than one way."""
    found = []
    for group, rises in itertools.product(arcs_module.arcs(cell), (True, False)):
        events = group_events(cell, group, rises)
        if len(events) > 1:
            found.append((group, rises, events))
    return found


def simulate(cell_name, corner_name, folder):
    """Delay and output slew in every allowed side state of every contested group at each point."""
    cell = entry(cell_name).make()
    corner = corners()[corner_name]
    netlist = required(ROOT / "build" / "extracted" / f"{cell_name}.spice")
    writer = DeckWriter(cell, corner, netlist, PDK_ROOT)
    runs = {}
    for _, _, events in contested(cell):
        for event, (slew_ns, load_ff) in itertools.product(events, POINTS[corner_name]):
            if (event, slew_ns, load_ff) not in runs:
                writer.transient(Transient(event, slew_ns, load_ff, cell.settle_ns, cell.settle_ns is not None))
                runs[(event, slew_ns, load_ff)] = len(writer.runs) - 1
    deck = writer.write(f"{cell_name} side states at {corner_name}")
    values = run_session(deck, folder, f"{cell_name} side states at {corner_name}", PDK_ROOT)

    found = {}
    for group, rises, events in contested(cell):
        for slew_ns, load_ff in POINTS[corner_name]:
            found[(group, rises, slew_ns, load_ff)] = [
                (event.label(), values[deck.find(runs[(event, slew_ns, load_ff)], "delay", group.pin, group.output)],
                 values[deck.find(runs[(event, slew_ns, load_ff)], "slew", output=group.output)])
                for event in events]
    return cell, found


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    jobs = [(cell, corner) for cell in CELLS for corner in POINTS]
    folders = [tmp_path_factory.mktemp(f"{cell}_{corner}") for cell, corner in jobs]
    results = processes.parallel(lambda job: simulate(*job), [job + (folder,) for job, folder in zip(jobs, folders)],
                                 processes.cores())
    return dict(zip(jobs, results))


def judged(delay, slew, states):
    """Why a table's delay and transition at one point do not follow the slowest of the states, each a
    label, a delay and a slew, or None where they do."""
    if not states:
        raise ValueError("no side state to judge against")
    slowest = max(state_delay for _, state_delay, _ in states)
    standing = [state for state in states if state[1] >= slowest - ABSOLUTE_S]
    if not allowed(delay, slowest):
        return f"table delay {delay * 1e12:.1f} ps, slowest state {slowest * 1e12:.1f} ps"
    if not any(allowed(slew, state_slew) for _, _, state_slew in standing):
        return (f"table transition {slew * 1e12:.1f} ps, slowest state "
                + ", ".join(f"{label} {state_slew * 1e12:.1f} ps" for label, _, state_slew in standing))
    return None


def misses(cell, found, corner_name):
    """Each point where a table lies outside the allowance of the slowest allowed state."""
    wrong = []
    for (group, rises, slew_ns, load_ff), states in found.items():
        edge = "rise" if rises else "fall"
        library, body = arc_group("timing", group.output, group.pin, group.when or None, LIBERTY[corner_name],
                                  cell.name)
        delay = table(body, f"cell_{edge}", "lu_table_template", library, slew_ns, load_ff / 1000) * 1e-9
        slew = table(body, f"{edge}_transition", "lu_table_template", library, slew_ns, load_ff / 1000) * 1e-9
        reason = judged(delay, slew, states)
        if reason:
            wrong.append(f"{cell.name} {group.pin} to {group.output} {edge}"
                         + (f" when {group.when}" if group.when else "")
                         + f" at {corner_name}, {slew_ns} ns, {load_ff} fF: {reason}")
    return wrong


@pytest.mark.parametrize("corner_name", list(POINTS))
@pytest.mark.parametrize("cell_name", CELLS)
def test_tables_follow_the_slowest_allowed_state(simulated, cell_name, corner_name):
    cell, found = simulated[(cell_name, corner_name)]
    assert found, f"{cell_name} has no group with more than one allowed state"
    wrong = misses(cell, found, corner_name)
    assert not wrong, "\n".join(wrong)


# the check itself

@pytest.mark.parametrize("value, reference, expected", [
    (104.99e-12, 100.0e-12, True), (105.01e-12, 100.0e-12, False), (94.99e-12, 100.0e-12, False),
    (11.99e-12, 10.0e-12, True), (12.01e-12, 10.0e-12, False), (7.99e-12, 10.0e-12, False),
])
def test_allowance_is_five_percent_or_two_picoseconds(value, reference, expected):
    assert allowed(value, reference) is expected


PS = 1e-12


@pytest.mark.parametrize("order", [1, -1], ids=["slower-last", "slower-first"])
@pytest.mark.parametrize("delay, slew, passed", [
    (110.0, 50.0, True), (104.4, 50.0, False), (110.0, 40.0, False), (105.0, 47.6, True),
], ids=["slowest", "delay-short", "transition-of-the-faster", "just-within"])
def test_table_is_judged_against_the_slowest_state_in_either_order(order, delay, slew, passed):
    states = [("faster", 100.0 * PS, 40.0 * PS), ("slower", 110.0 * PS, 50.0 * PS)][::order]
    assert (judged(delay * PS, slew * PS, states) is None) is passed


@pytest.mark.parametrize("order", [1, -1], ids=["first", "second"])
def test_either_of_two_states_within_two_picoseconds_may_stand(order):
    states = [("a", 100.0 * PS, 40.0 * PS), ("b", 101.5 * PS, 55.0 * PS)][::order]
    assert judged(100.0 * PS, 40.0 * PS, states) is None
    assert judged(101.5 * PS, 55.0 * PS, states) is None
    assert judged(100.0 * PS, 47.0 * PS, states) is not None


def test_two_states_just_over_two_picoseconds_apart_leave_one_to_stand():
    states = [("a", 100.0 * PS, 40.0 * PS), ("b", 102.1 * PS, 55.0 * PS)]
    assert judged(102.1 * PS, 40.0 * PS, states) is not None


def test_no_state_fails():
    with pytest.raises(ValueError, match="no side state"):
        judged(100.0 * PS, 40.0 * PS, [])
