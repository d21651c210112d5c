import os
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from arquet.sim import arcs as arcs_module
from arquet.sim import waveform as waveform_module
from arquet.sim.grid import DELAY_THRESHOLD, MAX_STEP_PS, SLEW_HIGH, SLEW_LOW
from arquet.sim.spice import DeckError, net, number, pwl, subckt_ports

# edges follow the driver waveform, scaled so that 20% to 80% is the Liberty transition; the
# settling time counts from where the edge closes at the rail, well after its slow tail
EDGE_START_NS = 0.02
SETTLE_NS = 0.4
SETTLE_NS_PER_FF = 0.06

# a run that may end early stops at a breakpoint once it is past its default length and every output lies
# within this share of the supply of its rail; a window source, not the time, opens the breakpoint,
# because ngspice 45 drops a stop on the time that lies before the end of the previous run
SETTLED_BAND = 0.005
WINDOW = "window"

@dataclass(frozen=True)
class Transient:
    event: arcs_module.Event
    slew_ns: float
    load_ff: float
    settle_ns: float | None = None
    until_settled: bool = False

    @property
    def edge_ns(self):
        return waveform_module.driver().duration(self.slew_ns)

    @property
    def stop_ns(self):
        settle = SETTLE_NS if self.settle_ns is None else self.settle_ns
        return EDGE_START_NS + self.edge_ns + settle + SETTLE_NS_PER_FF * self.load_ff

    @property
    def earliest_stop_ns(self):
        """The end of a run of the default length, where a run that may end early ends if settled."""
        return EDGE_START_NS + self.edge_ns + SETTLE_NS + SETTLE_NS_PER_FF * self.load_ff

    def label(self):
        return f"{self.event.label()}, {number(self.slew_ns)} ns, {number(self.load_ff)} fF"


@dataclass(frozen=True)
class Measure:
    name: str
    run: int
    kind: str
    pin: str = ""
    output: str = ""
    rises: bool = False


@dataclass
class Deck:
    text: str
    measures: list = field(default_factory=list)
    runs: list = field(default_factory=list)

    def names(self):
        return [m.name for m in self.measures]

    @cached_property
    def by_run(self):
        found = {}
        for measure in self.measures:
            found.setdefault(measure.run, []).append(measure)
        return found

    def find(self, run, kind, pin=None, output=None):
        """The name of one run's measure of a kind, for a pin or an output where given."""
        for measure in self.by_run.get(run, []):
            if measure.kind == kind and pin in (None, measure.pin) and output in (None, measure.output):
                return measure.name
        raise DeckError(f"run {run} has no {kind} measure for {pin or 'any pin'} and {output or 'any output'}")

    def describe(self, name):
        """The measure and its run in words, for error messages."""
        measure = next((m for m in self.measures if m.name == name), None)
        if measure is None:
            return f"no measure {name}"
        run = self.runs[measure.run]
        where = run.label() if isinstance(run, Transient) else state_label(run)
        subject = {"delay": f"delay from {measure.pin} to {measure.output}",
                   "slew": f"slew of {measure.output}", "final": f"final level of {measure.output}",
                   "supply": "charge from VDD", "charge": f"charge through {measure.pin}",
                   "current": f"current of {measure.pin}", "end": "end of the run"}[measure.kind]
        return f"{subject}, {where}"


def state_label(assignment):
    return "state " + " ".join(f"{variable}={value}" for variable, value in assignment)


class DeckWriter:
    def __init__(self, cell, corner, netlist, pdk_root=None, max_step_ps=MAX_STEP_PS):
        self.cell = cell
        self.corner = corner
        self.netlist = os.path.abspath(netlist)
        self.pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
        self.max_step_ps = max_step_ps
        self.waveform = waveform_module.driver()
        self.measures = []
        self.taken = set()
        self.runs = []
        self.control = []
        self.windowed = False
        self.vdd = corner.vdd
        try:
            text = Path(self.netlist).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise DeckError(f"{cell.name}: cannot read the extracted netlist {self.netlist}: {error}") from None
        self.ports = subckt_ports(text, cell.name)
        missing = [p.name for p in cell.ports if p.name not in self.ports]
        if missing:
            raise DeckError(f"{cell.name}: the extracted netlist has no port {', '.join(missing)}")

    def measure(self, kind, statement, subject="", **fields):
        """One measure of the current run, named after its kind, subject and run."""
        run = len(self.runs) - 1
        name = "_".join(part for part in (kind, subject, str(run)) if part)
        if name in self.taken:
            raise DeckError(f"{self.cell.name}: two measures named {name} in run {run}")
        self.taken.add(name)
        self.measures.append(Measure(name, run, kind, **fields))
        self.control.append(statement.format(name=name))
        return name

    def begin(self, run, label):
        self.runs.append(run)
        self.control += ["", f"* run {len(self.runs) - 1}: {label}"]

    def hold(self, values):
        for pin in self.cell.inputs:
            level = self.vdd * values[pin]
            self.control.append(f"alter @v{net(pin)}[pwl] = {pwl([(0, level), (1, level)])}")

    def transient(self, run, capacitance=False):
        cell, event = self.cell, run.event
        self.begin(run, run.label() + (", pin charge" if capacitance else ""))
        start = 0 if event.rising else 1
        before = arcs_module.pin_values(cell, event.side + ((event.variable, start),))
        after = arcs_module.pin_values(cell, event.side + ((event.variable, 1 - start),))

        # stimulus
        for pin in cell.inputs:
            first, last = self.vdd * before[pin], self.vdd * after[pin]
            if first == last:
                points = [(0, first), (1, first)]
            else:
                edge = self.waveform.edge(run.slew_ns * 1e-9, EDGE_START_NS * 1e-9, first, last)
                points = [(0, first)] + edge + [(1, last)]
            self.control.append(f"alter @v{net(pin)}[pwl] = {pwl(points)}")
        for output in cell.outputs:
            self.control.append(f"alter cload_{net(output)} = {number(run.load_ff * 1e-15)}")
        stop = run.stop_ns * 1e-9
        if run.until_settled:
            self.windowed = True
            opens = run.earliest_stop_ns * 1e-9
            self.control.append(f"alter @v{WINDOW}[pwl] = {pwl([(0, 0), (opens, 0), (opens + 1e-12, 1), (1, 1)])}")
            self.control.append(self.stop_condition(run))
        self.control.append(f"tran 1p {number(stop)} 0 {self.max_step_ps}p")

        # timing
        half = number(self.vdd * DELAY_THRESHOLD)
        low, high = number(self.vdd * SLEW_LOW), number(self.vdd * SLEW_HIGH)
        switched = {}
        for pin, output, value in arcs_module.switching(cell, event):
            pin_edge = "rise" if after[pin] else "fall"
            out_edge = "rise" if value else "fall"
            switched[output] = value
            self.measure("delay", f"meas tran {{name}} trig v({net(pin)}) val={half} {pin_edge}=1 "
                         f"targ v({net(output)}) val={half} {out_edge}=last",
                         f"{net(pin)}_{net(output)}_{out_edge}", pin=pin, output=output, rises=bool(value))
        for output, value in switched.items():
            if value:
                first, second, edge = low, high, "rise"
            else:
                first, second, edge = high, low, "fall"
            self.measure("slew", f"meas tran {{name}} trig v({net(output)}) val={first} {edge}=last "
                         f"targ v({net(output)}) val={second} {edge}=last", f"{net(output)}_{edge}",
                         output=output, rises=bool(value))

        # the end of a run that may stop early is read from its last time point
        if run.until_settled:
            for output in cell.outputs:
                self.measure("final", f"let {{name}} = v({net(output)})[length(time) - 1]", net(output),
                             output=output)
                self.control.append(f"print {self.measures[-1].name}")
            self.measure("end", "let {name} = time[length(time) - 1]")
            self.control.append(f"print {self.measures[-1].name}")
            span = ""
        else:
            # ngspice cannot find a value at the very end of the run
            for output in cell.outputs:
                self.measure("final", f"meas tran {{name}} find v({net(output)}) at={number(stop - 1e-12)}",
                             net(output), output=output)
            span = f" from=0 to={number(stop)}"

        # charge
        self.measure("supply", f"meas tran {{name}} integ i(vvdd){span}")
        if capacitance:
            variable = arcs_module.variable_of(cell, event.variable)
            for pin in variable.pins:
                self.measure("charge", f"meas tran {{name}} integ i(v{net(pin)}){span}",
                             net(pin), pin=pin, rises=bool(after[pin]))
        if run.until_settled:
            self.control.append("delete all")
        self.control.append("destroy all")

    def stop_condition(self, run):
        """A breakpoint that ends the run once its window has opened and every output lies at its
        rail; a run that never meets it goes on to its full length."""
        _, after = arcs_module.before_after(self.cell, run.event)
        clauses = [f"when v({WINDOW}) > 0.5"]
        for output in self.cell.outputs:
            if after[output]:
                clauses.append(f"when v({net(output)}) > {number(self.vdd * (1 - SETTLED_BAND))}")
            else:
                clauses.append(f"when v({net(output)}) < {number(self.vdd * SETTLED_BAND)}")
        return "stop " + " ".join(clauses)

    def leakage(self, assignment):
        self.begin(assignment, "leakage in " + state_label(assignment))
        values = arcs_module.pin_values(self.cell, assignment)
        self.hold(values)
        self.control.append("op")
        for source in ["VDD"] + list(self.cell.inputs):
            name = self.measure("current", "let {name} = i(v" + net(source) + ")", net(source), pin=source)
            self.control.append(f"print {name}")
        self.control.append("destroy all")

    def write(self, title):
        cell = self.cell
        lines = [f"* {title}"]
        lines += self.corner.models(self.pdk_root)
        lines += [f".temp {number(self.corner.temp)}", f'.include "{self.netlist}"']
        lines.append(f"xcell {' '.join(net(p) for p in self.ports)} {cell.name}")
        lines += [f"vvdd vdd 0 {number(self.vdd)}", "vvss vss 0 0"]
        if self.windowed:
            lines.append(f"v{WINDOW} {WINDOW} 0 pwl(0 0 1 0)")
        for pin in cell.inputs:
            lines.append(f"v{net(pin)} {net(pin)} 0 pwl(0 0 1 0)")
        for output in cell.outputs:
            lines.append(f"cload_{net(output)} {net(output)} 0 1f")
        lines.append(".option method=gear noinit")
        lines.append(".control")
        lines += self.control
        lines += ["", "quit", ".endc", ".end"]
        return Deck("\n".join(lines) + "\n", list(self.measures), list(self.runs))
