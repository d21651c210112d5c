import os
import re
from dataclasses import dataclass
from pathlib import Path

from arquet.circuit import Cell, Device, Port
from arquet.functions import FunctionError, evaluate, parse, pins
from arquet.liberty import check_units, liberty_list, liberty_number, read_liberty
from arquet.sim.arcs import arcs, pin_values
from arquet.sim.grid import NOMINAL_LOAD_FF, NOMINAL_SLEW_NS
from arquet.sim.measure import SimError
from arquet.views.cdl import MODELS

# the kit cells of like function that the library page sets beside arquet's
KIT_CELLS = ("sg13g2_and2_1", "sg13g2_xor2_1", "sg13g2_a21o_1", "sg13g2_buf_1", "sg13g2_inv_1")
LIBRARY = "sg13g2_stdcell"

KINDS = {model: (kind, prefix) for kind, (prefix, model) in MODELS.items()}
SUPPLIES = {"VDD": "power", "VSS": "ground"}
PIN_INFO = {"I": "input", "O": "output"}
SENSES = ("positive_unate", "negative_unate", "non_unate")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?\Z", re.IGNORECASE)
POWER_UNITS = {"pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9}
MACRO_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")


class KitError(SimError):
    pass


@dataclass(frozen=True)
class KitDevice(Device):
    """A device of a kit cell at its drawn size. Its units stay 0, so no arquet view can be written from it."""
    width_um: float = 0.0
    length_um: float = 0.0


def kit_folder(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / LIBRARY


def spice_number(text, what):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise KitError(f"{what}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {what} {path}: {error}") from None


# schematic

def statements(text):
    """Lines of a SPICE or CDL file with their continuations joined, each with its first line number."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        else:
            found.append((number, line))
    return found


def read_cdl(path, names):
    """Ports, pin types and devices of the named subcircuits of a CDL file."""
    found, current = {}, None
    for number, line in statements(read_text(path, "the kit's CDL")):
        words = line.split()
        where = f"{path}:{number}"
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            if len(words) < 2:
                raise KitError(f"{where}: .SUBCKT without a name")
            current = None
            if words[1] in names:
                if words[1] in found:
                    raise KitError(f"{where}: {words[1]} is defined twice")
                current = found[words[1]] = {"ports": words[2:], "types": {}, "devices": []}
        elif head == ".ENDS":
            current = None
        elif current is None:
            continue
        elif head == "*.PININFO":
            for item in words[1:]:
                pin, _, kind = item.partition(":")
                if not kind:
                    raise KitError(f"{where}: cannot read the pin type {item!r}")
                current["types"][pin] = kind.upper()
        elif head.startswith("M"):
            current["devices"].append(cdl_device(words, where))
        elif not head.startswith("*"):
            raise KitError(f"{where}: cannot read {line.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise KitError(f"{path} has no subcircuit {', '.join(missing)}")
    return found


def cdl_device(words, where):
    if len(words) < 6:
        raise KitError(f"{where}: a device needs drain, gate, source, body and model")
    instance, drain, gate, source, body, model = words[:6]
    if model not in KINDS:
        raise KitError(f"{where}: {instance} is a {model}, not an sg13_lv device")
    kind, prefix = KINDS[model]
    if not instance.upper().startswith(prefix):
        raise KitError(f"{where}: an {model} named {instance} does not start with {prefix}")
    parameters = {}
    for item in words[6:]:
        key, equals, value = item.partition("=")
        if not equals:
            raise KitError(f"{where}: cannot read the parameter {item!r}")
        parameters[key.lower()] = spice_number(value, f"{where}: {key}")
    for key in ("w", "l"):
        if key not in parameters:
            raise KitError(f"{where}: {instance} has no {key}")
    if parameters.get("m", 1) != 1:
        raise KitError(f"{where}: {instance} has m={parameters['m']:g}, and only single devices are read")
    device = KitDevice(instance[len(prefix):], kind, drain, gate, source, 0,
                       round(parameters["w"] * 1e6, 6), round(parameters["l"] * 1e6, 6))
    if body != device.body:
        raise KitError(f"{where}: {instance} has its body on {body}, not {device.body}")
    return device


# liberty

def liberty_path(corner, pdk_root=None):
    """The kit's Liberty file of a corner, by the corner's library name."""
    return kit_folder(pdk_root) / "lib" / f"{LIBRARY}_{corner.library_name}.lib"


def read_kit_liberty(path):
    """The library group of a kit Liberty file."""
    try:
        return read_liberty(path)
    except SimError as error:
        raise KitError(str(error)) from None


def check_corner(top, corner):
    """The kit library must be characterised at the corner's supply and temperature."""
    for key, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        found = liberty_number(top.value(key), top, None)
        if abs(found - value) > 1e-9:
            raise KitError(f"{top.where()}: {key} is {found:g}, but the corner {corner.name} is at {value:g}")


def kit_corner_liberty(corner, names=KIT_CELLS, pdk_root=None):
    path = liberty_path(corner, pdk_root)
    if not path.is_file():
        raise KitError(f"the kit has no Liberty file {path.name} for the corner {corner.name} in {path.parent}")
    top = read_kit_liberty(path)
    check_corner(top, corner)
    check_units(top)
    return top


def text_value(group, key):
    return group.value(key).strip()


# cell descriptions

def describe(name, schematic, library):
    """A kit cell as the characteriser sees it: ports and devices from the CDL, pin directions and
    functions from the Liberty, with the CDL's pin types checked against the Liberty's."""
    group = library.child("cell", name)
    ports, functions = [], {}
    for pin in schematic["ports"]:
        kind = schematic["types"].get(pin)
        if kind is None:
            raise KitError(f"{name}: the CDL gives no pin type for {pin}")
        found = group.children("pin", pin)
        if not found:
            if kind != "B" or pin not in SUPPLIES:
                raise KitError(f"{name}: {pin} is in the CDL but not in the Liberty")
            ports.append(Port(pin, "inout", SUPPLIES[pin]))
            continue
        direction = text_value(found[0], "direction")
        if PIN_INFO.get(kind) != direction:
            raise KitError(f"{name}: the CDL makes {pin} {kind}, the Liberty {direction}")
        ports.append(Port(pin, direction))
        if direction == "output":
            functions[pin] = text_value(found[0], "function")
    listed = [pin.names[0] for pin in group.children("pin") if pin.names]
    strangers = [pin for pin in listed if pin not in schematic["ports"]]
    if strangers:
        raise KitError(f"{name}: the Liberty has pins {', '.join(strangers)} that the CDL lacks")
    if sorted(port.use for port in ports if port.use != "signal") != ["ground", "power"]:
        raise KitError(f"{name}: the CDL does not give VDD and VSS")
    cell = Cell(name, ports, schematic["devices"], functions, about=f"the kit's {name}")
    try:
        for output in cell.outputs:
            strangers = sorted(pins(parse(functions[output])) - set(cell.inputs))
            if strangers:
                raise KitError(f"{name}: the function of {output} uses {', '.join(strangers)}")
    except FunctionError as error:
        raise KitError(f"{name}: {error}") from None
    return cell


def kit_cells(corner, names=KIT_CELLS, pdk_root=None, library=None):
    """Descriptions of kit cells from the kit's CDL and from its Liberty file at a corner."""
    schematic = read_cdl(kit_folder(pdk_root) / "cdl" / f"{LIBRARY}.cdl", names)
    library = library or kit_corner_liberty(corner, names, pdk_root)
    return {name: describe(name, schematic[name], library) for name in names}


def kit_size(name, pdk_root=None, path=None):
    """Width and height in um of a kit cell's macro in the kit's LEF."""
    path = Path(path or kit_folder(pdk_root) / "lef" / f"{LIBRARY}.lef")
    text = read_text(path, "the kit's LEF")
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{path} has no macro {name}")
    size = MACRO_SIZE.search(match.group(1))
    if not size:
        raise KitError(f"{path}: the macro {name} has no SIZE")
    return spice_number(size.group(1), f"{path}: {name} width"), spice_number(size.group(2), f"{path}: {name} height")


# arcs

def condition(cell, text, where):
    try:
        tree = parse(text)
    except FunctionError as error:
        raise KitError(f"{where}: {error}") from None
    strangers = sorted(pins(tree) - set(cell.inputs))
    if strangers:
        raise KitError(f"{where}: the condition {text!r} uses {', '.join(strangers)}, which are not inputs")
    return tree


def holds(cell, tree, pin, state):
    values = pin_values(cell, state)
    if pin in pins(tree):
        raise KitError(f"{cell.name}: a condition of an arc from {pin} names {pin} itself")
    return bool(evaluate(tree, values))


def selected(cell, pin, groups, states, what):
    """The groups of one pin that describe the given states, each with the states in which its condition
    holds, and the pin's default group. A pin with conditional groups may keep one plain group aside as
    its default arc, and a pin without them has one plain group for every state."""
    conditional = [group for group in groups if group.values("when", required=False)]
    plain = [group for group in groups if not group.values("when", required=False)]
    if not conditional:
        if len(plain) != 1:
            raise KitError(f"{cell.name}: the kit Liberty has {len(plain)} {what} groups from {pin}, not one")
        return [(plain[0], set(states))], None
    if len(plain) > 1:
        raise KitError(f"{cell.name}: the kit Liberty has {len(plain)} default {what} groups from {pin}, not one")
    found = []
    for group in conditional:
        tree = condition(cell, group.value("when"), group.where())
        found.append((group, {state for state in states if holds(cell, tree, pin, state)}))
    return found, (plain[0] if plain else None)


def matched_arcs(cell, library_cell):
    """The kit Liberty's timing groups of each of the characteriser's arcs. The Liberty must time the
    same pins to the same outputs with the same senses in the same states. Its default arc of a pin
    with conditional arcs is set aside, once its sense is checked to sum up theirs."""
    ours = arcs(cell)
    groups = {}
    for output in cell.outputs:
        for timing in library_cell.child("pin", output).children("timing"):
            if timing.values("timing_type", required=False) and timing.value("timing_type") != "combinational":
                raise KitError(f"{timing.where()}: {cell.name} has a {timing.value('timing_type')} arc")
            groups.setdefault((timing.value("related_pin"), output), []).append(timing)
    pairs = list(dict.fromkeys((arc.pin, arc.output) for arc in ours))
    for pin, output in groups:
        if (pin, output) not in pairs:
            raise KitError(f"{cell.name}: the kit Liberty times {pin} to {output}, and the characteriser does not")

    found = {}
    for pin, output in pairs:
        if (pin, output) not in groups:
            raise KitError(f"{cell.name}: the characteriser times {pin} to {output}, and the kit Liberty does not")
        senses = {state: arc.sense for arc in ours if (arc.pin, arc.output) == (pin, output) for state in arc.states}
        chosen, default = selected(cell, pin, groups[(pin, output)], senses, "timing")
        covered = {}
        for group, states in chosen:
            sense = group.value("timing_sense")
            if sense not in SENSES:
                raise KitError(f"{group.where()}: cannot read the timing sense {sense!r}")
            if not states:
                raise KitError(f"{group.where()}: the arc from {pin} to {output} holds in no state in which "
                               f"{pin} switches {output}")
            for state in states:
                if state in covered:
                    raise KitError(f"{group.where()}: two arcs from {pin} to {output} hold in one state")
                if senses[state] != sense:
                    raise KitError(f"{group.where()}: the arc from {pin} to {output} is {sense}, and the "
                                   f"characteriser's is {senses[state]}")
                covered[state] = group
        if set(covered) != set(senses):
            raise KitError(f"{cell.name}: the kit Liberty's arcs from {pin} to {output} leave out states in "
                           f"which {pin} switches {output}")
        if default is not None:
            kinds = set(senses.values())
            expected = kinds.pop() if len(kinds) == 1 else "non_unate"
            if default.value("timing_sense") != expected:
                raise KitError(f"{default.where()}: the default arc from {pin} to {output} is "
                               f"{default.value('timing_sense')}, not {expected}")
        for arc in ours:
            if (arc.pin, arc.output) == (pin, output):
                found[arc.key] = list(dict.fromkeys(covered[state] for state in arc.states))
    return found


def matched_power(cell, library_cell, arc):
    """The kit Liberty's internal_power groups of the arc's pin whose condition holds in its states."""
    groups = [group for group in library_cell.child("pin", arc.output).children("internal_power")
              if group.values("related_pin", required=False) and group.value("related_pin") == arc.pin]
    if not groups:
        raise KitError(f"{cell.name}: the kit Liberty has no internal power from {arc.pin} to {arc.output}")
    chosen, _ = selected(cell, arc.pin, groups, arc.states, "internal_power")
    found = [group for group, states in chosen if states]
    if not found:
        raise KitError(f"{cell.name}: no internal power group of {arc.pin} holds in the states of its arc to "
                       f"{arc.output}")
    return found


# figures at the nominal point

def bracket(values, point, what):
    for index in range(len(values) - 1):
        low, high = values[index], values[index + 1]
        if low <= point <= high and high > low:
            return index, (point - low) / (high - low)
    raise KitError(f"{what}: {point:g} lies outside the index {values[0]:g} to {values[-1]:g}, and the page "
                   f"does not extrapolate")


def interpolated(table, templates, variables, slew_ns=NOMINAL_SLEW_NS, load_pf=NOMINAL_LOAD_FF / 1000):
    """A table at one slew and load, interpolated bilinearly between its entries as timing tools do."""
    if not table.names or table.names[0] not in templates:
        raise KitError(f"{table.where()}: {table.title()} names no template of the library")
    template = templates[table.names[0]]
    found = tuple(template.value(f"variable_{number}") for number in (1, 2))
    if set(found) != set(variables):
        raise KitError(f"{template.where()}: {template.title()} varies {' and '.join(found)}, not "
                       f"{' and '.join(variables)}")
    indices = []
    for key in ("index_1", "index_2"):
        owner = table if table.values(key, required=False) else template
        indices.append(liberty_list(owner, key))
    rows, line = table.values("values")
    values = [[liberty_number(item, table, line) for item in text.split(",")] for text in rows]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise KitError(f"{table.where(line)}: {table.title()} is not {len(indices[0])} by {len(indices[1])}")
    point = {variables[0]: slew_ns, variables[1]: load_pf}
    (row, row_share), (column, column_share) = (bracket(indices[number], point[found[number]], table.where())
                                                for number in (0, 1))
    upper = values[row][column] + (values[row][column + 1] - values[row][column]) * column_share
    lower = values[row + 1][column] + (values[row + 1][column + 1] - values[row + 1][column]) * column_share
    return upper + (lower - upper) * row_share


def one_table(group, kind):
    tables = group.children(kind)
    if len(tables) != 1:
        raise KitError(f"{group.where()}: {group.title()} has {len(tables)} {kind} tables, not one")
    return tables[0]


def liberty_figures(cell, top):
    """The kit Liberty's own figures of a cell at the nominal point, arc by arc in the characteriser's
    arcs, in the units of the library page: fF, ps, fJ and pW."""
    group = top.child("cell", cell.name)
    templates = {item.names[0]: item for kind in ("lu_table_template", "power_lut_template")
                 for item in top.children(kind) if item.names}
    unit = top.value("leakage_power_unit").strip().lower()
    if not unit.startswith("1") or unit[1:] not in POWER_UNITS:
        raise KitError(f"{top.where()}: cannot read the leakage power unit {unit!r}")
    if top.value("voltage_unit").strip() != "1V":
        raise KitError(f"{top.where()}: the energies are read in 1V and 1pf units")

    capacitance = {}
    for pin in cell.inputs:
        pin_group = group.child("pin", pin)
        capacitance[pin] = liberty_number(pin_group.value("capacitance"), pin_group, None) * 1000
    timing = matched_arcs(cell, group)
    figures = []
    for arc in arcs(cell):
        entry = {"pin": arc.pin, "output": arc.output, "when": arc.when, "delay_ps": {}, "slew_ps": {}}
        for edge in ("rise", "fall"):
            entry["delay_ps"][edge] = max(interpolated(one_table(item, f"cell_{edge}"), templates,
                                                       DELAY_VARIABLES) for item in timing[arc.key]) * 1000
            entry["slew_ps"][edge] = max(interpolated(one_table(item, f"{edge}_transition"), templates,
                                                      DELAY_VARIABLES) for item in timing[arc.key]) * 1000
        entry["energy_fj"] = max(sum(interpolated(one_table(item, f"{edge}_power"), templates, POWER_VARIABLES)
                                     for edge in ("rise", "fall"))
                                 for item in matched_power(cell, group, arc)) * 1000
        figures.append(entry)
    leakage = liberty_number(group.value("cell_leakage_power"), group, None) * POWER_UNITS[unit[1:]]
    return {"area_um2": liberty_number(group.value("area"), group, None), "capacitance_ff": capacitance,
            "arcs": figures, "leakage_pw": leakage}
