import math
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import gdstk

from arquet.layout.gds import layer_file
from arquet.sim.arcs import arcs
from arquet.liberty import liberty_list, liberty_number, read_liberty
from arquet.sim.measure import SimError
from arquet.views.specify import DELAY_TABLES, delay_table, liberty_delays

SCALE = 100
MARGIN = 24
LAYERS = (("NWell", "drawing"), ("pSD", "drawing"), ("Activ", "drawing"), ("GatPoly", "drawing"),
          ("Cont", "drawing"), ("Metal1", "drawing"), ("Via1", "drawing"), ("Metal2", "drawing"),
          ("prBoundary", "boundary"))
BOUNDARY = ("prBoundary", "boundary")
PIN_TEXT = ("Metal1", "text")
PIN_FONT = 13
LEGEND_ENTRY = 110
LEGEND_ROW = 22
COLOUR = re.compile(r"#[0-9a-fA-F]{6}\Z")

PLOT_SLEWS_NS = (0.01, 0.05, 0.2)
SLEW_COLOURS = ("#0072b2", "#d55e00", "#009e73")
EDGE_DASHES = {"rise": "", "fall": "6 3"}
PANEL_WIDTH = 280
PANEL_HEIGHT = 236
PANEL_COLUMNS = 3
PLOT_LEGEND_WIDTH = 620
PLOT_LEFT = 58
PLOT_RIGHT = 14
PLOT_TOP = 42
PLOT_BOTTOM = 52


class PictureError(ValueError):
    pass


def number(value):
    text = f"{round(value, 2) + 0.0:.2f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def escape(text):
    return str(text).replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;").replace('"', "&quot;")


def document(width, height, notice, body):
    return "\n".join([
        '<?xml version="1.0" encoding="UTF-8"?>',
        f"<!-- {notice} -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{number(width)}" height="{number(height)}" '
        f'viewBox="0 0 {number(width)} {number(height)}" font-family="sans-serif" font-size="12">',
        *body,
        "</svg>",
        ""])


def text(x, y, content, **attributes):
    extra = "".join(f' {key.rstrip("_").replace("_", "-")}="{escape(value)}"' for key, value in attributes.items())
    return f'<text x="{number(x)}" y="{number(y)}"{extra}>{escape(content)}</text>'


@dataclass(frozen=True)
class LayerStyle:
    name: str
    purpose: str
    source: tuple
    fill: str
    frame: str
    stipple: tuple
    solid: bool
    dashes: tuple
    width: int

    @property
    def key(self):
        return f"{self.name}.{self.purpose}"

    def fill_paint(self):
        if self.solid:
            return self.fill
        return f"url(#fill-{self.name})" if self.stipple else "none"

    def stroke(self):
        found = f'stroke="{self.frame}" stroke-width="{self.width}"'
        if self.dashes:
            found += f' stroke-dasharray="{" ".join(str(length) for length in self.dashes)}"'
        return found

    def pattern(self):
        """The stipple as an SVG pattern of one user unit a pixel, so that it repeats every 16 pixels at any
        zoom as KLayout's does on screen."""
        runs = []
        for row, line in enumerate(self.stipple):
            for match in re.finditer(r"\*+", line):
                length = match.end() - match.start()
                runs.append(f"M{match.start()} {row}h{length}v1h-{length}z")
        size = len(self.stipple)
        return (f'<pattern id="fill-{self.name}" width="{len(self.stipple[0])}" height="{size}" '
                f'patternUnits="userSpaceOnUse"><path d="{"".join(runs)}" fill="{self.fill}"/></pattern>')


def lyp_text(entry, key, where):
    found = entry.find(key)
    if found is None or found.text is None or not found.text.strip():
        raise PictureError(f"{where} has no {key}")
    return found.text.strip()


def custom(root, kind, path):
    """Custom stipples or line styles of a layer properties file, by their KLayout names C0, C1 and so on."""
    found = {}
    for entry in root.iter(kind):
        order = lyp_text(entry, "order", f"a {kind}")
        lines = [line.text or "" for line in entry.findall(path)]
        if not order.isdigit() or not lines or any(re.search(r"[^*.]", line) for line in lines):
            raise PictureError(f"the {kind} of order {order} cannot be read")
        found[f"C{order}"] = tuple(lines)
    return found


def dash_lengths(pattern):
    """A KLayout line style as stroke-dasharray lengths in pixels, none for a solid line."""
    if "." not in pattern:
        return ()
    start = pattern.index("*")
    turned = pattern[start:] + pattern[:start]
    return tuple(len(run) for run in re.findall(r"\*+|\.+", turned))


def layer_styles(path=None):
    """Colours, stipples and line styles of the drawn layers from the kit's KLayout layer properties."""
    path = Path(path or layer_file())
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise PictureError(f"cannot read the kit's layer properties {path}: {error}") from None
    stipples = custom(root, "custom-dither-pattern", "pattern/line")
    lines = custom(root, "custom-line-style", "pattern")
    wanted = {f"{name}.{purpose}": (name, purpose) for name, purpose in LAYERS + (PIN_TEXT,)}
    found = {}
    for entry in root.iter("properties"):
        name = entry.find("name")
        key = name.text.strip() if name is not None and name.text else ""
        if key not in wanted:
            continue
        if key in found:
            raise PictureError(f"{path}: {key} appears twice")
        where = f"{path}: {key}"
        source = re.fullmatch(r"(\d+)/(\d+)(?:@\d+)?", lyp_text(entry, "source", where))
        if not source:
            raise PictureError(f"{where} has no layer and datatype")
        fill, frame = (lyp_text(entry, item, where) for item in ("fill-color", "frame-color"))
        if not COLOUR.match(fill) or not COLOUR.match(frame):
            raise PictureError(f"{where} has a colour that is not #rrggbb")
        for item in ("fill-brightness", "frame-brightness"):
            if entry.find(item) is not None and (entry.find(item).text or "0").strip() != "0":
                raise PictureError(f"{where} has a {item} other than 0, which the drawing does not follow")
        stipple = lyp_text(entry, "dither-pattern", where)
        if stipple not in ("I0", "I1") and stipple not in stipples:
            raise PictureError(f"{where} uses the stipple {stipple}, which the drawing cannot follow")
        style = entry.find("line-style")
        style = style.text.strip() if style is not None and style.text and style.text.strip() else "I0"
        if style != "I0" and style not in lines:
            raise PictureError(f"{where} uses the line style {style}, which the drawing cannot follow")
        width = entry.find("width")
        width = width.text.strip() if width is not None and width.text else "1"
        if not width.isdigit() or int(width) == 0:
            raise PictureError(f"{where} has a frame width of {width}")
        found[key] = LayerStyle(*wanted[key], (int(source.group(1)), int(source.group(2))), fill.lower(),
                                frame.lower(), stipples.get(stipple, ()), stipple == "I0",
                                dash_lengths(lines[style][0]) if style in lines else (), int(width))
    missing = [key for key in wanted if key not in found]
    if missing:
        raise PictureError(f"{path} has no {', '.join(missing)}")
    return found


def rectangle_nm(polygon, where):
    points = {(round(x * 1000), round(y * 1000)) for x, y in polygon.points}
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(polygon.points) != 4 or len(xs) != 2 or len(ys) != 2 or len(points) != 4:
        raise PictureError(f"{where}: a shape on {polygon.layer}/{polygon.datatype} is not a rectangle, "
                           "and the drawing holds rectangles only")
    return (xs[0], ys[0], xs[1], ys[1])


def outline(rectangles):
    """The edges of the union of rectangles as horizontal and vertical runs.

    The generator draws a wire as overlapping rectangles, so a layer's frame follows the merged shape
    instead of every overlap, which would hide the wiring under lines that are not edges."""
    xs = sorted({x for rectangle in rectangles for x in (rectangle[0], rectangle[2])})
    ys = sorted({y for rectangle in rectangles for y in (rectangle[1], rectangle[3])})
    column = {x: index for index, x in enumerate(xs)}
    row = {y: index for index, y in enumerate(ys)}
    covered = set()
    for x0, y0, x1, y1 in rectangles:
        covered.update((i, j) for i in range(column[x0], column[x1]) for j in range(row[y0], row[y1]))

    runs = []
    for j, y in enumerate(ys):
        edges = [((i, j - 1) in covered) != ((i, j) in covered) for i in range(len(xs) - 1)]
        runs += [("H", y, xs[start], xs[end]) for start, end in stretches(edges)]
    for i, x in enumerate(xs):
        edges = [((i - 1, j) in covered) != ((i, j) in covered) for j in range(len(ys) - 1)]
        runs += [("V", x, ys[start], ys[end]) for start, end in stretches(edges)]
    return runs


def stretches(flags):
    found, start = [], None
    for index, flag in enumerate(flags + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            found.append((start, index))
            start = None
    return found


def read_layout(gds, cell_name):
    """The rectangles of every drawn layer, in nanometres, and the pin labels of one cell's GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"cannot draw {cell_name}: {gds} is missing")
    try:
        library = gdstk.read_gds(str(gds))
    except (RuntimeError, OSError, ValueError) as error:
        raise PictureError(f"cannot read {gds}: {error}") from None
    tops = library.top_level()
    if [cell.name for cell in tops] != [cell_name]:
        raise PictureError(f"{gds} holds {', '.join(sorted(cell.name for cell in tops)) or 'no cell'}, "
                           f"not the one top cell {cell_name}")
    return tops[0].get_polygons(include_paths=True), tops[0].get_labels()


def layout(gds, cell_name, properties=None):
    """The drawn layout of one cell as SVG, in the kit's layer colours, with each pin's name at its label."""
    styles = layer_styles(properties)
    polygons, labels = read_layout(gds, cell_name)
    shapes = {key: [] for key in styles}
    by_source = {style.source: key for key, style in styles.items()}
    for polygon in polygons:
        key = by_source.get((polygon.layer, polygon.datatype))
        if key and key != ".".join(PIN_TEXT):
            shapes[key].append(rectangle_nm(polygon, gds))
    pins = sorted((label.text, round(label.origin[0] * 1000), round(label.origin[1] * 1000)) for label in labels
                  if (label.layer, label.texttype) == styles[".".join(PIN_TEXT)].source)
    boundary = shapes[".".join(BOUNDARY)]
    if len(boundary) != 1:
        raise PictureError(f"{gds}: {cell_name} has {len(boundary)} cell boundaries on {'.'.join(BOUNDARY)}, not one")
    if not pins:
        raise PictureError(f"{gds}: {cell_name} has no pin label on {'.'.join(PIN_TEXT)}")

    # extent and placement
    drawn = [rectangle for found in shapes.values() for rectangle in found]
    left = min(min(r[0] for r in drawn), min(x for _, x, _ in pins))
    right = max(max(r[2] for r in drawn), max(x for _, x, _ in pins))
    bottom = min(min(r[1] for r in drawn), min(y for _, _, y in pins))
    top = max(max(r[3] for r in drawn), max(y for _, _, y in pins))
    drawing_width = (right - left) * SCALE / 1000
    drawing_height = (top - bottom) * SCALE / 1000
    width = max(drawing_width + 2 * MARGIN, 3 * LEGEND_ENTRY + 2 * MARGIN)
    offset_x = (width - drawing_width) / 2
    offset_y = MARGIN + 28

    def x_of(value):
        return offset_x + (value - left) * SCALE / 1000

    def y_of(value):
        return offset_y + (top - value) * SCALE / 1000

    def place(x0, y0, x1, y1):
        return (f'x="{number(x_of(x0))}" y="{number(y_of(y1))}" width="{number((x1 - x0) * SCALE / 1000)}" '
                f'height="{number((y1 - y0) * SCALE / 1000)}"')

    bx0, by0, bx1, by1 = boundary[0]
    body = ['<rect width="100%" height="100%" fill="#ffffff"/>',
            text(MARGIN, MARGIN + 4, f"{cell_name}, {number((bx1 - bx0) / 1000)} um by "
                 f"{number((by1 - by0) / 1000)} um", font_size="15", font_weight="bold")]
    drawn_styles = [styles[f"{name}.{purpose}"] for name, purpose in LAYERS]
    patterns = [style.pattern() for style in drawn_styles if style.stipple]
    body += ["<defs>", *patterns, "</defs>"]

    # layers, bottom to top
    for style in drawn_styles:
        found = sorted(shapes[style.key])
        if not found:
            continue
        body.append(f'<g class="layer" id="{style.name}">')
        body.append(f"<title>{style.key} {style.source[0]}/{style.source[1]}</title>")
        if style.fill_paint() == "none":
            body += [f'<rect {place(*rectangle)} fill="none" {style.stroke()}/>' for rectangle in found]
        else:
            body.append(f'<g fill="{style.fill_paint()}">')
            body += [f"<rect {place(*rectangle)}/>" for rectangle in found]
            body.append("</g>")
            steps = []
            for direction, at, start, end in outline(found):
                if direction == "H":
                    steps.append(f"M{number(x_of(start))} {number(y_of(at))}H{number(x_of(end))}")
                else:
                    steps.append(f"M{number(x_of(at))} {number(y_of(start))}V{number(y_of(end))}")
            body.append(f'<path d="{"".join(steps)}" fill="none" {style.stroke()} stroke-linecap="square"/>')
        body.append("</g>")

    # pin labels
    body.append(f'<g class="pins" font-size="{PIN_FONT}" font-weight="bold" text-anchor="middle">')
    for name, x, y in pins:
        px, py = x_of(x), y_of(y)
        body.append(f'<path d="M{number(px - 3)} {number(py)}h6M{number(px)} {number(py - 3)}v6" stroke="#000000"/>')
        baseline = py - 8
        body.append(text(px, baseline, name, class_="halo", fill="none", stroke="#ffffff", stroke_width="3",
                         stroke_linejoin="round"))
        body.append(text(px, baseline, name, class_="pin", fill="#000000"))
    body.append("</g>")

    # scale bar and legend
    legend_top = offset_y + drawing_height + 22
    body.append('<g class="legend">')
    body.append(f'<path d="M{MARGIN} {number(legend_top)}h{SCALE}M{MARGIN} {number(legend_top - 4)}v8'
                f'M{MARGIN + SCALE} {number(legend_top - 4)}v8" stroke="#000000"/>')
    body.append(text(MARGIN + SCALE + 8, legend_top + 4, "1 um"))
    columns = max(1, int((width - 2 * MARGIN) // LEGEND_ENTRY))
    for index, style in enumerate(drawn_styles):
        x = MARGIN + (index % columns) * LEGEND_ENTRY
        y = legend_top + 16 + (index // columns) * LEGEND_ROW
        body.append(f'<rect x="{number(x)}" y="{number(y)}" width="24" height="14" fill="{style.fill_paint()}" '
                    f'{style.stroke()}/>')
        body.append(text(x + 30, y + 11, style.name))
    body.append("</g>")
    rows = -(-len(drawn_styles) // columns)
    height = legend_top + 16 + rows * LEGEND_ROW + MARGIN - 8
    notice = f"Generated by arquet from the drawn layout of {cell_name} and the kit's layer properties; do not edit."
    return document(width, height, notice, body)


def delay_tables(cell, path):
    """The library name and, for each arc of the cell, its cell_rise and cell_fall delays in ps against
    load in fF at the plotted slews, from a Liberty file."""
    liberty_delays(cell, path)
    top = read_liberty(path)
    templates = {group.names[0]: group for group in top.children("lu_table_template") if group.names}
    group = top.child("cell", cell.name)
    timings = {}
    for output in cell.outputs:
        for timing in group.child("pin", output).children("timing"):
            when = timing.values("when", required=False)
            timings[(timing.value("related_pin"), output, "".join(when[0][0].split()) if when else "")] = timing
    found = {}
    for arc in arcs(cell):
        found[arc.key] = {kind: table_curves(delay_table(timings[arc.key], kind), templates)
                          for kind in DELAY_TABLES}
    if not top.names:
        raise SimError(f"{path}: the library group has no name")
    return top.names[0], found


def table_curves(table, templates):
    template = templates[table.names[0]]
    slews, loads = (liberty_list(table if table.values(key, required=False) else template, key)
                    for key in ("index_1", "index_2"))
    rows, line = table.values("values")
    values = [[liberty_number(item, table, line) for item in entry.split(",")] for entry in rows]
    curves = []
    for slew in PLOT_SLEWS_NS:
        row = next((index for index, value in enumerate(slews) if math.isclose(value, slew)), None)
        if row is None:
            raise SimError(f"{table.where()}: {table.title()} has no row at an input transition of {slew} ns")
        curves.append(tuple((load * 1000, delay * 1000) for load, delay in zip(loads, values[row])))
    return tuple(curves)


def panels(tables):
    """Arcs with the same output, condition and delays share a panel, as the two rails of a pair do."""
    found = {}
    for (pin, output, when), curves in tables.items():
        key = (output, when, tuple(curves[kind] for kind in DELAY_TABLES))
        found.setdefault(key, []).append(pin)
    return [(pins, output, when, dict(zip(DELAY_TABLES, curves))) for (output, when, curves), pins in found.items()]


def tick_step(top):
    raw = top / 5
    power = 10 ** math.floor(math.log10(raw))
    return next(factor * power for factor in (1, 2, 5, 10) if factor * power >= raw)


def delay_plot(cell, path):
    """Delay against output load of every arc of a cell at three input transitions, from a Liberty file."""
    library, tables = delay_tables(cell, path)
    if not tables:
        raise PictureError(f"{cell.name} has no arcs to plot")
    shown = panels(tables)
    points = [point for entry in shown for curves in entry[3].values() for curve in curves for point in curve]
    if any(load <= 0 or delay < 0 for load, delay in points) or max(delay for _, delay in points) <= 0:
        raise SimError(f"{path}: {cell.name} has a load that is not positive, a delay below zero or no delay")
    step = tick_step(max(delay for _, delay in points))
    delay_top = step * math.ceil(max(delay for _, delay in points) / step)
    loads = sorted({load for load, _ in points})
    low, high = math.log10(loads[0]), math.log10(loads[-1])
    span = (high - low) or 1
    plot_width = PANEL_WIDTH - PLOT_LEFT - PLOT_RIGHT
    plot_height = PANEL_HEIGHT - PLOT_TOP - PLOT_BOTTOM
    columns = min(PANEL_COLUMNS, len(shown))
    width = 2 * MARGIN + max(columns * PANEL_WIDTH, PLOT_LEGEND_WIDTH)
    first_row = MARGIN + 48
    height = first_row + -(-len(shown) // columns) * PANEL_HEIGHT + MARGIN

    body = ['<rect width="100%" height="100%" fill="#ffffff"/>',
            text(MARGIN, MARGIN + 4, f"{cell.name}, delay against output load, {library}", font_size="15",
                 font_weight="bold")]

    # legend
    body.append('<g class="legend">')
    x = MARGIN
    body.append(text(x, MARGIN + 30, "input transition"))
    x += 100
    for slew, colour in zip(PLOT_SLEWS_NS, SLEW_COLOURS):
        body.append(f'<path d="M{x} {MARGIN + 26}h24" stroke="{colour}" stroke-width="2"/>')
        body.append(text(x + 30, MARGIN + 30, f"{slew:g} ns"))
        x += 90
    for edge, dashes in EDGE_DASHES.items():
        dash = f' stroke-dasharray="{dashes}"' if dashes else ""
        body.append(f'<path d="M{x} {MARGIN + 26}h24" stroke="#000000" stroke-width="1.5"{dash}/>')
        body.append(text(x + 30, MARGIN + 30, f"{edge} delay"))
        x += 100
    body.append("</g>")

    for index, (pins, output, when, curves) in enumerate(shown):
        ox = MARGIN + (index % columns) * PANEL_WIDTH
        oy = first_row + (index // columns) * PANEL_HEIGHT
        left, top = ox + PLOT_LEFT, oy + PLOT_TOP
        right, bottom = left + plot_width, top + plot_height
        heading = f"{', '.join(pins)} to {output}"

        def x_of(load):
            return left + 6 + (math.log10(load) - low) / span * (plot_width - 12)

        def y_of(delay):
            return bottom - delay / delay_top * plot_height

        body.append('<g class="panel">')
        body.append(f"<title>{escape(heading + (f' when {when}' if when else ''))}</title>")
        body.append(text(ox + PLOT_LEFT, oy + 14, heading, font_weight="bold"))
        if when:
            body.append(text(ox + PLOT_LEFT, oy + 29, f"when {when}", font_size="11"))

        # axes
        body.append('<g class="x-axis" stroke="#dddddd">')
        body += [f'<path d="M{number(x_of(load))} {number(top)}V{number(bottom)}"/>' for load in loads]
        body.append("</g>")
        body.append('<g class="x-labels" text-anchor="middle" font-size="11">')
        body += [text(x_of(load), bottom + 15, f"{load:g}") for load in loads]
        body.append("</g>")
        ticks = [step * count for count in range(round(delay_top / step) + 1)]
        body.append('<g class="y-axis" stroke="#dddddd">')
        body += [f'<path d="M{number(left)} {number(y_of(tick))}H{number(right)}"/>' for tick in ticks]
        body.append("</g>")
        body.append('<g class="y-labels" text-anchor="end" font-size="11">')
        body += [text(left - 5, y_of(tick) + 4, f"{tick:g}") for tick in ticks]
        body.append("</g>")
        body.append(f'<rect x="{number(left)}" y="{number(top)}" width="{number(plot_width)}" '
                    f'height="{number(plot_height)}" fill="none" stroke="#000000"/>')
        body.append(text((left + right) / 2, bottom + 34, "output load (fF), log scale", text_anchor="middle"))
        middle = (top + bottom) / 2
        body.append(text(ox + 16, middle, "delay (ps)", text_anchor="middle",
                         transform=f"rotate(-90 {number(ox + 16)} {number(middle)})"))

        # curves
        for kind, edge in zip(DELAY_TABLES, EDGE_DASHES):
            for slew, colour, curve in zip(PLOT_SLEWS_NS, SLEW_COLOURS, curves[kind]):
                dash = f' stroke-dasharray="{EDGE_DASHES[edge]}"' if EDGE_DASHES[edge] else ""
                line = " ".join(f"{number(x_of(load))},{number(y_of(delay))}" for load, delay in curve)
                body.append(f'<polyline class="{edge}" points="{line}" fill="none" stroke="{colour}" '
                            f'stroke-width="1.5"{dash}><title>{escape(heading)}, {edge}, {slew:g} ns</title>'
                            "</polyline>")
                body.append(f'<g fill="{colour}">' + "".join(
                    f'<circle cx="{number(x_of(load))}" cy="{number(y_of(delay))}" r="2.2"/>' for load, delay in curve)
                    + "</g>")
        body.append("</g>")

    notice = f"Generated by arquet from the Liberty file {library} for {cell.name}; do not edit."
    return document(width, height, notice, body)
