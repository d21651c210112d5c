import math
import os
from dataclasses import dataclass
from pathlib import Path

from arquet import ROOT, processes
from arquet.cells import CELLS
from arquet.rules import RuleTable
from arquet.sim import arcs as arcs_module
from arquet.sim import waveform as waveform_module
from arquet.sim.deck import DeckError, number, subckt_ports
from arquet.sim.grid import DELAY_THRESHOLD, MAX_STEP_PS, NOMINAL_SLEW_NS, SLEW_HIGH, SLEW_LOW
from arquet.sim.measure import SimError, parse, run_batch
from arquet.template import Template
from arquet.views.datasheet import pass_pins

SUMS = ("arq_sum_cmos_1", "arq_sum_dcvs_1", "arq_sum_dcvspg_1")
KIT_XOR = "sg13g2_xor2_1"
FAMILIES = SUMS + (KIT_XOR,)
REFERENCE = "arq_sum_cmos_1"
TITLES = {"arq_sum_cmos_1": "static CMOS", "arq_sum_dcvs_1": "static DCVS", "arq_sum_dcvspg_1": "static DCVSPG",
          KIT_XOR: "the kit's XOR2"}
DUAL_DRIVER = "arq_drbuf_1"
SINGLE_DRIVER = "arq_buf_1"
CHAIN = 3
MIDDLE = 2

# 500 MHz, with one period for the operating point to settle before the first step
PERIOD_NS = 2.0
SETTLED = 0.02

# Table I of Lai and Hwang's DCVSPG paper, at 0.5 um
PAPER = {
    "arq_sum_cmos_1": {"gate_ff": 108, "load_ff": 108, "pn": "8/8", "area": 1.00, "delay_ps": 327, "power_uw": 117,
                       "pdp": 1.00},
    "arq_sum_dcvs_1": {"gate_ff": 36, "load_ff": 36, "pn": "2/10", "area": 0.82, "delay_ps": 336, "power_uw": 189,
                       "pdp": 1.66},
    "arq_sum_dcvspg_1": {"gate_ff": 24, "load_ff": 24, "pn": "2/8", "area": 0.51, "delay_ps": 210, "power_uw": 48,
                         "pdp": 0.26},
}


class CompareError(SimError):
    pass


# stimulus

def transitions(count):
    """A closed walk from the all-zero state that flips each variable of count once from every state,
    so that every single-input transition occurs exactly once, as the flipped variable's index."""
    remaining = {state: list(range(count)) for state in range(1 << count)}
    stack, walk = [(0, None)], []
    while stack:
        state, flipped = stack[-1]
        if remaining[state]:
            variable = remaining[state].pop(0)
            stack.append((state ^ (1 << variable), variable))
        else:
            stack.pop()
            if flipped is not None:
                walk.append(flipped)
    return walk[::-1]


def states(count):
    """The states of the walk of transitions(count), the first being all zero."""
    found, state = [0], 0
    for variable in transitions(count):
        state ^= 1 << variable
        found.append(state)
    return found


@dataclass(frozen=True)
class Family:
    cell: object
    netlist: Path

    @property
    def name(self):
        return self.cell.name

    @property
    def variables(self):
        """The inputs that the walk switches. CO_N of the CMOS sum is the carry stage's."""
        return [v for v in arcs_module.variables(self.cell) if v.name != "CO_N"]

    @property
    def carried(self):
        return "CO_N" in self.cell.inputs

    def driven_by(self, variable):
        return DUAL_DRIVER if len(variable.pins) == 2 else SINGLE_DRIVER


def carry_stage(unit_um, length_um):
    """A mirror carry stage, CO_N = !(A B + C (A + B)), each path of one unit nMOS conductance and
    every pMOS twice its nMOS, as in the adder that the CMOS sum belongs to."""
    n, p, length = f"{2 * unit_um:g}u", f"{4 * unit_um:g}u", f"{length_um:g}u"
    devices = [("n1", "co_n a n1 vss", "nmos", n), ("n2", "n1 b vss vss", "nmos", n),
               ("n3", "co_n c n2 vss", "nmos", n), ("n4", "n2 a vss vss", "nmos", n),
               ("n5", "n2 b vss vss", "nmos", n), ("p1", "co_n a p1 vdd", "pmos", p),
               ("p2", "p1 b vdd vdd", "pmos", p), ("p3", "co_n c p2 vdd", "pmos", p),
               ("p4", "p2 a vdd vdd", "pmos", p), ("p5", "p2 b vdd vdd", "pmos", p)]
    lines = [".subckt mirror_carry a b c co_n vdd vss"]
    lines += [f"x{name} {nodes} sg13_lv_{kind} w={width} l={length}" for name, nodes, kind, width in devices]
    return lines + [".ends"]


def source(name, node, values, vdd, waveform, start_ns=PERIOD_NS, period_ns=PERIOD_NS):
    """A PWL source that steps through the values, one step a period, each edge the driver waveform."""
    points = [(0.0, vdd * values[0])]
    for step, (first, last) in enumerate(zip(values, values[1:])):
        if first != last:
            begin = (start_ns + step * period_ns) * 1e-9
            points += waveform.edge(NOMINAL_SLEW_NS * 1e-9, begin, vdd * first, vdd * last)
    end = (start_ns + (len(values) - 1) * period_ns + period_ns) * 1e-9
    points.append((end, vdd * values[-1]))
    return f"v{name} {node} 0 pwl({' '.join(f'{number(t)} {number(v)}' for t, v in points)})"


def probe(pin):
    return f"m_{pin.lower()}"


def bench(family, corner, netlists, pdk_root=None, rules=None):
    """The deck of a chain of three like cells, the vectors it writes and the step list.

    Returns (text, columns, walk). Each cell's outputs drive the A pins of the next, every other input
    of every cell comes from arq_drbuf_1 or arq_buf_1, and the middle cell's pins and supply have
    sources of their own, through which the deck writes its currents.
    """
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    rules = rules or RuleTable.load()
    cell, vdd = family.cell, corner.vdd
    waveform = waveform_module.driver()
    variables = family.variables
    if variables[0].name != "A":
        raise CompareError(f"{cell.name}: the chain needs A as the first input")
    walk = transitions(len(variables))
    walked = states(len(variables))

    texts = {}
    for name in {family.name, DUAL_DRIVER, SINGLE_DRIVER}:
        path = netlists[name]
        try:
            texts[name] = (path, subckt_ports(Path(path).read_text(), name))
        except OSError as error:
            raise CompareError(f"cannot read the extracted netlist of {name}: {error}") from None
        except DeckError as error:
            raise CompareError(f"{path}: {error}") from None
    lines = [f"* {cell.name} in a chain of {CHAIN} at {corner.name}, every single-input transition at "
             f"{1000 / PERIOD_NS:g} MHz"]
    lines += corner.models(pdk_root)
    lines.append(f".temp {number(corner.temp)}")
    lines += [f'.include "{os.path.abspath(path)}"' for path, _ in texts.values()]
    if family.carried:
        lines += carry_stage(rules["unit_width"], rules["unit_length"])
    lines += [f"vvdd vdd 0 {number(vdd)}", "vvss vss 0 0", f"vvdd_mid vdd_mid 0 {number(vdd)}"]

    def instance(name, cell_name, nets):
        _, ports = texts[cell_name]
        missing = [port for port in ports if port not in nets]
        if missing:
            raise CompareError(f"{cell_name} has ports {', '.join(missing)} that the bench does not wire")
        return f"{name} {' '.join(nets[port] for port in ports)} {cell_name}"

    # chain, each cell's A pins on the outputs of the one before
    outputs = cell.outputs
    first = variables[0]
    if len(outputs) != len(first.pins):
        raise CompareError(f"{cell.name}: {len(outputs)} outputs cannot drive the {len(first.pins)} pins of A")
    for index in range(1, CHAIN + 1):
        nets = {"VDD": "vdd_mid" if index == MIDDLE else "vdd", "VSS": "vss"}
        for variable in variables:
            for pin in variable.pins:
                nets[pin] = f"{pin.lower()}{index}"
        if index > 1:
            for output, pin in zip(outputs, first.pins):
                nets[pin] = f"{output.lower()}{index - 1}"
        for output in outputs:
            nets[output] = f"{output.lower()}{index}"
        if family.carried:
            nets["CO_N"] = f"co_n{index}"
            lines.append(f"xcarry{index} {nets['A']} {nets['B']} {nets['C']} co_n{index} vdd vss mirror_carry")

        # the middle cell's own pins reach its neighbours through zero-volt sources
        if index == MIDDLE:
            for pin in cell.inputs:
                lines.append(f"vm_{pin.lower()} {nets[pin]} {probe(pin)} 0")
                nets[pin] = probe(pin)
            for output in outputs:
                lines.append(f"vm_{output.lower()} {probe(output)} {nets[output]} 0")
                nets[output] = probe(output)
        lines.append(instance(f"x{index}", family.name, nets))

    # drivers, from sources that follow the walk for the middle cell and for A of the first cell
    for index in range(1, CHAIN + 1):
        for position, variable in enumerate(variables):
            if position == 0 and index > 1:
                continue
            walked_here = index == MIDDLE or (index == 1 and position == 0)
            values = [state >> position & 1 for state in walked] if walked_here else [0]
            true = f"in_{variable.name.lower()}{index}"
            pins = {"A": true}
            lines.append(source(true[3:], true, values, vdd, waveform))
            if len(variable.pins) == 2:
                complement = f"{true}_n"
                lines.append(source(complement[3:], complement, [1 - value for value in values], vdd, waveform))
                pins.update({"A_N": complement, "Q": f"{variable.pins[0].lower()}{index}",
                             "Q_N": f"{variable.pins[1].lower()}{index}"})
            else:
                pins["X"] = f"{variable.pins[0].lower()}{index}"
            pins.update({"VDD": "vdd", "VSS": "vss"})
            lines.append(instance(f"xdrive_{variable.name.lower()}{index}", family.driven_by(variable), pins))

    columns = [f"v({probe(pin)})" for pin in cell.inputs + outputs]
    columns += [f"i(vm_{pin.lower()})" for pin in cell.inputs + outputs] + ["i(vvdd_mid)"]
    stop = (PERIOD_NS * (len(walk) + 2)) * 1e-9
    lines += [".option method=gear noinit", ".control", "set wr_singlescale", "set wr_vecnames", "set wr_digits=9",
              f"tran 1p {number(stop)} 0 {MAX_STEP_PS}p", f"wrdata waves.txt {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns, walk


# reading

def read_waves(path, columns):
    """The columns that wrdata wrote, by name, with the time, as lists of floats."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise CompareError(f"{path} is empty")
    header = rows[0]
    wanted = ["time"] + list(columns)
    if header != wanted:
        raise CompareError(f"{path}: the header names {' '.join(header[:6])} and not the columns asked for")
    data = {name: [] for name in wanted}
    previous = None
    for number_of_line, row in enumerate(rows[1:], 2):
        if len(row) != len(wanted):
            raise CompareError(f"{path}: line {number_of_line} has {len(row)} values, not {len(wanted)}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise CompareError(f"{path}: line {number_of_line} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise CompareError(f"{path}: line {number_of_line} holds a value that is not finite")
        if previous is not None and values[0] <= previous:
            raise CompareError(f"{path}: the time at line {number_of_line} does not increase")
        previous = values[0]
        for name, value in zip(wanted, values):
            data[name].append(value)
    if len(data["time"]) < 2:
        raise CompareError(f"{path} holds fewer than two time points")
    return data


def crossings(times, values, level):
    """Times at which straight lines between the points pass the level."""
    found = []
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def value_at(times, values, time):
    if time <= times[0]:
        return values[0]
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return values[-1]


def integral(times, values, start, end):
    """The integral of straight lines between the points from start to end, by the trapezoid rule."""
    if not times[0] <= start < end <= times[-1]:
        raise CompareError(f"the waves run from {times[0]:g} to {times[-1]:g} s, not over {start:g} to {end:g} s")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, value_at(times, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def slew(times, values, vdd, start, end):
    """The last 20% to 80% time of an edge within the window, in either direction."""
    low = [t for t in crossings(times, values, SLEW_LOW * vdd) if start <= t < end]
    high = [t for t in crossings(times, values, SLEW_HIGH * vdd) if start <= t < end]
    if not low or not high:
        raise CompareError("an input edge does not pass 20% and 80% of VDD within its period")
    return abs(high[-1] - low[-1])


def worst(candidates):
    """The entry with the greatest value, the first of equal ones."""
    best = None
    for entry in candidates:
        if best is None or entry["value"] > best["value"]:
            best = entry
    if best is None:
        raise CompareError("nothing to pick the worst from")
    return best


# figures

def analyse(family, corner, data, walk):
    """The figures of the middle cell from the waves of its chain."""
    cell, vdd = family.cell, corner.vdd
    variables = family.variables
    times = data["time"]
    half = vdd * DELAY_THRESHOLD
    passing = set(pass_pins(cell))
    state = 0
    delays, gate_charges, pass_charges, loads = [], [], [], []
    for step, position in enumerate(walk):
        start = (PERIOD_NS * (step + 1)) * 1e-9
        end = start + PERIOD_NS * 1e-9
        first_state = assignment(family, state)
        state ^= 1 << position
        second_state = assignment(family, state)
        before, after = (arcs_module.pin_values(cell, first_state), arcs_module.pin_values(cell, second_state))
        label = transition_label(variables, position, after)
        levels_before = arcs_module.outputs_at(cell, first_state)
        levels_after = arcs_module.outputs_at(cell, second_state)

        # every output must settle at its new level within the period
        for output in cell.outputs:
            final = value_at(times, data[f"v({probe(output)})"], end)
            if abs(final - vdd * levels_after[output]) > SETTLED * vdd:
                raise CompareError(f"{cell.name} at {corner.name}: {output} ends {label} at {final:.3f} V, not "
                                   f"{vdd * levels_after[output]:.2f} V, within the {PERIOD_NS:g} ns period")

        # delay from every pin that switches to every output that switches, with the pin's slew and the
        # output's load, by which one arc can be set against the Liberty table
        for output in cell.outputs:
            if levels_before[output] == levels_after[output]:
                continue
            ends = [t for t in crossings(times, data[f"v({probe(output)})"], half) if start <= t < end]
            if not ends:
                raise CompareError(f"{cell.name} at {corner.name}: {output} does not cross half of VDD {label}")
            load = abs(integral(times, data[f"i(vm_{output.lower()})"], start, end)) / vdd * 1e15
            for pin in variables[position].pins:
                begins = [t for t in crossings(times, data[f"v({probe(pin)})"], half) if start <= t < end]
                if not begins:
                    raise CompareError(f"{cell.name} at {corner.name}: {pin} does not cross half of VDD {label}")
                delays.append({"value": (ends[-1] - begins[-1]) * 1e12, "pin": pin, "output": output,
                               "transition": label, "rises": bool(levels_after[output]),
                               "side": [[name, value] for name, value in second_state
                                        if name != variables[position].name],
                               "slew_ps": slew(times, data[f"v({probe(pin)})"], vdd, start, end) * 1e12,
                               "load_ff": load})

        # charge through each pin in the period
        for pin in cell.inputs:
            charge = integral(times, data[f"i(vm_{pin.lower()})"], start, end)
            if pin in passing:
                pass_charges.append({"value": abs(charge) * 1e15, "pin": pin, "transition": label})
            elif before[pin] != after[pin]:
                gate_charges.append({"value": abs(charge) / vdd * 1e15, "pin": pin, "transition": label})
        for output in cell.outputs:
            if levels_before[output] != levels_after[output]:
                charge = integral(times, data[f"i(vm_{output.lower()})"], start, end)
                loads.append({"value": abs(charge) / vdd * 1e15, "pin": output, "transition": label})

    # energy over the whole walk
    start, end = PERIOD_NS * 1e-9, PERIOD_NS * (len(walk) + 1) * 1e-9
    supply = -vdd * integral(times, data["i(vvdd_mid)"], start, end)
    delivered = sum(integral(times, product(data[f"v({probe(pin)})"], data[f"i(vm_{pin.lower()})"]), start, end)
                    for pin in sorted(passing))
    passed_on = sum(integral(times, product(data[f"v({probe(output)})"], data[f"i(vm_{output.lower()})"]), start, end)
                    for output in cell.outputs)
    duration = end - start
    return {
        "cell": cell.name,
        "corner": corner.name,
        "transitions": len(walk),
        "delay": worst(delays),
        "gate": worst(gate_charges),
        "pass": worst(pass_charges) if pass_charges else None,
        "load": worst(loads),
        "supply_uw": supply / duration * 1e6,
        "pass_uw": delivered / duration * 1e6,
        "passed_on_uw": passed_on / duration * 1e6,
        "power_uw": (supply + delivered - passed_on) / duration * 1e6,
    }


def product(first, second):
    return [a * b for a, b in zip(first, second)]


def assignment(family, state):
    """The middle cell's variables in a state of the walk, with CO_N of the CMOS sum as the carry stage
    drives it, the complement of the majority of A, B and C."""
    found = tuple((v.name, state >> i & 1) for i, v in enumerate(family.variables))
    if family.carried:
        found += (("CO_N", 0 if bin(state & 7).count("1") >= 2 else 1),)
    return found


def transition_label(variables, position, after):
    held = " ".join(f"{v.name}={after[v.pins[0]]}" for i, v in enumerate(variables) if i != position)
    edge = "rise" if after[variables[position].pins[0]] else "fall"
    return f"on {variables[position].name} {edge}" + (f" at {held}" if held else "")


# runs

def families(corner, netlists, pdk_root=None):
    from arquet.cells.kit import kit_cells

    found = [Family(CELLS[name](), Path(netlists[name])) for name in SUMS]
    kit = kit_cells(corner, (KIT_XOR,), pdk_root)[KIT_XOR]
    return found + [Family(kit, Path(netlists[KIT_XOR]))]


def run_one(family, corner, netlists, folder, pdk_root=None):
    text, columns, walk = bench(family, corner, netlists, pdk_root)
    title = f"{family.name} chain at {corner.name}"
    log = run_batch(text, folder, title, pdk_root)
    parse(log, [], title)
    return analyse(family, corner, read_waves(Path(folder) / "waves.txt", columns), walk)


def sizes(names, pdk_root=None):
    """The area of each cell in um2, from the project's LEF or the kit's."""
    from arquet.cells.kit import kit_size
    from arquet.views.library import lef_width

    height = Template.load(RuleTable.load()).height
    found = {}
    for name in names:
        if name in CELLS:
            found[name] = lef_width(ROOT / "lef" / f"{name}.lef") * height
        else:
            width, kit_height = kit_size(name, pdk_root)
            found[name] = width * kit_height
    return found


def device_counts(cell):
    return {"p": sum(d.kind == "pmos" for d in cell.devices), "n": sum(d.kind == "nmos" for d in cell.devices)}


def run_comparison(corners, build, jobs=None, pdk_root=None):
    """Every family at every corner, as {corner: {cell: figures}}."""
    build = Path(build)
    extracted = build / "extracted"
    netlists = {name: extracted / f"{name}.spice" for name in FAMILIES + (DUAL_DRIVER, SINGLE_DRIVER)}
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        raise CompareError(f"extracted netlists are missing: {', '.join(missing)}; run signoff extract first")
    work = [(family, corner) for corner in corners for family in families(corner, netlists, pdk_root)]

    def time_one(item):
        family, corner = item
        return run_one(family, corner, netlists, build / "compare" / f"{family.name}_{corner.name}", pdk_root)

    results = processes.parallel(time_one, work, jobs or processes.cores())
    areas = sizes(FAMILIES, pdk_root)
    cells = {family.name: family.cell for family, _ in work}
    table = {}
    for (family, corner), result in zip(work, results):
        result["area_um2"] = areas[family.name]
        result["devices"] = device_counts(cells[family.name])
        table.setdefault(corner.name, {})[family.name] = result
    for rows in table.values():
        normalise(rows)
    return table


def normalise(rows):
    """Area and power-delay product of each row over those of the CMOS sum."""
    reference = rows[REFERENCE]
    for row in rows.values():
        row["area_ratio"] = row["area_um2"] / reference["area_um2"]
        row["pdp_ratio"] = (row["delay"]["value"] * row["power_uw"]) / (reference["delay"]["value"]
                                                                        * reference["power_uw"])
    return rows


# results page

COLUMNS = ("family", "cell", "gate input capacitance (fF)", "pass input charge (fC)", "load capacitance (fF)",
           "P / N", "area (um2)", "area over static CMOS", "delay (ps)", "power (uW)",
           "power-delay product over static CMOS")
METRICS = (("delay", lambda row: row["delay"]["value"], "{:.0f} ps"),
           ("power", lambda row: row["power_uw"], "{:.2f} uW"),
           ("power-delay product", lambda row: row["pdp_ratio"], None),
           ("area", lambda row: row["area_um2"], "{:.1f} um2"))


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def table_rows(rows):
    found = []
    for name in FAMILIES:
        row = rows[name]
        passing = row["pass"]
        found.append([TITLES[name], name, f"{row['gate']['value']:.2f}",
                      f"{passing['value']:.2f}" if passing else "none", f"{row['load']['value']:.2f}",
                      f"{row['devices']['p']}/{row['devices']['n']}", f"{row['area_um2']:.2f}",
                      f"{row['area_ratio']:.2f}", f"{row['delay']['value']:.0f}", f"{row['power_uw']:.2f}",
                      f"{row['pdp_ratio']:.2f}"])
    return found


def answer(corner, rows):
    """Which sum wins on each figure at the corner, and by how much over the next best."""
    groups, sentences = {}, []
    for title, value, shown in METRICS:
        ranked = sorted(SUMS, key=lambda name: (value(rows[name]), SUMS.index(name)))
        best, second = ranked[0], ranked[1]
        groups.setdefault(best, []).append(title)
        figure = f", {shown.format(value(rows[best]))}," if shown else ""
        sentences.append(f"The {title} of the {TITLES[best]} sum{figure} is "
                         f"{value(rows[best]) / value(rows[second]):.2f} times that of {TITLES[second]}, the next best.")
    wins = [f"the {TITLES[name]} sum wins on {joined(titles)}" for name, titles in groups.items()]
    xor = rows[KIT_XOR]
    return " ".join([f"At {corner}, {', and '.join(wins)}."] + sentences + [
        f"One sg13g2_xor2_1 of the kit, half of a single-rail sum, takes {xor['delay']['value']:.0f} ps and "
        f"{xor['power_uw']:.2f} uW in the same bench."])


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def page(table, corners):
    lines = ["The sum circuits of Table I on SG13G2", "=====================================", "",
             ".. Generated by arquet compare sum from its runs at typ and slow; do not edit.", "",
             "Each sum sits in a chain of three like cells, so that its load is the input of a like cell as in Lai "
             "and Hwang's DCVSPG paper, section III. Each cell's outputs drive the A pins of the next, and every "
             "other input of every cell is driven by arq_drbuf_1, for a dual-rail pair, or arq_buf_1, for a single "
             "pin. CO_N of the static CMOS sum comes from a mirror carry stage on the same A, B and C, written into "
             "the bench, so that the sum sees the real arrival of its carry. Every cell is the extracted netlist of "
             "``signoff extract``. The inputs of the middle cell step through every single-input transition, "
             f"{len(transitions(3))} for a sum and {len(transitions(2))} for the kit's XOR2, one every "
             f"{PERIOD_NS:g} ns, which is 500 MHz, and every figure is the middle cell's, from the run "
             "``arquet compare sum``.", "",
             "The gate input capacitance is the largest charge over swing through a pin that reaches only gates, "
             "and the pass input charge the largest charge through a pin that passes data. The load capacitance is "
             "the largest charge over swing that the outputs hand to the next cell. The delay is the worst from the "
             "50% crossing of any input pin that switches to the last 50% crossing of any output that switches. The "
             "power is the middle cell's supply power, plus the energy delivered into its pass-data pins, less the "
             "energy it passes on to the next cell, over the whole sequence. Areas come from the LEF.", ""]
    for corner in corners:
        rows = table[corner.name]
        title = f"Results at {corner.name}, {corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C"
        lines += [title, "-" * len(title), ""]
        lines += list_table(list(COLUMNS), table_rows(rows))
        lines += ["The worst delay of each cell comes from the transition below.", ""]
        lines += list_table(["cell", "from", "to", "transition"],
                            [[name, rows[name]["delay"]["pin"], rows[name]["delay"]["output"],
                              rows[name]["delay"]["transition"]] for name in FAMILIES])
    lines += ["Answer", "------", ""]
    lines += [" ".join(answer(corner.name, table[corner.name]) for corner in corners), ""]
    lines += ["The paper at 0.5 um", "-------------------", "",
              "Table I of the paper, for the static sums, is printed here as context and is no pass mark. Its load "
              "capacitance equals its gate input capacitance, and its power-delay product is normalised to static "
              "CMOS as here.", ""]
    lines += list_table(["family", "gate input capacitance (fF)", "load capacitance (fF)", "P / N",
                         "area over static CMOS", "delay (ps)", "power (uW)", "power-delay product over static CMOS"],
                        [[TITLES[name], str(paper["gate_ff"]), str(paper["load_ff"]), paper["pn"],
                          f"{paper['area']:.2f}", str(paper["delay_ps"]), str(paper["power_uw"]), f"{paper['pdp']:.2f}"]
                         for name, paper in PAPER.items()])
    return "\n".join(lines).rstrip("\n") + "\n"

