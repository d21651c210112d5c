import math
import re

from arquet.functions import LIBERTY, check_functions, render
from arquet.sim.grid import LOADS_FF, SLEWS_NS
from arquet.sim.library import library_name

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
SUPPLIES = {"power": ("VDD", "primary_power"), "ground": ("VSS", "primary_ground")}
UNITS = (("time_unit", '"1ns"'), ("voltage_unit", '"1V"'), ("current_unit", '"1mA"'),
         ("pulling_resistance_unit", '"1kohm"'), ("leakage_power_unit", '"1nW"'))
DELAY_TEMPLATE = "delay_template_7x7"
ENERGY_TEMPLATE = "energy_template_7x7"
THRESHOLDS = (("input_threshold_pct", 50), ("output_threshold_pct", 50),
              ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))


class LibertyError(ValueError):
    pass


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{what} {value!r} is not a number")
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def significant(value, what, digits=6):
    """A number with a fixed count of significant digits and no exponent."""
    number(value, what)
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{places}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


class Group:
    def __init__(self, kind, name=""):
        self.kind = kind
        self.name = name
        self.items = []

    def set(self, key, value):
        self.items.append(("simple", key, value))
        return self

    def call(self, key, *values):
        self.items.append(("complex", key, values))
        return self

    def table(self, key, rows, what):
        quoted = ['"' + ", ".join(significant(value, what) for value in row) + '"' for row in rows]
        self.items.append(("table", key, quoted))
        return self

    def add(self, group):
        self.items.append(("group", group))
        return group

    def groups(self, kind):
        return [item[1] for item in self.items if item[0] == "group" and item[1].kind == kind]

    def find(self, kind, name):
        for group in self.groups(kind):
            if group.name == name:
                return group
        raise KeyError(f"no {kind} ({name}) in {self.kind} ({self.name})")

    def lines(self, indent=""):
        inner = indent + "  "
        found = [f"{indent}{self.kind} ({self.name}) {{"]
        for item in self.items:
            if item[0] == "simple":
                found.append(f"{inner}{item[1]} : {item[2]};")
            elif item[0] == "complex":
                found.append(f"{inner}{item[1]} ({', '.join(str(value) for value in item[2])});")
            elif item[0] == "table":
                rows = item[2]
                if len(rows) == 1:
                    found.append(f"{inner}{item[1]} ({rows[0]});")
                else:
                    found.append(f"{inner}{item[1]} ({rows[0]}, \\")
                    found.extend(f"{inner}  {row}, \\" for row in rows[1:-1])
                    found.append(f"{inner}  {rows[-1]});")
            else:
                found.extend(item[1].lines(inner))
        found.append(f"{indent}}}")
        return found


def header(library_name, corner):
    if not NAME.match(str(library_name)):
        raise LibertyError(f"library name {library_name!r} is not a plain identifier")
    if not isinstance(corner, dict):
        raise LibertyError(f"corner {corner!r} is not a table")
    missing = [key for key in ("name", "process", "voltage", "temperature") if key not in corner]
    if missing:
        raise LibertyError(f"corner has no {', '.join(missing)}")
    if not NAME.match(str(corner["name"])):
        raise LibertyError(f"corner name {corner['name']!r} is not a plain identifier")
    if not isinstance(corner["process"], str) or not NAME.match(corner["process"]):
        raise LibertyError(f"corner process {corner['process']!r} is not a process corner name")
    voltage = number(corner["voltage"], "corner voltage")
    temperature = number(corner["temperature"], "corner temperature")
    if not corner["voltage"] > 0:
        raise LibertyError(f"corner voltage {corner['voltage']!r} is not positive")

    library = Group("library", library_name)
    library.call("technology", "cmos")
    library.set("delay_model", "table_lookup")

    # units
    for key, value in UNITS:
        library.set(key, value)
    library.call("capacitive_load_unit", 1, "pf")

    # nominal point
    library.set("nom_process", 1)
    library.set("nom_voltage", voltage)
    library.set("nom_temperature", temperature)
    conditions = library.add(Group("operating_conditions", corner["name"]))
    conditions.set("process", 1)
    conditions.set("process_corner", f'"{corner["process"]}"')
    conditions.set("voltage", voltage)
    conditions.set("temperature", temperature)
    conditions.set("tree_type", "balanced_tree")
    library.set("default_operating_conditions", corner["name"])
    library.call("voltage_map", "VDD", voltage)
    library.call("voltage_map", "VSS", 0)

    # thresholds
    for key, value in THRESHOLDS:
        library.set(f"{key}_rise", value)
        library.set(f"{key}_fall", value)
    library.set("slew_derate_from_library", 1)
    return library


def cell_group(cell, area):
    if not NAME.match(cell.name):
        raise LibertyError(f"cell name {cell.name!r} is not a plain identifier")
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not area > 0:
        raise LibertyError(f"{cell.name}: area {area!r} is not a positive number of um2")
    functions = check_functions(cell)

    group = Group("cell", cell.name)
    group.set("area", number(area, f"{cell.name} area"))
    signals = [port for port in cell.ports if port.use not in SUPPLIES]
    if not signals:
        # dont_use keeps synthesis and the resizer off a cell without logic
        group.set("dont_touch", "true")
        group.set("dont_use", "true")

    # supplies
    seen = set()
    for port in cell.ports:
        if port.use not in SUPPLIES:
            continue
        net, kind = SUPPLIES[port.use]
        if port.use in seen:
            raise LibertyError(f"{cell.name}: more than one {port.use} pin")
        seen.add(port.use)
        pg_pin = group.add(Group("pg_pin", port.name))
        pg_pin.set("voltage_name", net)
        pg_pin.set("pg_type", kind)
    if seen != set(SUPPLIES):
        raise LibertyError(f"{cell.name}: needs one power and one ground pin")

    # signals
    power = next(port.name for port in cell.ports if port.use == "power")
    ground = next(port.name for port in cell.ports if port.use == "ground")
    for port in signals:
        if port.use != "signal" or port.direction not in ("input", "output", "inout"):
            raise LibertyError(f"{cell.name}: port {port.name} has direction {port.direction!r} "
                               f"and use {port.use!r}")
        if not NAME.match(port.name):
            raise LibertyError(f"{cell.name}: pin name {port.name!r} is not a plain identifier")
        pin = group.add(Group("pin", port.name))
        pin.set("direction", port.direction)
        if port.name in functions:
            pin.set("function", f'"{render(functions[port.name], LIBERTY)}"')
        pin.set("related_power_pin", power)
        pin.set("related_ground_pin", ground)
    return group


def library(library_name, cells, corner, areas):
    """The library as a Group tree, for characterisation to extend before it is written."""
    top = header(library_name, corner)
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"{library_name}: a cell is listed twice")
    for cell in cells:
        if cell.name not in areas:
            raise LibertyError(f"{cell.name}: no area given")
        top.add(cell_group(cell, areas[cell.name]))
    return top


def render_library(top):
    return "\n".join(["/* Generated by arquet; do not edit. */"] + top.lines()) + "\n"


def write(library_name, cells, corner, areas: dict) -> str:
    return render_library(library(library_name, cells, corner, areas))


def corner_table(corner):
    return {"name": corner.library_name, "process": corner.process, "voltage": corner.vdd,
            "temperature": corner.temp}


def templates(top):
    slews = '"' + ", ".join(significant(value, "slew") for value in SLEWS_NS) + '"'
    loads = '"' + ", ".join(significant(value / 1000, "load") for value in LOADS_FF) + '"'
    delay = top.add(Group("lu_table_template", DELAY_TEMPLATE))
    delay.set("variable_1", "input_net_transition")
    delay.set("variable_2", "total_output_net_capacitance")
    delay.call("index_1", slews)
    delay.call("index_2", loads)
    energy = top.add(Group("power_lut_template", ENERGY_TEMPLATE))
    energy.set("variable_1", "input_transition_time")
    energy.set("variable_2", "total_output_net_capacitance")
    energy.call("index_1", slews)
    energy.call("index_2", loads)


def characterised(group, cell, result):
    what = f"{cell.name} at {result['corner']}"
    leakage = result["leakage_nw"]
    position = 1
    mean = sum(state["value"] for state in leakage) / len(leakage)
    group.items.insert(position, ("simple", "cell_leakage_power", significant(mean, what)))
    for state in leakage:
        position += 1
        entry = Group("leakage_power")
        entry.set("value", significant(state["value"], what))
        if state["when"]:
            entry.set("when", f'"{state["when"]}"')
        group.items.insert(position, ("group", entry))

    for pin, edges in result["capacitance_pf"].items():
        pin_group = group.find("pin", pin)
        pin_group.set("capacitance", significant(max(edges.values()), what))
        pin_group.set("rise_capacitance", significant(edges["rise"], what))
        pin_group.set("fall_capacitance", significant(edges["fall"], what))

    for output in cell.outputs:
        pin_group = group.find("pin", output)
        pin_group.set("max_capacitance", significant(LOADS_FF[-1] / 1000, what))
        entries = [entry for entry in result["groups"] if entry["output"] == output]
        for entry in entries:
            timing = pin_group.add(Group("timing"))
            timing.set("related_pin", f'"{entry["pin"]}"')
            timing.set("timing_sense", entry["sense"])
            timing.set("timing_type", "combinational")
            if entry["when"]:
                timing.set("when", f'"{entry["when"]}"')
            for key, edge, item in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                                    ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
                timing.add(Group(key, DELAY_TEMPLATE)).table("values", entry[edge][item], what)
        for entry in entries:
            power = pin_group.add(Group("internal_power"))
            power.set("related_pin", f'"{entry["pin"]}"')
            if entry["when"]:
                power.set("when", f'"{entry["when"]}"')
            for key, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                power.add(Group(key, ENERGY_TEMPLATE)).table("values", entry[edge]["energy"], what)


def liberty_text(cells, corner, results, areas):
    top = header(library_name(corner), corner_table(corner))
    top.set("default_max_transition", significant(SLEWS_NS[-1], "slew"))
    templates(top)
    for cell in cells:
        group = top.add(cell_group(cell, areas[cell.name]))
        if cell.name in results:
            characterised(group, cell, results[cell.name])
    return render_library(top)
