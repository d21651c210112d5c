import hashlib
import itertools
import json
from dataclasses import dataclass
from pathlib import Path

from arquet import processes
from arquet.files import replace_text
from arquet.sim import arcs as arcs_module
from arquet.sim.deck import DeckWriter, Transient
from arquet.sim.grid import LOADS_FF, MAX_STEP_PS, NOMINAL_SLEW_NS, SLEWS_NS
from arquet.sim.measure import SimError, parse, run_batch

# an output counts as settled within this share of the supply at the end of a run
SETTLED = 0.02
FORMAT = 2


@dataclass(frozen=True)
class Job:
    cell: object
    corner: object
    netlist: Path
    folder: Path


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_session(deck, folder, title, pdk_root=None, usage=None):
    log = run_batch(deck.text, folder, title, pdk_root, usage=usage)
    return parse(log, deck.names(), title, deck.describe)


def group_events(cell, group, output_rises):
    return [arcs_module.event_for(cell, group, side, output_rises) for side in group.states]


def measured(deck, values, run, kind, pin=None, output=None):
    return values[deck.find(run, kind, pin, output)]


def slowest(delays):
    """The index of the greatest of the candidates' delays at one point; ties keep the first."""
    if not delays:
        raise SimError("no side state to take the slowest of")
    best = 0
    for index, delay in enumerate(delays):
        if delay > delays[best]:
            best = index
    return best


def largest(first, second):
    return second if second > first else first


def check_settled(cell, corner, deck, values, title):
    for measure in deck.measures:
        if measure.kind != "final" or measure.name not in values:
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


def internal_energy(cell, corner, transient, supply_charge, leakage, duration_ns=None):
    """One arc's share, in pJ, of the energy that VDD gives in one switching beyond leakage and the
    CV2 of each load that VDD charges, split evenly over the arcs that the switching times; a run that
    ended early gives its own duration."""
    event = transient.event
    state = settled_state(cell, event)
    before, after = arcs_module.before_after(cell, event)
    energy = -corner.vdd * supply_charge
    duration_ns = transient.stop_ns if duration_ns is None else duration_ns
    energy -= leakage[state] * 1e-9 * duration_ns * 1e-9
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
    """Every arc of one cell at one corner in one ngspice session: the pin charges and leakage, and
    the full grid in every side state that a group allows, from which each point of a group's
    tables takes its slowest state."""
    cell, corner = job.cell, job.corner
    title = f"{cell.name} at {corner.name}"
    groups = arcs_module.arcs(cell)
    variables = arcs_module.variables(cell)
    until_settled = cell.settle_ns is not None
    writer = DeckWriter(cell, corner, job.netlist, pdk_root, max_step_ps)

    # capacitance and leakage
    for variable in variables:
        for side in arcs_module.side_states(cell, variable):
            for rising in (True, False):
                event = arcs_module.Event(variable.name, rising, side)
                writer.transient(Transient(event, NOMINAL_SLEW_NS, 0, cell.settle_ns, until_settled),
                                 capacitance=True)
    states = list(itertools.product((0, 1), repeat=len(variables)))
    for bits in states:
        writer.leakage(tuple((v.name, bit) for v, bit in zip(variables, bits)))

    # full grid in every allowed side state
    candidates = {(group, rises): group_events(cell, group, rises)
                  for group, rises in itertools.product(groups, (True, False))}
    index = {}
    for event in dict.fromkeys(event for events in candidates.values() for event in events):
        for row, column in itertools.product(range(len(SLEWS_NS)), range(len(LOADS_FF))):
            writer.transient(Transient(event, SLEWS_NS[row], LOADS_FF[column], cell.settle_ns, until_settled))
            index[(event, row, column)] = len(writer.runs) - 1
    deck = writer.write(f"{cell.name} characterisation at {corner.name}")
    usage = {}
    values = run_session(deck, job.folder / "session", f"{title}, session", pdk_root, usage=usage)
    check_settled(cell, corner, deck, values, f"{title}, session")
    transients = [run for run in range(len(deck.runs)) if isinstance(deck.runs[run], Transient)]
    ends = {run: values[deck.find(run, "end")] * 1e9 for run in transients if until_settled}

    leakage = leakage_nw(cell, corner, deck, values)
    capacitance = {}
    for measure in deck.measures:
        if measure.kind == "charge":
            edge = "rise" if measure.rises else "fall"
            picofarads = abs(values[measure.name]) / corner.vdd * 1e12
            found = capacitance.setdefault(measure.pin, {"rise": 0.0, "fall": 0.0})
            found[edge] = largest(found[edge], picofarads)

    # each point from its slowest allowed state
    results = []
    for group in groups:
        entry = {"pin": group.pin, "output": group.output, "sense": group.sense, "when": group.when}
        for rises in (True, False):
            events = candidates[(group, rises)]
            grid = {"states": [], "delay": [], "slew": [], "energy": []}
            for row in range(len(SLEWS_NS)):
                line = {key: [] for key in grid}
                for column in range(len(LOADS_FF)):
                    runs = [index[(event, row, column)] for event in events]
                    delays = [measured(deck, values, run, "delay", group.pin, group.output) for run in runs]
                    pick = slowest(delays)
                    run = runs[pick]
                    line["states"].append(events[pick].label())
                    line["delay"].append(delays[pick] * 1e9)
                    line["slew"].append(measured(deck, values, run, "slew", output=group.output) * 1e9)
                    line["energy"].append(internal_energy(cell, corner, deck.runs[run],
                                                          measured(deck, values, run, "supply"), leakage,
                                                          ends.get(run)))
                for key in grid:
                    grid[key].append(line[key])
            entry["rise" if rises else "fall"] = grid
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
        "counts": {"transients": len(transients), "operating points": len(states)},
        "cpu_s": round(usage.get("cpu_s", 0.0), 2),
    }


def run_jobs(jobs, workers, pdk_root=None):
    """Characterise each job in its own thread, one ngspice session a job."""
    def work(job):
        result = characterise(job, pdk_root=pdk_root)
        job.folder.mkdir(parents=True, exist_ok=True)
        replace_text(job.folder / "result.json", json.dumps(result, indent=1) + "\n")
        return job, result

    return processes.parallel(work, jobs, workers)
