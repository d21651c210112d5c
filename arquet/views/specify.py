import math
from pathlib import Path

from arquet import ROOT
from arquet.errors import SimError
from arquet.functions import parse, render_condition
from arquet.liberty import check_units, liberty_list, liberty_number, read_liberty
from arquet.sim.arcs import arcs
from arquet.sim.grid import NOMINAL_LOAD_FF, NOMINAL_SLEW_NS, at_nominal, corners as spec_corners
from arquet.sim.library import library_name
from arquet.views import liberty

DELAY_TABLES = ("cell_rise", "cell_fall")
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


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
