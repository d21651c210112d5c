import random
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from arquet import ROOT, processes
from arquet.cells import CELLS
from arquet.circuit import SUPPLIES

RESULTS = ROOT / "build" / "demo" / "cla8" / "results" / "ihp-sg13g2" / "cla8" / "base"
DRIVER = "sg13g2_buf_2"
LOAD_PF = 0.005
TIMEOUT_S = 600
SEED = 1
SENSITISING_TRIES = 20000

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()\s]+)\s*\)")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", re.M)
POINT = re.compile(r"^\s*(Startpoint|Endpoint): (\S+)", re.M)


class TimingError(RuntimeError):
    pass


@dataclass
class Block:
    """Instances and their pin connections, from a structural Verilog netlist."""
    instances: dict = field(default_factory=dict)

    def pins_on(self, net):
        return [(name, cell, pin) for name, (cell, pins) in self.instances.items()
                for pin, other in pins.items() if other == net]


def read_netlist(path, module):
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"netlist {path} is missing")
    text = path.read_text()
    match = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", text, re.S)
    if match is None:
        raise TimingError(f"{path} holds no module {module}")
    block = Block()
    body = re.sub(r"//.*", "", match.group(1))
    for cell, name, connections in INSTANCE.findall(body):
        if cell in ("input", "output", "wire", "inout", "assign"):
            continue
        pins = dict(CONNECTION.findall(connections))
        if not pins and connections.strip():
            raise TimingError(f"{path}: instance {name} of {cell} has connections that do not parse")
        block.instances[name] = (cell, pins)
    if not block.instances:
        raise TimingError(f"{path}: module {module} has no instance")
    return block


def read_spef_totals(path):
    """Each net's total capacitance in pF, by name."""
    return {net: entry["total"] for net, entry in read_spef(path).nets.items()}


def read_pin_capacitance(liberty):
    """Input pin capacitance in pF, by cell and pin, from a Liberty file."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise TimingError(f"Liberty {liberty} is missing")
    text = liberty.read_text()
    found = {}
    for cell_match in re.finditer(r"^\s*cell \((\w+)\) \{", text, re.M):
        end = text.find("\n  cell (", cell_match.end())
        body = text[cell_match.end():end if end > 0 else len(text)]
        for pin, pin_body in re.findall(r"pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
            value = re.search(r"\bcapacitance : ([0-9.eE+-]+);", pin_body)
            if value:
                found.setdefault(cell_match.group(1), {})[pin] = float(value.group(1))
    if not found:
        raise TimingError(f"{liberty} gives no pin capacitance")
    return found


def liberty_cells(liberty):
    """Cells of a Liberty file as circuit descriptions without devices: pins, directions and functions."""
    from arquet.circuit import Cell, Port

    liberty = Path(liberty)
    if not liberty.is_file():
        raise TimingError(f"Liberty {liberty} is missing")
    text = liberty.read_text()
    cells = {}
    starts = [match for match in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{', text, re.M)]
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        body = text[match.end():end]
        ports, functions = [], {}
        for pin, pin_body in re.findall(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{(.*?)\n\s*\}', body, re.S):
            direction = re.search(r'\bdirection\s*:\s*"?(\w+)', pin_body)
            if direction is None:
                continue
            ports.append(Port(pin, direction.group(1)))
            function = re.search(r'\bfunction\s*:\s*"([^"]*)"', pin_body)
            if function and direction.group(1) == "output":
                functions[pin] = function.group(1)
        cells[match.group(1)] = Cell(match.group(1), ports, functions=functions)
    if not cells:
        raise TimingError(f"{liberty} holds no cell")
    return cells


def pass_outputs(cell):
    """For each input pin that passes data through a device's source or drain, the outputs it reaches."""
    reached = {}
    for pin in cell.inputs:
        frontier, seen, outputs = [pin], {pin}, []
        while frontier:
            net = frontier.pop()
            for device in cell.devices:
                if net not in device.diffusion:
                    continue
                other = device.source if device.drain == net else device.drain
                if other in cell.outputs:
                    if other not in outputs:
                        outputs.append(other)
                elif other not in seen and other not in SUPPLIES and other not in cell.inputs:
                    seen.add(other)
                    frontier.append(other)
        if outputs:
            reached[pin] = outputs
    return reached


def pass_pin_loads(block, wires, pins):
    """The load that each net sees through the pass pins it drives, in pF, working back from the outputs.

    A pass pin carries the charge of the output that its pass devices join it to, so the net that
    drives it takes that output's whole load: its wiring, its pin capacitance and, in turn, what
    the output's own pass pins see. A pin that reaches several outputs takes the largest, since one
    path conducts at a time.
    """
    passing = {name: pass_outputs(CELLS[name]()) for name in CELLS}
    totals, added = {}, {}

    def total(net, trail=()):
        if net in trail:
            raise TimingError(f"pass pins form a loop through {net}")
        if net not in totals:
            extra = 0.0
            load = wires.get(net, 0.0)
            for name, cell, pin in block.pins_on(net):
                if cell not in CELLS or pin in CELLS[cell]().outputs:
                    continue
                load += pins.get(cell, {}).get(pin, 0.0)
                outputs = passing.get(cell, {}).get(pin)
                if outputs:
                    extra += max(total(block.instances[name][1][output], trail + (net,)) for output in outputs
                                 if output in block.instances[name][1])
            added[net] = extra
            totals[net] = load + extra
        return totals[net]

    nets = {net for _, pins_of in block.instances.values() for net in pins_of.values()}
    for net in sorted(nets):
        total(net)
    return {net: value for net, value in added.items() if value > 0}


@dataclass(frozen=True)
class TimedPath:
    start: str
    end: str
    arrival_ns: float
    report: str


def kit_liberty(corner, pdk_root):
    names = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}
    if corner.process not in names:
        raise TimingError(f"no kit Liberty for process {corner.process}")
    return (Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / f"sg13g2_stdcell_{names[corner.process]}.lib")


def sta_script(liberty, kit, netlist, module, spef, sdc, loads, through=None):
    lines = [f"read_liberty {library}" for library in ([liberty, kit] if liberty else [kit])]
    lines += [f"read_verilog {netlist}", f"link_design {module}",
             f"read_spef {spef}", f"read_sdc {sdc}",
             f"set_driving_cell -lib_cell {DRIVER} -pin X [all_inputs]",
             f"set_load {LOAD_PF} [all_outputs]"]
    for net, value in sorted(loads.items()):
        lines.append(f"set_load {value:.6g} [get_nets {{{net}}}]")
    selection = f" -through [get_pins {{{through}}}]" if through else ""
    lines += [f"report_checks -path_delay max -digits 4 -fields {{capacitance slew}}{selection}", "exit"]
    return "\n".join(lines) + "\n"


def run_sta(script, folder):
    program = shutil.which("sta")
    if program is None:
        raise TimingError("sta is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "timing.tcl").write_text(script)
    try:
        result = processes.run([program, "-no_init", "-no_splash", "-exit", "timing.tcl"], cwd=folder,
                               timeout=TIMEOUT_S)
    except processes.TimedOut:
        raise TimingError(f"sta ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "timing.log").write_text(log)
    if result.returncode != 0:
        raise TimingError(f"sta exits with {result.returncode}; see {folder / 'timing.log'}")
    return log


def worst_path(log):
    """The slowest path of an OpenSTA report, which must name its ends and arrival exactly once."""
    problems = [line for line in log.splitlines() if re.search(r"\b(Error|Warning)\b", line)]
    if problems:
        raise TimingError(f"sta reports: {problems[0].strip()}")
    points = dict(POINT.findall(log))
    arrivals = ARRIVAL.findall(log)
    # the arrival stands once on the path and once, negated, in the slack sum
    if set(points) != {"Startpoint", "Endpoint"} or len(arrivals) != 2:
        raise TimingError("the sta report has no single path with its start, end and arrival")
    if float(arrivals[0]) != -float(arrivals[1]):
        raise TimingError(f"the sta report gives two arrivals, {arrivals[0]} and {arrivals[1]} ns")
    return TimedPath(points["Startpoint"], points["Endpoint"], float(arrivals[0]), log)


# the path in ngspice

@dataclass
class Parasitics:
    nets: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)


def read_spef(path):
    """Every net's connections, capacitances and resistances, with names resolved."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"parasitics {path} are missing")
    text = path.read_text()
    for unit in ("*C_UNIT 1 PF", "*R_UNIT 1 OHM"):
        if unit not in text:
            raise TimingError(f"{path}: units are not {unit}")
    head, _, rest = text.partition("*PORTS")
    names = dict(re.findall(r"^(\*\d+) (\S+)\s*$", head, re.M))

    def name(token):
        base, colon, pin = token.partition(":")
        return names.get(base, base).replace("\\", "") + (colon + pin if colon else "")

    spef = Parasitics()
    for line in rest.split("*D_NET")[0].splitlines():
        parts = line.split()
        if len(parts) == 2:
            spef.ports[name(parts[0])] = parts[1]
    for block in re.findall(r"^\*D_NET (.*?)^\*END", text, re.M | re.S):
        lines = block.strip().splitlines()
        head = lines[0].split()
        net = name(head[0])
        try:
            total = float(head[1])
        except (IndexError, ValueError):
            raise TimingError(f"{path}: net {net} has no total capacitance that parses: {lines[0]!r}") from None
        entry = {"total": total, "conn": [], "cap": [], "res": []}
        section = None
        for line in lines[1:]:
            line = line.strip()
            if line in ("*CONN", "*CAP", "*RES"):
                section = line[1:].lower()
                continue
            if not line:
                continue
            parts = line.split()
            try:
                if section == "conn" and parts[0] in ("*I", "*P"):
                    entry["conn"].append((parts[0], name(parts[1])))
                elif section == "cap" and len(parts) == 3:
                    entry["cap"].append((name(parts[1]), None, float(parts[2])))
                elif section == "cap" and len(parts) == 4:
                    entry["cap"].append((name(parts[1]), name(parts[2]), float(parts[3])))
                elif section == "res" and len(parts) == 4:
                    entry["res"].append((name(parts[1]), name(parts[2]), float(parts[3])))
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise TimingError(f"{path}: net {net} has a line that does not parse: {line!r}") from None
        spef.nets[net] = entry
    if not spef.nets:
        raise TimingError(f"{path} holds no net")
    return spef


def node(text):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", text)


class Logic:
    """The block's cells in an order where each follows its drivers, with their functions."""

    def __init__(self, block, ports, library=None):
        from arquet.functions import evaluate
        from arquet.functions import function_tree

        self.evaluate = evaluate
        known, order = set(ports), []
        library = library or {name: make() for name, make in CELLS.items()}
        cells = {name: library[cell] for name, (cell, _) in block.instances.items() if cell in library}
        pending = [name for name in block.instances if name in cells and cells[name].outputs]
        while pending:
            ready = [name for name in pending
                     if all(block.instances[name][1].get(pin) in known for pin in cells[name].inputs)]
            if not ready:
                raise TimingError(f"{len(pending)} cells have an input that nothing drives, first {pending[0]}")
            for name in ready:
                cell, pins = cells[name], block.instances[name][1]
                outputs = [(pins[output], function_tree(cell, output)) for output in cell.outputs if output in pins]
                order.append(([(pin, pins[pin]) for pin in cell.inputs], outputs))
                known.update(net for net, _ in outputs)
                pending.remove(name)
        self.order = order

    def values(self, inputs):
        values = dict(inputs)
        for pins, outputs in self.order:
            known = {pin: values[net] for pin, net in pins}
            for net, tree in outputs:
                values[net] = self.evaluate(tree, known)
        return values


def bus_inputs(vector, width=8):
    """Port values of cla8 for the vector {A, B, CI}."""
    values = {"CI": vector & 1}
    for bit in range(width):
        values[f"A[{bit}]"] = vector >> (width + 1 + bit) & 1
        values[f"B[{bit}]"] = vector >> (1 + bit) & 1
    return values


def sensitising_vector(block, start, start_rises, end, end_rises, path_nets, width=8, tries=SENSITISING_TRIES,
                       library=None):
    """A vector, before the start port switches, whose switching moves the end as the path does.

    Vectors are tried in a fixed pseudo-random order, at most tries of them, and among those that
    switch the end to the path's edge the one that toggles most of the path's nets wins.
    """
    ports = list(bus_inputs(0, width))
    logic = Logic(block, ports, library)
    order = random.Random(SEED).sample(range(1 << (2 * width + 1)), min(tries, 1 << (2 * width + 1)))
    best = None
    for vector in order:
        before = bus_inputs(vector, width)
        if before[start] != (0 if start_rises else 1):
            continue
        first, second = logic.values(before), logic.values(dict(before, **{start: 1 - before[start]}))
        if first[end] == second[end] or second[end] != int(end_rises):
            continue
        toggled = sum(first.get(net) != second.get(net) for net in path_nets)
        if best is None or toggled > best[0]:
            best = (toggled, before)
            if toggled == len(path_nets):
                break
    if best is None:
        raise TimingError(f"no vector of {tries} moves {end} from {start} as the path does")
    return best[1], best[0]


def port_delay(log):
    """Arrival at the endpoint less arrival at the start port, in ns, from a full OpenSTA path report."""
    starts = re.findall(r"^\s+(?:[-0-9.]+\s+){3}([-0-9.]+) ([\^v]) \S+ \(in\)\s*$", log, re.M)
    ends = re.findall(r"^\s+(?:[-0-9.]+\s+){2}([-0-9.]+) ([\^v]) \S+ \(out\)\s*$", log, re.M)
    if len(starts) != 1 or len(ends) != 1:
        raise TimingError("the sta report has no single start port and end port with their times")
    return float(ends[0][0]) - float(starts[0][0]), starts[0][1] == "^", ends[0][1] == "^"


def path_pins(log):
    return re.findall(r"^\s+(?:[-0-9.]+\s+)+[\^v] (\S+/\S+) \((\w+)\)\s*$", log, re.M)


def block_deck(block, spef, corner, extracted, kit_spice, vector, start, start_rises, end, end_rises,
               pdk_root, stop_ns=10.0, edge_ns=1.0, ramp_ns=0.01, max_step_ps=5, levels=None):
    """The whole routed block in ngspice, every cell from its extracted netlist and every wire from SPEF."""
    from arquet.sim.deck import DeckError, number, subckt_ports

    vdd = corner.vdd
    used = sorted({cell for cell, _ in block.instances.values()})
    lines = [f"* cla8 routed, {start} {'rising' if start_rises else 'falling'} to {end} at {corner.name}"]
    lines += corner.models(pdk_root)
    lines.append(f".temp {number(corner.temp)}")
    kit_spice = Path(kit_spice)
    if not kit_spice.is_file():
        raise TimingError(f"the kit's cell netlists are missing: {kit_spice}")
    kit_text = kit_spice.read_text()
    ports = {}
    for cell in used:
        path = Path(extracted) / f"{cell}.spice"
        if cell in CELLS:
            if not path.is_file():
                raise TimingError(f"extracted netlist of {cell} is missing: {path}")
            lines.append(f'.include "{path}"')
            ports[cell] = subckt_ports(path.read_text(), cell)
        else:
            try:
                ports[cell] = subckt_ports(kit_text, cell)
            except DeckError:
                raise TimingError(f"{cell} is neither a cell of the library nor of the kit") from None
    lines.append(f'.include "{kit_spice}"')
    lines += [f"vvdd vdd 0 {number(vdd)}", "vvss vss 0 0"]

    # cells, each pin on its own node where the net has parasitics
    for name, (cell, pins) in sorted(block.instances.items()):
        nodes = []
        for port in ports[cell]:
            if port in ("VDD", "VSS"):
                nodes.append(port.lower())
            elif port not in pins:
                nodes.append(node(f"{name}:{port}:open"))
            elif pins[port] in spef.nets:
                nodes.append(node(f"{name}:{port}"))
            else:
                nodes.append(node(pins[port]))
        lines.append(f"x{name} {' '.join(nodes)} {cell}")

    # wires
    for net, entry in sorted(spef.nets.items()):
        for index, (first, second, value) in enumerate(entry["res"]):
            lines.append(f"r_{node(net)}_{index} {node(first)} {node(second)} {number(value)}")
        for index, (first, second, value) in enumerate(entry["cap"]):
            if value > 0:
                lines.append(f"c_{node(net)}_{index} {node(first)} {node(second) if second else 0} "
                             f"{number(value * 1e-12)}")

    # ports, driven through the kit's buffer and loaded alike
    for port, direction in sorted(spef.ports.items()):
        if direction == "O":
            lines.append(f"cload_{node(port)} {node(port)} 0 {number(LOAD_PF * 1e-12)}")
            continue
        source = node(port + ":source")
        lines.append(f"xdrive_{node(port)} {node(port)} {source} vdd vss {DRIVER}")
        level = vdd * vector[port]
        if port == start:
            low, high = (0, vdd) if start_rises else (vdd, 0)
            t0, t1 = edge_ns * 1e-9, (edge_ns + ramp_ns) * 1e-9
            lines.append(f"v_{source} {source} 0 pwl(0 {number(low)} {number(t0)} {number(low)} "
                         f"{number(t1)} {number(high)})")
        else:
            lines.append(f"v_{source} {source} 0 {number(level)}")

    # every net starts near its logic level, which settles the latches of the dual-rail cells at once
    for net, value in sorted((levels or {}).items()):
        if net in spef.nets:
            entry = spef.nets[net]
            names = {name for _, name in entry["conn"]}
            names |= {name for first, second, _ in entry["cap"] + entry["res"] for name in (first, second) if name}
        else:
            names = {net}
        for name in sorted(names):
            lines.append(f".nodeset v({node(name)})={number(vdd * value)}")

    half = number(vdd / 2)
    stop = stop_ns * 1e-9
    lines += [".option method=gear noinit", ".control", f"tran 1p {number(stop)} 0 {max_step_ps}p",
              f"meas tran m0 trig v({node(start)}) val={half} {'rise' if start_rises else 'fall'}=1 "
              f"targ v({node(end)}) val={half} {'rise' if end_rises else 'fall'}=1",
              f"meas tran m1 find v({node(end)}) at={number(stop - 1e-12)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


RATIO_LIMITS = (0.95, 1.20)


def check_ratio(sta_ns, spice_ns, limits=RATIO_LIMITS):
    """OpenSTA's delay over ngspice's, which must lie within the limits; a missing delay fails."""
    for what, value in (("OpenSTA", sta_ns), ("ngspice", spice_ns)):
        if value is None or not isinstance(value, (int, float)) or value != value or value <= 0:
            raise TimingError(f"the {what} delay of the path is missing or not positive: {value!r}")
    ratio = sta_ns / spice_ns
    low, high = limits
    passed = low - 1e-12 <= ratio <= high + 1e-12
    return ratio, passed


def run_spice(text, folder, pdk_root):
    from arquet.sim.measure import SimError, parse, run_batch

    try:
        log = run_batch(text, folder, "the block's path", pdk_root, TIMEOUT_S)
        return parse(log, ["m0", "m1"], str(folder))
    except SimError as error:
        raise TimingError(str(error)) from None


def time_block(folder, corners, pdk_root, results=RESULTS, module="cla8", extracted=None, sdc=None, own=True):
    """Worst path at every corner, with pass-pin loads on the project's cells, and the typical path in ngspice.

    own is False for the kit baseline, which the kit's Liberty and netlists describe alone.
    """
    folder = Path(folder)
    extracted = Path(extracted or ROOT / "build" / "extracted")
    sdc = Path(sdc or ROOT / "demo" / "cla8" / "constraint.sdc")
    netlist, spef_path = results / "6_final.v", results / "6_final.spef"
    block = read_netlist(netlist, module)
    wires = read_spef_totals(spef_path)
    found = {}
    for corner in corners:
        kit = kit_liberty(corner, pdk_root)
        liberty = ROOT / "lib" / f"arquet_{corner.library_name}.lib" if own else None
        loads = pass_pin_loads(block, wires, read_pin_capacitance(liberty)) if own else {}
        script = sta_script(liberty, kit, netlist, module, spef_path, sdc, loads)
        log = run_sta(script, folder / f"sta_{corner.name}")
        path = worst_path(log)
        delay, start_rises, end_rises = port_delay(log)
        found[corner.name] = {"path": path, "delay_ns": delay, "start_rises": start_rises,
                              "end_rises": end_rises, "loads": loads, "log": log}

    # the typical path in ngspice
    typical = next(corner for corner in corners if corner.process == "tt")
    entry = found[typical.name]
    library = {name: make() for name, make in CELLS.items()}
    library.update({name: cell for name, cell in liberty_cells(kit_liberty(typical, pdk_root)).items()
                    if name not in library})
    nets = [block.instances[pin.split("/")[0]][1][pin.split("/")[1]] for pin, _ in path_pins(entry["log"])]
    vector, toggled = sensitising_vector(block, entry["path"].start, entry["start_rises"], entry["path"].end,
                                         entry["end_rises"], nets, library=library)
    kit_spice = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    stop_ns = 1.0 + 2 * entry["delay_ns"] + 1.0
    levels = Logic(block, list(vector), library).values(vector)
    text = block_deck(block, read_spef(spef_path), typical, extracted, kit_spice, vector, entry["path"].start,
                      entry["start_rises"], entry["path"].end, entry["end_rises"], pdk_root, stop_ns=stop_ns,
                      levels=levels)
    values = run_spice(text, folder / "path_typ", pdk_root)
    expected = typical.vdd if entry["end_rises"] else 0.0
    if abs(values["m1"] - expected) > 0.1 * typical.vdd:
        raise TimingError(f"{entry['path'].end} ends at {values['m1']:.3f} V in ngspice, not {expected:.2f} V")
    spice_ns = values["m0"] * 1e9
    ratio, passed = check_ratio(entry["delay_ns"], spice_ns)
    return {"corners": found, "spice_ns": spice_ns, "ratio": ratio, "passed": passed, "vector": vector,
            "toggled": toggled, "path_nets": nets}
