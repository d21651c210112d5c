import json
import math
import re
from pathlib import Path

from arquet import ROOT
from arquet.sim.arcs import arcs
from arquet.sim.characterise import FORMAT, digest
from arquet.sim.grid import LOADS_FF, NOMINAL_LOAD_FF, NOMINAL_SLEW_NS, SLEWS_NS, at_nominal, corners as spec_corners
from arquet.sim.measure import SimError
from arquet.sim.waveform import driver
from arquet.views import liberty
from arquet.views.verilog import parse, render_condition

LIBRARY = "arquet"
DELAY_TEMPLATE = "delay_template_7x7"
ENERGY_TEMPLATE = "energy_template_7x7"
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)
LIBERTY_TOKEN = re.compile(r'\s+|\\[ \t]*\r?\n|/\*.*?\*/|"(?:[^"\\\n]|\\[ \t]*\r?\n|\\.)*"|[{}():;,]|(?:[^\s{}():;,"\\/]|/(?!\*))+',
                           re.DOTALL)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")
DELAY_TABLES = ("cell_rise", "cell_fall")
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def library_name(corner):
    return f"{LIBRARY}_{corner.library_name}"


def area_from_lef(path):
    try:
        match = SIZE.search(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise SimError(f"cannot read {path}: {error}") from None
    if not match:
        raise SimError(f"{path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def load_result(cell, corner, folder, netlist):
    path = Path(folder) / "result.json"
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SimError(f"{cell.name} has no characterisation at {corner.name}: {error}") from None
    if result.get("format") != FORMAT or result.get("cell") != cell.name or result.get("corner") != corner.name:
        raise SimError(f"{path} is not a characterisation of {cell.name} at {corner.name}")
    try:
        current = digest(netlist)
    except OSError as error:
        raise SimError(f"cannot read the extracted netlist of {cell.name}: {error}") from None
    if result.get("netlist_sha256") != current:
        raise SimError(f"{path} was made from another extracted netlist of {cell.name}")
    if result.get("driver_waveform") != [list(point) for point in driver().points]:
        raise SimError(f"{path} was made with another driver waveform than the sign-off configuration's")
    return result


def corner_table(corner):
    return {"name": corner.library_name, "process": corner.process, "voltage": corner.vdd,
            "temperature": corner.temp}


def templates(top):
    slews = '"' + ", ".join(liberty.significant(value, "slew") for value in SLEWS_NS) + '"'
    loads = '"' + ", ".join(liberty.significant(value / 1000, "load") for value in LOADS_FF) + '"'
    delay = top.add(liberty.Group("lu_table_template", DELAY_TEMPLATE))
    delay.set("variable_1", "input_net_transition")
    delay.set("variable_2", "total_output_net_capacitance")
    delay.call("index_1", slews)
    delay.call("index_2", loads)
    energy = top.add(liberty.Group("power_lut_template", ENERGY_TEMPLATE))
    energy.set("variable_1", "input_transition_time")
    energy.set("variable_2", "total_output_net_capacitance")
    energy.call("index_1", slews)
    energy.call("index_2", loads)


def characterised(group, cell, result):
    what = f"{cell.name} at {result['corner']}"
    leakage = result["leakage_nw"]
    position = 1
    mean = sum(state["value"] for state in leakage) / len(leakage)
    group.items.insert(position, ("simple", "cell_leakage_power", liberty.significant(mean, what)))
    for state in leakage:
        position += 1
        entry = liberty.Group("leakage_power")
        entry.set("value", liberty.significant(state["value"], what))
        entry.set("when", f'"{state["when"]}"')
        group.items.insert(position, ("group", entry))

    for pin, edges in result["capacitance_pf"].items():
        pin_group = group.find("pin", pin)
        pin_group.set("capacitance", liberty.significant(max(edges.values()), what))
        pin_group.set("rise_capacitance", liberty.significant(edges["rise"], what))
        pin_group.set("fall_capacitance", liberty.significant(edges["fall"], what))

    for output in cell.outputs:
        pin_group = group.find("pin", output)
        pin_group.set("max_capacitance", liberty.significant(LOADS_FF[-1] / 1000, what))
        entries = [entry for entry in result["groups"] if entry["output"] == output]
        for entry in entries:
            timing = pin_group.add(liberty.Group("timing"))
            timing.set("related_pin", f'"{entry["pin"]}"')
            timing.set("timing_sense", entry["sense"])
            timing.set("timing_type", "combinational")
            if entry["when"]:
                timing.set("when", f'"{entry["when"]}"')
            for key, edge, item in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                                    ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
                timing.add(liberty.Group(key, DELAY_TEMPLATE)).table("values", entry[edge][item], what)
        for entry in entries:
            power = pin_group.add(liberty.Group("internal_power"))
            power.set("related_pin", f'"{entry["pin"]}"')
            if entry["when"]:
                power.set("when", f'"{entry["when"]}"')
            for key, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                power.add(liberty.Group(key, ENERGY_TEMPLATE)).table("values", entry[edge]["energy"], what)


def liberty_text(cells, corner, results, areas):
    top = liberty.header(library_name(corner), corner_table(corner))
    top.set("default_max_transition", liberty.significant(SLEWS_NS[-1], "slew"))
    templates(top)
    for cell in cells:
        group = top.add(liberty.cell_group(cell, areas[cell.name]))
        if cell.name in results:
            characterised(group, cell, results[cell.name])
    return liberty.render_library(top)


def specify_lines(cell, typical, slow, slow_corner):
    """Module paths with min:typ:max delays, min and typ from the typical delays, max from the slow."""
    lines = []
    for (pin, output, when), (rise, fall) in typical.items():
        if (pin, output, when) not in slow:
            raise SimError(f"{cell.name}: the arc {pin} to {output} is missing at {slow_corner}")
        late_rise, late_fall = slow[(pin, output, when)]
        triples = [f"{fast:.3f}:{fast:.3f}:{late:.3f}" for fast, late in ((rise, late_rise), (fall, late_fall))]
        path = f"({pin} => {output}) = ({triples[0]}, {triples[1]});"
        if when:
            path = f"if ({render_condition(parse(when))}) {path}"
        lines.append(path)
    return lines


def nominal_delays(cell, result):
    """Rise and fall delay at the nominal point of each arc, as the Liberty file holds them."""
    what = f"{cell.name} at {result['corner']}"
    found = {}
    for entry in result["groups"]:
        found[(entry["pin"], entry["output"], entry["when"])] = tuple(
            float(liberty.significant(at_nominal(entry[edge]["delay"]), what)) for edge in ("rise", "fall"))
    return found


def specify(cell, typical, slow):
    """Module paths of a cell from its characterisation results at the typical and slow corners."""
    return specify_lines(cell, nominal_delays(cell, typical), nominal_delays(cell, slow), slow["corner"])


class LibertyGroup:
    def __init__(self, kind, names, source, line):
        self.kind = kind
        self.names = names
        self.source = source
        self.line = line
        self.attributes = []
        self.groups = []

    def where(self, line=None):
        return f"{self.source}:{line or self.line}"

    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def values(self, key, required=True):
        found = [entry for entry in self.attributes if entry[0] == key]
        if len(found) > 1:
            raise SimError(f"{self.where(found[1][2])}: {key} appears twice in {self.title()}")
        if not found:
            if required:
                raise SimError(f"{self.where()}: {self.title()} has no {key}")
            return None
        return found[0][1], found[0][2]

    def value(self, key):
        values, line = self.values(key)
        if len(values) != 1:
            raise SimError(f"{self.where(line)}: {key} of {self.title()} is not one value")
        return values[0]

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.names[:1] == [name])]

    def child(self, kind, name):
        found = self.children(kind, name)
        if not found:
            raise SimError(f"{self.where()}: {self.title()} has no {kind} ({name})")
        if len(found) > 1:
            raise SimError(f"{self.where(found[1].line)}: {kind} ({name}) appears twice in {self.title()}")
        return found[0]


def liberty_tokens(text, source):
    found, position, line = [], 0, 1
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise SimError(f"{source}:{line}: cannot read {text[position:position + 20].splitlines()[0]!r}")
        token = match.group()
        if not token[0].isspace() and token[0] != "\\" and not token.startswith("/*"):
            found.append((token, line))
        line += token.count("\n")
        position = match.end()
    return found


def read_liberty(path):
    """The library group of a Liberty file, with every group's simple and complex attributes."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SimError(f"cannot read {path}: {error}") from None
    tokens = liberty_tokens(text, path)
    position = 0

    def take(line):
        nonlocal position
        if position >= len(tokens):
            raise SimError(f"{path}:{line}: the file ends inside a statement")
        position += 1
        return tokens[position - 1]

    def word(token, line):
        if token[:1] in '{}():;,':
            raise SimError(f"{path}:{line}: unexpected {token!r}")
        return token[1:-1] if token.startswith('"') else token

    def arguments(line):
        found = []
        token, line = take(line)
        while token != ")":
            found.append(word(token, line))
            token, line = take(line)
            if token == ",":
                token, line = take(line)
            elif token != ")":
                raise SimError(f"{path}:{line}: expected a comma or a closing bracket, not {token!r}")
        return found

    def body(group):
        while True:
            token, line = take(group.line)
            if token == "}":
                return group
            key = word(token, line)
            token, line = take(line)
            if token == ":":
                value, _ = take(line)
                group.attributes.append((key, [word(value, line)], line))
                token, line = take(line)
                if token != ";":
                    raise SimError(f"{path}:{line}: expected a semicolon after {key}, not {token!r}")
            elif token == "(":
                names = arguments(line)
                token, _ = take(line)
                if token == "{":
                    group.groups.append(body(LibertyGroup(key, names, path, line)))
                elif token == ";":
                    group.attributes.append((key, names, line))
                else:
                    raise SimError(f"{path}:{line}: expected a semicolon or a group after {key}, not {token!r}")
            else:
                raise SimError(f"{path}:{line}: expected a colon or a bracket after {key}, not {token!r}")

    if not tokens or tokens[0][0] != "library":
        raise SimError(f"{path} is not a Liberty file: it does not start with a library group")
    take(1)
    token, line = take(1)
    if token != "(":
        raise SimError(f"{path}:{line}: expected the library name")
    names = arguments(line)
    token, line = take(line)
    if token != "{":
        raise SimError(f"{path}:{line}: expected the library group to open")
    top = body(LibertyGroup("library", names, path, line))
    if position < len(tokens):
        raise SimError(f"{path}:{tokens[position][1]}: text after the library group")
    return top


def liberty_number(text, group, line):
    if not NUMBER.match(text.strip()):
        raise SimError(f"{group.where(line)}: {text.strip()!r} in {group.title()} is not a number")
    return float(text)


def liberty_list(group, key):
    values, line = group.values(key)
    return [liberty_number(item, group, line) for value in values for item in value.split(",")]


def check_units(top):
    time = top.value("time_unit")
    capacitance, line = top.values("capacitive_load_unit")
    if time != "1ns" or len(capacitance) != 2 or capacitance[1].lower() != "pf" \
            or liberty_number(capacitance[0], top, line) != 1:
        raise SimError(f"{top.where()}: the Verilog delays are read in 1ns and 1pf units, "
                       f"not {time} and {' '.join(capacitance)}")


def nominal_delay(table, templates):
    """The delay of a cell_rise or cell_fall table at the nominal slew and load."""
    if not table.names or table.names[0] not in templates:
        raise SimError(f"{table.where()}: {table.title()} names no lu_table_template of the library")
    template = templates[table.names[0]]
    for number, variable in enumerate(TABLE_VARIABLES, 1):
        if template.value(f"variable_{number}") != variable:
            raise SimError(f"{template.where()}: variable_{number} of {template.title()} is not {variable}")

    # indices of the table, or of its template
    indices = []
    for key in ("index_1", "index_2"):
        owner = table if table.values(key, required=False) else template
        indices.append(liberty_list(owner, key))
    slews, loads = indices
    row = next((index for index, value in enumerate(slews) if math.isclose(value, NOMINAL_SLEW_NS)), None)
    column = next((index for index, value in enumerate(loads) if math.isclose(value, NOMINAL_LOAD_FF / 1000)),
                  None)
    if row is None or column is None:
        raise SimError(f"{table.where()}: {table.title()} has no entry at {NOMINAL_SLEW_NS} ns and "
                       f"{NOMINAL_LOAD_FF} fF")

    rows, line = table.values("values")
    if len(rows) != len(slews):
        raise SimError(f"{table.where(line)}: {table.title()} has {len(rows)} rows, not {len(slews)}")
    values = [[liberty_number(item, table, line) for item in text.split(",")] for text in rows]
    for numbers in values:
        if len(numbers) != len(loads):
            raise SimError(f"{table.where(line)}: a row of {table.title()} has {len(numbers)} numbers, "
                           f"not {len(loads)}")
    return values[row][column]


class StaleLiberty(SimError):
    """A Liberty file that reads well but times other arcs than the cell now has."""


def liberty_delays(cell, path):
    """Rise and fall delay at the nominal point of each arc of a cell, in the order of its arcs."""
    top = read_liberty(path)
    check_units(top)
    templates = {group.names[0]: group for group in top.children("lu_table_template") if group.names}
    group = top.child("cell", cell.name)
    expected = arcs(cell)
    found = {}
    for output in cell.outputs:
        pin = group.child("pin", output)
        timings = {}
        for timing in pin.children("timing"):
            when = timing.values("when", required=False)
            key = (timing.value("related_pin"), output, "".join(when[0][0].split()) if when else "")
            if key in timings:
                raise SimError(f"{timing.where()}: a second timing group from {key[0]} to {output}"
                               + (f" when {key[2]}" if key[2] else ""))
            timings[key] = timing
        wanted = {arc.key: arc for arc in expected if arc.output == output}
        for key, timing in timings.items():
            if key not in wanted:
                raise StaleLiberty(f"{timing.where()}: {cell.name} has no arc from {key[0]} to {output}"
                                   + (f" when {key[2]}" if key[2] else ""))
        for key, arc in wanted.items():
            if key not in timings:
                raise StaleLiberty(f"{pin.where()}: {cell.name} has no timing group from {arc.pin} to {output}"
                                   + (f" when {arc.when}" if arc.when else ""))
            timing = timings[key]
            sense = timing.value("timing_sense")
            if sense != arc.sense:
                raise StaleLiberty(f"{timing.where()}: the arc from {arc.pin} to {output} is {sense}, "
                                   f"not {arc.sense}")
            found[key] = tuple(nominal_delay(delay_table(timing, kind), templates) for kind in DELAY_TABLES)
    return {arc.key: found[arc.key] for arc in expected}


def delay_table(timing, kind):
    tables = timing.children(kind)
    if len(tables) != 1:
        raise SimError(f"{timing.where()}: the timing group from {timing.value('related_pin')} has "
                       f"{'no' if not tables else 'more than one'} {kind}")
    return tables[0]


def liberty_paths(folder=None):
    """The Liberty files of the typical and slow corners, in lib/ unless another folder is given."""
    folder = Path(folder or ROOT / "lib")
    corners = spec_corners().values()
    found = []
    for process in ("tt", "ss"):
        corner = next((corner for corner in corners if corner.process == process), None)
        if corner is None:
            raise SimError(f"the specification has no corner of process {process}")
        found.append((corner, folder / f"{library_name(corner)}.lib"))
    return found


def specify_from_liberty(cell, folder=None):
    """Module paths of a cell from the Liberty files of the typical and slow corners."""
    (_, typical), (slow_corner, slow) = liberty_paths(folder)
    return specify_lines(cell, liberty_delays(cell, typical), liberty_delays(cell, slow), slow_corner.name)
