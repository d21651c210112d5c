import math
from dataclasses import dataclass, field
from pathlib import Path

from arquet.cells.kit import LIBRARY, KitError, kit_folder, spice_number, statements
from arquet.layout.pins import PinError, measure_lef
from arquet.rules import RuleError, RuleTable
from arquet.sim.arcs import arcs, switching
from arquet.sim.characterise import group_events
from arquet.sim.grid import LOADS_FF, NOMINAL_LOAD_FF, NOMINAL_SLEW_NS, SLEWS_NS, at_nominal
from arquet.sim.library import SIZE
from arquet.sim.measure import SimError
from arquet.template import Template, TemplateError

PAGE = "library.rst"
RUN = "arquet sim --all"
ENOUGH_POINTS = 2
EDGES = (("rise", "rising"), ("fall", "falling"))


@dataclass(frozen=True)
class Group:
    title: str
    cells: tuple
    kit: tuple
    text: str


GROUPS = (
    Group("Generate and propagate", ("arq_pg_dcvspg_1",), ("sg13g2_and2_1", "sg13g2_xor2_1"),
          "A single-rail design makes G = A B in sg13g2_and2_1 and P = A xor B in sg13g2_xor2_1, while "
          "arq_pg_dcvspg_1 makes both with their complements."),
    Group("Merge", ("arq_merge_dcvspg_1",), ("sg13g2_a21o_1", "sg13g2_and2_1"),
          "A single-rail design makes GO = G + GI P in sg13g2_a21o_1 and PO = P PI in sg13g2_and2_1, while "
          "arq_merge_dcvspg_1 makes both with their complements."),
    Group("Sum", ("arq_sum_dcvspg_1", "arq_sum_dcvs_1", "arq_sum_cmos_1"), ("sg13g2_xor2_1",),
          "A single-rail design makes S = A xor B xor C from two sg13g2_xor2_1 in a row, so its sum takes twice "
          "the XOR2's area, wiring, energy and leakage and about twice its delay. arq_sum_dcvs_1 and "
          "arq_sum_cmos_1 are the static DCVS and static CMOS rivals of arq_sum_dcvspg_1. The CMOS sum also "
          "needs the carry out's complement CO_N, whose own cell is not counted here."),
    Group("Buffers", ("arq_drbuf_1", "arq_buf_1"), ("sg13g2_buf_1", "sg13g2_inv_1"),
          "arq_buf_1 does the work of sg13g2_buf_1. Each rail of arq_drbuf_1 is one inverter, the work of "
          "sg13g2_inv_1, so the pair of rails takes two of them."),
    Group("Input stage", ("arq_split_1",), ("sg13g2_buf_1", "sg13g2_inv_1"),
          "A single-rail design that needs both polarities of an input takes Q = A from sg13g2_buf_1 and "
          "Q_N = !A from sg13g2_inv_1, the pair that arq_split_1 stands for."),
    Group("Output inverter", ("arq_outinv_1",), ("sg13g2_inv_1",),
          "arq_outinv_1 is one inverter with a dummy gate on A_N, the work of sg13g2_inv_1."),
    Group("Ties", ("arq_tiehi_1", "arq_tielo_1"), (),
          "The ties have no arcs, and the kit's sg13g2_tiehi and sg13g2_tielo are not characterised for this "
          "page, so the ties stand alone with their size, wiring and leakage."),
)


@dataclass
class Entry:
    """One cell of the page: its size and pin access from the LEF, its wiring from the extracted
    netlist, and its figures at each corner from the characterisation and, for a kit cell, from the
    kit's Liberty."""
    cell: object
    width_um: float
    area_um2: float
    wiring_ff: float
    figures: dict
    liberty: dict = field(default_factory=dict)
    kit: bool = False
    access: object = None


def page_cells(groups=GROUPS):
    return [name for group in groups for name in group.cells]


def page_kit_cells(groups=GROUPS):
    return list(dict.fromkeys(name for group in groups for name in group.kit))


# inputs

def wiring_ff(netlist, name):
    """The sum of the wiring capacitors of a cell's extracted netlist, in fF, as the pex check counts it."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SimError(f"cannot read the extracted netlist {path}: {error}") from None
    total, inside, ended = 0.0, False, False
    for number, line in statements(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif head == ".ends":
            ended = ended or inside
            inside = False
        elif inside and head.startswith("c"):
            if len(words) != 4:
                raise SimError(f"{path}:{number}: cannot read the capacitor {line.strip()!r}")
            try:
                total += spice_number(words[3], f"{path}:{number}")
            except KitError as error:
                raise SimError(str(error)) from None
    if not ended:
        raise SimError(f"{path} holds no complete subcircuit {name}")
    return total * 1e15


def pin_access(path, name):
    """Access points of the cell's signal pins and its covered Metal2 tracks, from its LEF on the
    template's track grid."""
    try:
        rules = RuleTable.load()
        return measure_lef(path, name, rules, Template.load(rules))
    except (PinError, RuleError, TemplateError) as error:
        raise SimError(f"pin access of {name}: {error}") from None


def kit_lef(pdk_root=None):
    return kit_folder(pdk_root) / "lef" / f"{LIBRARY}.lef"


def lef_width(path):
    try:
        match = SIZE.search(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise SimError(f"cannot read {path}: {error}") from None
    if not match:
        raise SimError(f"{path} has no SIZE")
    return float(match.group(1))


# figures at the nominal point

def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimError(f"{what}: {value!r} is not a number")
    return float(value)


def nominal_entry(table, what):
    """The entry of a characterised table at the nominal transition and load."""
    if not isinstance(table, list) or len(table) != len(SLEWS_NS) \
            or any(not isinstance(row, list) or len(row) != len(LOADS_FF) for row in table):
        raise SimError(f"{what}: the table is not {len(SLEWS_NS)} by {len(LOADS_FF)}")
    return at_nominal(table)


def nominal(table, what):
    return finite(nominal_entry(table, what), what)


def nominal_figures(cell, result):
    """A cell's figures at the nominal point from its characterisation, arc by arc, in fF, ps, fJ and pW.
    An arc's energy is the whole internal energy of the switching that the characteriser timed it in,
    the share that the Liberty holds times the arcs that share it."""
    what = f"{cell.name} at {result.get('corner', '?') if isinstance(result, dict) else '?'}"
    try:
        capacitance = {}
        for pin in cell.inputs:
            edges = result["capacitance_pf"][pin]
            capacitance[pin] = max(finite(edges[edge], f"{what}, {pin}") for edge in ("rise", "fall")) * 1000
        states = [finite(state["value"], f"{what}, leakage") for state in result["leakage_nw"]]
        entries = result["groups"]
        expected = {(arc.key, arc.sense): arc for arc in arcs(cell)}
        found = {((entry["pin"], entry["output"], entry["when"]), entry["sense"]): entry for entry in entries}
    except (KeyError, TypeError) as error:
        raise SimError(f"{what}: the characterisation has no {error}") from None
    if not states:
        raise SimError(f"{what}: the characterisation has no leakage")
    if len(found) != len(entries):
        raise SimError(f"{what}: the characterisation holds an arc twice")
    for (pin, output, when), sense in set(expected) ^ set(found):
        held = "lacks" if ((pin, output, when), sense) in expected else "has an extra"
        raise SimError(f"{what}: the characterisation {held} {sense} arc from {pin} to {output}"
                       + (f" when {when}" if when else ""))

    figures = []
    for key, arc in expected.items():
        entry = found[key]
        label = f"{what}, {arc.pin} to {arc.output}"
        figure = {"pin": arc.pin, "output": arc.output, "when": arc.when, "delay_ps": {}, "slew_ps": {},
                  "energy_fj": 0.0}
        for edge, _ in EDGES:
            try:
                timed = entry[edge]
                figure["delay_ps"][edge] = nominal(timed["delay"], f"{label}, {edge} delay") * 1000
                figure["slew_ps"][edge] = nominal(timed["slew"], f"{label}, {edge} slew") * 1000
                share = nominal(timed["energy"], f"{label}, {edge} energy")
                events = {event.label(): event for event in group_events(cell, arc, edge == "rise")}
                event = events[nominal_entry(timed["states"], f"{label}, {edge} side states")]
            except (KeyError, TypeError) as error:
                raise SimError(f"{label}: the {edge} of the characterisation has no {error}") from None
            figure["energy_fj"] += share * len(switching(cell, event)) * 1000
        figures.append(figure)
    return {"capacitance_ff": capacitance, "arcs": figures, "leakage_pw": sum(states) / len(states) * 1000}


def largest(values, what):
    values = [finite(value, what) for value in values]
    if not values:
        raise SimError(f"{what}: nothing to take the largest of")
    best = values[0]
    for value in values[1:]:
        if value > best:
            best = value
    return best


def figure_rows(cell):
    """Rows of one cell: a label, a format and a function of the figures at one corner."""
    rows = []
    for pin in cell.inputs:
        rows.append((f"capacitance of {pin} (fF)", "{:.2f}",
                     lambda figures, pin=pin: figures["capacitance_ff"][pin]))
    timed = list(dict.fromkeys(arc.output for arc in arcs(cell)))
    for output in timed:
        for item, word, unit in (("delay_ps", "delay to", "ps"), ("slew_ps", "slew of", "ps")):
            for edge, name in EDGES:
                rows.append((f"{word} {output}, {name} ({unit})", "{:.1f}",
                             lambda figures, output=output, item=item, edge=edge: largest(
                                 (arc[item][edge] for arc in figures["arcs"] if arc["output"] == output),
                                 f"{cell.name}: {item} of {output}")))
    if timed:
        rows.append(("switching energy (fJ)", "{:.2f}",
                     lambda figures: largest((arc["energy_fj"] for arc in figures["arcs"]),
                                             f"{cell.name}: energy")))
    rows.append(("leakage (pW)", "{:.1f}", lambda figures: figures["leakage_pw"]))
    return rows


def shown(text, value, what):
    number = finite(value, what)
    written = text.format(number)
    return written[1:] if written.startswith("-") and float(written) == 0 else written


# page

def table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + lines:
        text.append(f"   * - {row[0]}" if row[0] else "   * -")
        text += [f"     - {item}" if item else "     -" for item in row[1:]]
    return text + [""]


def cell_lines(entry, corners, kit_columns):
    cell = entry.cell
    lines = []

    def columns(ours, theirs):
        found = []
        for corner in corners:
            found.append(ours(corner))
            if kit_columns:
                found.append(theirs(corner) if entry.kit else "")
        return found

    def at_corner(source, corner):
        if corner.name not in source:
            kind = "the kit's Liberty" if source is entry.liberty else "the characterisation"
            raise SimError(f"{cell.name} has no figures from {kind} at {corner.name}")
        return source[corner.name]

    lines.append(["width (um)"] + columns(lambda corner: shown("{:.2f}", entry.width_um, f"{cell.name} width"),
                                          lambda corner: ""))
    lines.append(["area (um2)"] + columns(
        lambda corner: shown("{:.2f}", entry.area_um2, f"{cell.name} area"),
        lambda corner: shown("{:.2f}", at_corner(entry.liberty, corner)["area_um2"], f"{cell.name} Liberty area")))
    lines.append(["wiring capacitance (fF)"] + columns(
        lambda corner: shown("{:.2f}", entry.wiring_ff, f"{cell.name} wiring"), lambda corner: ""))
    if entry.access is not None:
        lines += access_lines(entry, columns)
    for label, text, pick in figure_rows(cell):
        def value(source, corner, label=label, text=text, pick=pick):
            what = f"{cell.name} at {corner.name}, {label}"
            try:
                return shown(text, pick(at_corner(source, corner)), what)
            except (KeyError, TypeError) as error:
                raise SimError(f"{what}: no {error}") from None
        lines.append([label] + columns(lambda corner: value(entry.figures, corner),
                                       lambda corner: value(entry.liberty, corner)))
    return [[cell.name if index == 0 else ""] + line for index, line in enumerate(lines)]


def access_lines(entry, columns):
    access = entry.access
    name = entry.cell.name
    if access.cell != name:
        raise SimError(f"{name} holds the pin access of {access.cell}")
    if sorted(access.points) != sorted(entry.cell.signal_ports):
        raise SimError(f"{name}: the pin access counts {', '.join(access.points) or 'no pin'}, "
                       f"not the signal pins {', '.join(entry.cell.signal_ports)}")
    try:
        least = str(access.least())
    except PinError as error:
        raise SimError(str(error)) from None
    few = ", ".join(access.few(ENOUGH_POINTS)) or "none"
    if not 0 <= access.covered <= access.tracks:
        raise SimError(f"{name}: {access.covered} of {access.tracks} Metal2 tracks covered")
    covered = f"{access.covered} of {access.tracks}"
    return [["fewest access points of a pin"] + columns(lambda corner: least, lambda corner: ""),
            [f"pins with fewer than {ENOUGH_POINTS} access points"] + columns(lambda corner: few, lambda corner: ""),
            ["Metal2 tracks covered"] + columns(lambda corner: covered, lambda corner: "")]


def corner_words(corner):
    return f"{corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)"


def write(entries, corners, kit_libraries, groups=GROUPS, run=RUN):
    """The library page: each group of the library's cells beside the kit cells of like function."""
    corners = list(corners)
    missing = [name for group in groups for name in group.cells + group.kit if name not in entries]
    if missing:
        raise SimError(f"the library page has no figures of {', '.join(dict.fromkeys(missing))}")
    measured = {name for name, entry in entries.items() if entry.access is not None}
    if measured and measured != set(entries):
        raise SimError(f"the library page has no pin access of {', '.join(sorted(set(entries) - measured))}")
    words = [corner_words(corner) for corner in corners]
    libraries = [f"{kit_libraries[corner.name]} at {corner.name}" for corner in corners]
    title = "The library beside the kit's cells"
    lines = [
        title,
        "=" * len(title),
        "",
        ".. Generated by arquet sim from the characterisation of the library's cells and of the kit cells beside "
        "them; do not edit.",
        "",
        "This page sets every cell of the library that has devices and outputs beside the cells of the kit's "
        "standard cell library that do the same work in a single-rail design. The kit cells are extracted from "
        "the kit's layout by ``signoff extract`` like the project's own and characterised by the same code in "
        f"the same run, ``{run}``, so both sides of each table come from one method and differ by circuit and "
        "layout alone. The kit's own Liberty figures stand beside those of its cells. They come from another "
        "input waveform and another extraction, so they show how far the project's method lies from the "
        "kit's, not which cell is better.",
        "",
        "Figures",
        "-------",
        "",
        "Width and area come from each cell's LEF, for the kit's cells from the kit's LEF. Wiring capacitance "
        "is the sum of the wiring capacitors of the extracted netlist, which is the figure CELL.wiring_fF of "
        "the pex check of ``signoff run``. The capacitance of a pin is the larger of its rising and falling "
        f"figures. Delay and slew are taken at an input transition of {NOMINAL_SLEW_NS} ns and a load of "
        f"{NOMINAL_LOAD_FF} fF on every output, as on the datasheets, and each is the largest over the arcs "
        "that end at the output. Delay runs from 50% of the input to 50% of the output, and slew from 20% to "
        "80% of the output.",
        "",
        "The switching energy is the internal energy from VDD of the costliest input switching, one rise and "
        "one fall of its output together, less leakage and less the CV2 of each load that VDD charges. In a "
        "dual-rail cell one switching moves both rails of every output that changes, so the figure holds all "
        "of them. Leakage is the mean over the input states.",
        "",
        f"The corners are {' and '.join(words)}. The kit's Liberty figures come from {' and '.join(libraries)}. "
        "Their tables have no entry at the nominal point, so each figure is interpolated between the four "
        "entries around it, as a timing tool reads it, over the same arcs as the characterisation. Where the "
        "kit gives a pin conditional arcs and also a default arc without a condition, the default arc is left "
        "out. Width, area, wiring capacitance and pin access do not change with the corner and stand in both "
        "corner columns.",
        "",
    ]
    if measured:
        lines += [
            "An access point of a signal pin is a Via1 with its Metal1 and Metal2 pads, centred where a Metal2 "
            "track through a site centre crosses a Metal1 track, on the pin's Metal1, and keeping M1.b, V1.b and "
            "Mn.b from the Metal1, Via1 and Metal2 of every other net of the cell, and V1.b from the pin's own "
            "Via1 unless it is one of them. The count comes from the LEF's "
            "pin and obstruction shapes, for the kit's cells from the kit's LEF, on the template's tracks. The "
            "kit's cells were drawn for other tracks, so their counts tell how they would fare on this grid. "
            "Each pin with fewer than two points is named. A Metal2 track is covered where Metal2 of the cell "
            "lies closer to its centre than half of Mn.a plus Mn.b, so that no wire fits on the track beside it.",
            "",
        ]
    for group in groups:
        members = [entries[name] for name in group.cells + group.kit]
        kit_columns = bool(group.kit)
        header = ["cell", "figure"]
        for corner in corners:
            header.append(corner.name)
            if kit_columns:
                header.append(f"{corner.name}, kit Liberty")
        body = []
        for entry in members:
            body += cell_lines(entry, corners, kit_columns)
        lines += [group.title, "-" * len(group.title), "", group.text, ""]
        lines += table(header, body)
    return "\n".join(lines[:-1]) + "\n"
