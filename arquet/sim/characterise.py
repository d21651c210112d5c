import hashlib
import itertools
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from arquet.sim import arcs as arcs_module
from arquet.sim.deck import DeckWriter, Transient
from arquet.sim.grid import LOADS_FF, MAX_STEP_PS, NOMINAL_SLEW_NS, SCREEN_POINTS, SLEWS_NS
from arquet.sim.measure import SimError, parse, run_batch

# an output counts as settled within this share of the supply at the end of a run
SETTLED = 0.02
FORMAT = 1


@dataclass(frozen=True)
class Job:
    cell: object
    corner: object
    netlist: Path
    folder: Path


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_session(deck, folder, title, pdk_root=None):
    log = run_batch(deck.text, folder, title, pdk_root)
    return parse(log, deck.names(), title, deck.describe)


def group_events(cell, group, output_rises):
    return [arcs_module.event_for(cell, group, side, output_rises) for side in group.states]


def measured(deck, values, run, kind, pin=None, output=None):
    return values[deck.find(run, kind, pin, output)]


def slowest(candidates, delays):
    """The event whose delays summed over the screening points are greatest; ties keep the first."""
    best, best_total = None, None
    for event in candidates:
        total = sum(delays[event])
        if best_total is None or total > best_total:
            best, best_total = event, total
    return best


def largest(first, second):
    return second if second > first else first


def check_settled(cell, corner, deck, values, title):
    for measure in deck.measures:
        if measure.kind != "final":
            continue
        run = deck.runs[measure.run]
        event = run.event
        _, after = arcs_module.before_after(cell, event)
        target = corner.vdd * after[measure.output]
        if abs(values[measure.name] - target) > SETTLED * corner.vdd:
            raise SimError(f"{title}: {measure.output} ends at {values[measure.name]:.3f} V, not "
                           f"{target:.2f} V, after {event.label()} at slew {run.slew_ns} ns, "
                           f"load {run.load_ff} fF")


def leakage_nw(cell, corner, deck, values):
    """Power from every source, VDD and the inputs, in each legal state."""
    found = {}
    for measure in deck.measures:
        if measure.kind != "current":
            continue
        assignment = deck.runs[measure.run]
        level = corner.vdd if measure.pin == "VDD" else corner.vdd * arcs_module.pin_values(cell, assignment)[measure.pin]
        found[assignment] = found.get(assignment, 0.0) - level * values[measure.name] * 1e9
    return found


def settled_state(cell, event):
    order = [v.name for v in arcs_module.variables(cell)]
    start = 0 if event.rising else 1
    state = event.side + ((event.variable, 1 - start),)
    return tuple(sorted(state, key=lambda item: order.index(item[0])))


def internal_energy(cell, corner, transient, supply_charge, leakage):
    """One arc's share, in pJ, of the energy that VDD gives in one switching beyond leakage and the
    CV2 of each load that VDD charges, split evenly over the arcs that the switching times."""
    event = transient.event
    state = settled_state(cell, event)
    before, after = arcs_module.before_after(cell, event)
    energy = -corner.vdd * supply_charge
    energy -= leakage[state] * 1e-9 * transient.stop_ns * 1e-9
    for output in cell.outputs:
        if after[output] and not before[output] and not arcs_module.charged_by_input(cell, output, state):
            energy -= transient.load_ff * 1e-15 * corner.vdd ** 2
    arcs = arcs_module.switching(cell, event)
    if not arcs:
        raise SimError(f"{cell.name}: {event.label()} switches no output")
    return energy / len(arcs) * 1e12


def state_when(cell, assignment):
    return "&".join(name if value else f"!{name}" for name, value in assignment)


def characterise(job, max_step_ps=MAX_STEP_PS, pdk_root=None):
    cell, corner = job.cell, job.corner
    title = f"{cell.name} at {corner.name}"
    groups = arcs_module.arcs(cell)
    variables = arcs_module.variables(cell)
    count = {"transients": 0, "operating points": 0}

    # screening, capacitance and leakage
    writer = DeckWriter(cell, corner, job.netlist, pdk_root, max_step_ps)
    screened = {}
    for group, rises in itertools.product(groups, (True, False)):
        candidates = group_events(cell, group, rises)
        if len(candidates) > 1:
            for event in candidates:
                screened.setdefault(event, [])
    for event in screened:
        for row, column in SCREEN_POINTS:
            writer.transient(Transient(event, SLEWS_NS[row], LOADS_FF[column], cell.settle_ns))
            screened[event].append(len(writer.runs) - 1)
    for variable in variables:
        for side in arcs_module.side_states(cell, variable):
            for rising in (True, False):
                writer.transient(Transient(arcs_module.Event(variable.name, rising, side), NOMINAL_SLEW_NS, 0,
                                           cell.settle_ns), capacitance=True)
    states = list(itertools.product((0, 1), repeat=len(variables)))
    for bits in states:
        writer.leakage(tuple((v.name, bit) for v, bit in zip(variables, bits)))
    screen = writer.write(f"{cell.name} screening, capacitance and leakage at {corner.name}")
    values = run_session(screen, job.folder / "screen", f"{title}, screening session", pdk_root)
    check_settled(cell, corner, screen, values, f"{title}, screening session")
    count["transients"] += sum(isinstance(run, Transient) for run in screen.runs)
    count["operating points"] += len(states)

    leakage = leakage_nw(cell, corner, screen, values)
    capacitance = {}
    for measure in screen.measures:
        if measure.kind == "charge":
            edge = "rise" if measure.rises else "fall"
            picofarads = abs(values[measure.name]) / corner.vdd * 1e12
            found = capacitance.setdefault(measure.pin, {"rise": 0.0, "fall": 0.0})
            found[edge] = largest(found[edge], picofarads)

    # slowest side state of each group and edge
    picks = {}
    for group, rises in itertools.product(groups, (True, False)):
        candidates = group_events(cell, group, rises)
        if len(candidates) == 1:
            picks[(group, rises)] = candidates[0]
            continue
        delays = {event: [measured(screen, values, run, "delay", group.pin, group.output)
                          for run in screened[event]] for event in candidates}
        picks[(group, rises)] = slowest(candidates, delays)

    # full grid in the picked states
    writer = DeckWriter(cell, corner, job.netlist, pdk_root, max_step_ps)
    index = {}
    for event in dict.fromkeys(picks.values()):
        for row, column in itertools.product(range(len(SLEWS_NS)), range(len(LOADS_FF))):
            writer.transient(Transient(event, SLEWS_NS[row], LOADS_FF[column], cell.settle_ns))
            index[(event, row, column)] = len(writer.runs) - 1
    table = writer.write(f"{cell.name} tables at {corner.name}")
    values = run_session(table, job.folder / "table", f"{title}, table session", pdk_root)
    check_settled(cell, corner, table, values, f"{title}, table session")
    count["transients"] += len(table.runs)

    results = []
    for group in groups:
        entry = {"pin": group.pin, "output": group.output, "sense": group.sense, "when": group.when}
        for rises in (True, False):
            event = picks[(group, rises)]
            grid = {"delay": [], "slew": [], "energy": []}
            for row in range(len(SLEWS_NS)):
                line = {"delay": [], "slew": [], "energy": []}
                for column in range(len(LOADS_FF)):
                    run = index[(event, row, column)]
                    line["delay"].append(measured(table, values, run, "delay", group.pin, group.output) * 1e9)
                    line["slew"].append(measured(table, values, run, "slew", output=group.output) * 1e9)
                    line["energy"].append(internal_energy(cell, corner, table.runs[run],
                                                          measured(table, values, run, "supply"), leakage))
                for key in grid:
                    grid[key].append(line[key])
            entry["rise" if rises else "fall"] = {"state": event.label(), **grid}
        results.append(entry)

    return {
        "format": FORMAT,
        "cell": cell.name,
        "corner": corner.name,
        "netlist_sha256": digest(job.netlist),
        "max_step_ps": max_step_ps,
        "driver_waveform": [list(point) for point in writer.waveform.points],
        "capacitance_pf": dict(sorted(capacitance.items(), key=lambda item: cell.inputs.index(item[0]))),
        "leakage_nw": [{"when": state_when(cell, state), "value": leakage[state]} for state in leakage],
        "groups": results,
        "counts": count,
    }


def run_jobs(jobs, workers, pdk_root=None):
    """Characterise each job in its own thread, one ngspice session at a time a job."""
    def work(job):
        result = characterise(job, pdk_root=pdk_root)
        job.folder.mkdir(parents=True, exist_ok=True)
        (job.folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        return result

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [(job, pool.submit(work, job)) for job in jobs]
        return [(job, future.result()) for job, future in futures]
