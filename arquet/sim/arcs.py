import itertools
from dataclasses import dataclass

from arquet.circuit import SUPPLIES
from arquet.synth import minimal_cover, product_literals
from arquet.functions import evaluate, function_tree


class ArcError(ValueError):
    pass


@dataclass(frozen=True)
class Variable:
    """An input that switches as one: a dual-rail pair, or a single pin."""
    name: str
    pins: tuple

    def values(self, value):
        found = {self.pins[0]: value}
        if len(self.pins) == 2:
            found[self.pins[1]] = 1 - value
        return found


@dataclass(frozen=True)
class Event:
    """One switching of a variable, rising on its true pin, with the other variables held."""
    variable: str
    rising: bool
    side: tuple

    def label(self):
        held = " ".join(f"{name}={value}" for name, value in self.side)
        return f"{self.variable} {'rise' if self.rising else 'fall'}" + (f" at {held}" if held else "")


@dataclass(frozen=True)
class Arc:
    """A timing group: an input pin, an output, one sense and the side states its when allows."""
    pin: str
    output: str
    sense: str
    when: str
    states: tuple

    @property
    def key(self):
        return (self.pin, self.output, self.when)

    def pin_rises(self, output_rises):
        return output_rises == (self.sense == "positive_unate")


def variables(cell):
    found, paired = [], set()
    for true, complement in cell.pairs:
        found.append(Variable(true, (true, complement)))
        paired.update((true, complement))
    for pin in cell.inputs:
        if pin not in paired:
            found.append(Variable(pin, (pin,)))
    return found


def side_states(cell, variable):
    others = [v for v in variables(cell) if v.name != variable.name]
    for bits in itertools.product((0, 1), repeat=len(others)):
        yield tuple((v.name, bit) for v, bit in zip(others, bits))


def pin_values(cell, assignment):
    """Pin values of a legal input vector, from one value a variable."""
    lookup = {v.name: v for v in variables(cell)}
    values = {}
    for name, value in assignment:
        values.update(lookup[name].values(value))
    return values


def outputs_at(cell, assignment):
    values = pin_values(cell, assignment)
    return {output: evaluate(function_tree(cell, output), values) for output in cell.outputs}


def before_after(cell, event):
    start = 0 if event.rising else 1
    before = outputs_at(cell, event.side + ((event.variable, start),))
    after = outputs_at(cell, event.side + ((event.variable, 1 - start),))
    return before, after


def switching(cell, event):
    """Pin and output pairs that time this event, with the output's new value."""
    variable = next(v for v in variables(cell) if v.name == event.variable)
    before, after = before_after(cell, event)
    found = []
    for output in cell.outputs:
        if before[output] == after[output]:
            continue
        driving = cell.driving_pins(output)
        for pin in variable.pins:
            if pin in driving:
                found.append((pin, output, after[output]))
    return found


def when_text(cell, variable, states):
    names = [name for name, _ in states[0]] if states else []
    if not names:
        return ""
    rows = sorted(int("".join(str(value) for _, value in state), 2) for state in states)
    if len(rows) == 2 ** len(names):
        return ""
    terms = []
    for implicant in minimal_cover(rows, len(names)):
        literals = product_literals(implicant, names)
        terms.append("&".join(name if positive else f"!{name}" for name, positive in literals))
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" if "&" in term else term for term in terms)


def arcs(cell):
    """Timing groups of a cell, one per pin, output and sense, in port order."""
    found = []
    for output in cell.outputs:
        driving = cell.driving_pins(output)
        for variable in variables(cell):
            for pin in variable.pins:
                if pin not in driving:
                    continue
                by_sense = {}
                for side in side_states(cell, variable):
                    low = outputs_at(cell, side + ((variable.name, 0),))[output]
                    high = outputs_at(cell, side + ((variable.name, 1),))[output]
                    if low == high:
                        continue
                    pin_high_output = high if pin == variable.pins[0] else low
                    sense = "positive_unate" if pin_high_output else "negative_unate"
                    by_sense.setdefault(sense, []).append(side)
                if not by_sense:
                    continue
                for sense, states in sorted(by_sense.items()):
                    when = when_text(cell, variable, states) if len(by_sense) > 1 else ""
                    found.append(Arc(pin, output, sense, when, tuple(states)))
    order = {pin: index for index, pin in enumerate(cell.inputs)}
    outputs = {pin: index for index, pin in enumerate(cell.outputs)}
    return sorted(found, key=lambda a: (outputs[a.output], order[a.pin], a.sense))


def variable_of(cell, pin):
    for variable in variables(cell):
        if pin in variable.pins:
            return variable
    raise ArcError(f"{cell.name}: {pin} is not an input pin")


def event_for(cell, arc, side, output_rises):
    """The event that moves the arc's output in the given direction in one side state."""
    variable = variable_of(cell, arc.pin)
    pin_rises = arc.pin_rises(output_rises)
    rising = pin_rises if arc.pin == variable.pins[0] else not pin_rises
    return Event(variable.name, rising, side)


def charged_by_input(cell, output, assignment):
    """Whether a rising output is charged from an input pin through on nMOS devices, not from VDD."""
    values = pin_values(cell, assignment)
    values.update(outputs_at(cell, assignment))
    reached, frontier = {output}, [output]
    while frontier:
        net = frontier.pop()
        for device in cell.devices:
            if device.kind != "nmos" or net not in device.diffusion or values.get(device.gate) != 1:
                continue
            other = device.source if device.drain == net else device.drain
            if other in cell.inputs and values[other] == 1:
                return True
            if other not in reached and other not in SUPPLIES and other not in cell.outputs:
                reached.add(other)
                frontier.append(other)
    return False
