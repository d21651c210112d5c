import hashlib
import itertools
import json
from dataclasses import dataclass
from pathlib import Path

from arquet import processes
from arquet.files import replace_text
from arquet.sim import arcs as arcs_module
from arquet.sim.deck import DeckWriter, Transient
from arquet.sim.grid import LOADS_FF, MAX_STEP_PS, NOMINAL_SLEW_NS, SCREEN_POINTS, SLEWS_NS
from arquet.sim.measure import SimError, parse, run_batch

# an output counts as settled within this share of the supply at the end of a run
SETTLED = 0.02

# the share by which a pick may trail the greatest sum of printed delays, for their rounding
PICK_TOLERANCE = 2e-5
FORMAT = 1


@dataclass(frozen=True)
class Job:
    cell: object
    corner: object
    netlist: Path
    folder: Path


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_session(deck, folder, title, pdk_root=None, optional=(), usage=None):
    log = run_batch(deck.text, folder, title, pdk_root, usage=usage)
    return parse(log, [name for name in deck.names() if name not in set(optional)], title, deck.describe,
                 optional)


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


def checked_pick(deck, values, key, candidates, kept, title):
    """The candidate that ngspice picked, held against the sums of the printed delays, which may
    differ from those it compared only in their last printed digit."""
    picked = values[f"pick_{key}"]
    if picked != int(picked) or not 0 <= picked < len(candidates):
        raise SimError(f"{title}: ngspice picked side state {picked} of {len(candidates)} for "
                       f"{deck.describe(f'pick_{key}')}")
    totals = [sum(values[name] for name in kept[event]) for event in candidates]
    chosen = int(picked)
    greatest = max(totals)
    if totals[chosen] < greatest - PICK_TOLERANCE * abs(greatest):
        raise SimError(f"{title}: ngspice picked {candidates[chosen].label()} for "
                       f"{deck.describe(f'pick_{key}')}, but {candidates[totals.index(greatest)].label()} "
                       f"sums to more over the screening points")
    return candidates[chosen]


def characterise(job, max_step_ps=MAX_STEP_PS, pdk_root=None):
    """Every arc of one cell at one corner in one ngspice session: the screening of each side state,
    the pin charges and leakage, the pick of the slowest side state of each group and edge inside the
    session, and then the full grid in the states picked."""
    cell, corner = job.cell, job.corner
    title = f"{cell.name} at {corner.name}"
    groups = arcs_module.arcs(cell)
    variables = arcs_module.variables(cell)
    count = {"transients": 0, "operating points": 0}
    until_settled = cell.settle_ns is not None

    def transient(event, slew_ns, load_ff):
        return Transient(event, slew_ns, load_ff, cell.settle_ns, until_settled)

    # screening
    writer = DeckWriter(cell, corner, job.netlist, pdk_root, max_step_ps)
    contested = {}
    for group, rises in itertools.product(groups, (True, False)):
        candidates = group_events(cell, group, rises)
        if len(candidates) > 1:
            contested[(group, rises)] = candidates
    screened = {}
    for candidates in contested.values():
        for event in candidates:
            screened.setdefault(event, [])
    for event in screened:
        for row, column in SCREEN_POINTS:
            writer.transient(transient(event, SLEWS_NS[row], LOADS_FF[column]), keep=True)
            screened[event].append(len(writer.runs) - 1)

    # capacitance and leakage
    for variable in variables:
        for side in arcs_module.side_states(cell, variable):
            for rising in (True, False):
                writer.transient(transient(arcs_module.Event(variable.name, rising, side), NOMINAL_SLEW_NS, 0),
                                 capacitance=True)
    states = list(itertools.product((0, 1), repeat=len(variables)))
    for bits in states:
        writer.leakage(tuple((v.name, bit) for v, bit in zip(variables, bits)))
    screening_runs = len(writer.runs)

    # slowest side state of each group and edge
    events = list(dict.fromkeys(event for group in groups for rises in (True, False)
                                for event in group_events(cell, group, rises)))
    flags = {event: f"need_{index}" for index, event in enumerate(events)}
    alone = {candidates[0] for group in groups for rises in (True, False)
             for candidates in [group_events(cell, group, rises)] if len(candidates) == 1}
    for event in screened:
        writer.flag(flags[event], event in alone)
    kept = {}
    for key, ((group, rises), candidates) in enumerate(contested.items()):
        names = {event: [writer.deck_name(run, "delay", group.pin, group.output) for run in screened[event]]
                 for event in candidates}
        kept[(group, rises)] = names
        writer.pick(key, [(flags[event], names[event]) for event in candidates], f"{group.pin} to {group.output}",
                    pin=group.pin, output=group.output, rises=rises)

    # full grid in the picked states
    index = {}
    for event in events:
        if event in screened:
            writer.when(flags[event])
        for row, column in itertools.product(range(len(SLEWS_NS)), range(len(LOADS_FF))):
            writer.transient(transient(event, SLEWS_NS[row], LOADS_FF[column]))
            index[(event, row, column)] = len(writer.runs) - 1
        if event in screened:
            writer.end()
    deck = writer.write(f"{cell.name} characterisation at {corner.name}")
    optional = [m.name for m in deck.measures if m.run >= screening_runs and deck.runs[m.run].event in screened]
    usage = {}
    values = run_session(deck, job.folder / "session", f"{title}, session", pdk_root, optional, usage)

    # runs of the grid that the picks need, and no others
    chosen = {}
    for key, ((group, rises), candidates) in enumerate(contested.items()):
        chosen[(group, rises)] = checked_pick(deck, values, key, candidates, kept[(group, rises)], title)
    for group, rises in itertools.product(groups, (True, False)):
        if (group, rises) not in chosen:
            [chosen[(group, rises)]] = group_events(cell, group, rises)
    needed = set(chosen.values())
    for event in screened:
        runs = [index[(event, row, column)] for row, column in itertools.product(range(len(SLEWS_NS)),
                                                                                range(len(LOADS_FF)))]
        names = [m.name for run in runs for m in deck.by_run.get(run, [])]
        present = [name for name in names if name in values]
        if event in needed and len(present) != len(names):
            raise SimError(f"{title}: the grid of {event.label()}, picked as slowest, is missing "
                           f"{len(names) - len(present)} measures, first {deck.describe(next(n for n in names if n not in values))}")
        if event not in needed and present:
            raise SimError(f"{title}: the grid of {event.label()} ran although no pick chose it "
                           f"({deck.describe(present[0])})")
    check_settled(cell, corner, deck, values, f"{title}, session")
    executed = [run for run in range(len(deck.runs)) if isinstance(deck.runs[run], Transient)
                and (run < screening_runs or deck.runs[run].event in needed)]
    count["transients"] = len(executed)
    count["operating points"] = len(states)
    ends = {run: values[deck.find(run, "end")] * 1e9 for run in executed if until_settled}

    leakage = leakage_nw(cell, corner, deck, values)
    capacitance = {}
    for measure in deck.measures:
        if measure.kind == "charge":
            edge = "rise" if measure.rises else "fall"
            picofarads = abs(values[measure.name]) / corner.vdd * 1e12
            found = capacitance.setdefault(measure.pin, {"rise": 0.0, "fall": 0.0})
            found[edge] = largest(found[edge], picofarads)

    results = []
    for group in groups:
        entry = {"pin": group.pin, "output": group.output, "sense": group.sense, "when": group.when}
        for rises in (True, False):
            event = chosen[(group, rises)]
            grid = {"delay": [], "slew": [], "energy": []}
            for row in range(len(SLEWS_NS)):
                line = {"delay": [], "slew": [], "energy": []}
                for column in range(len(LOADS_FF)):
                    run = index[(event, row, column)]
                    line["delay"].append(measured(deck, values, run, "delay", group.pin, group.output) * 1e9)
                    line["slew"].append(measured(deck, values, run, "slew", output=group.output) * 1e9)
                    line["energy"].append(internal_energy(cell, corner, deck.runs[run],
                                                          measured(deck, values, run, "supply"), leakage,
                                                          ends.get(run)))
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
