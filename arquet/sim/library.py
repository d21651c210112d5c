import json
import re
from pathlib import Path

from arquet.sim.characterise import FORMAT, digest
from arquet.sim.grid import LOADS_FF, SLEWS_NS, at_nominal
from arquet.sim.measure import SimError
from arquet.views import liberty
from arquet.views.verilog import VERILOG, parse, render

LIBRARY = "arquet"
DELAY_TEMPLATE = "delay_template_7x7"
ENERGY_TEMPLATE = "energy_template_7x7"
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


def library_name(corner):
    return f"{LIBRARY}_{corner.library_name}"


def area_from_lef(path):
    try:
        match = SIZE.search(Path(path).read_text())
    except OSError as error:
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


def specify(cell, typical, slow):
    """Module paths with min:typ:max delays at the nominal point, min and typ from typical, max from slow."""
    lines = []
    slow_entries = {(e["pin"], e["output"], e["when"]): e for e in slow["groups"]}
    for entry in typical["groups"]:
        key = (entry["pin"], entry["output"], entry["when"])
        if key not in slow_entries:
            raise SimError(f"{cell.name}: the arc {key[0]} to {key[1]} is missing at {slow['corner']}")
        other = slow_entries[key]
        triples = []
        for edge in ("rise", "fall"):
            fast, late = at_nominal(entry[edge]["delay"]), at_nominal(other[edge]["delay"])
            triples.append(f"{fast:.3f}:{fast:.3f}:{late:.3f}")
        path = f"({entry['pin']} => {entry['output']}) = ({triples[0]}, {triples[1]});"
        if entry["when"]:
            path = f"if ({render(parse(entry['when']), VERILOG)}) {path}"
        lines.append(path)
    return lines
