import re

from arquet.layout.antenna import AntennaError, pin_antennas
from arquet.layout.shapes import GridError, to_nm

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1",)
METAL_LIKE = re.compile(r"(?i)(top)?metal|m\d|tm\d")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}
PREAMBLE = ('VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "")


class AbstractError(ValueError):
    pass


def um(nm):
    whole, fraction = divmod(abs(nm), 1000)
    text = f"{whole}.{fraction:03d}".rstrip("0").rstrip(".")
    return f"-{text}" if nm < 0 else text


def length(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise AbstractError(f"{what} {value!r} is not a number")
    try:
        nm = to_nm(value)
    except GridError as error:
        raise AbstractError(f"{what}: {error}") from None
    if nm <= 0:
        raise AbstractError(f"{what} {value!r} is not positive")
    return nm


def square_um(nm2):
    whole, fraction = divmod(nm2, 1000000)
    return f"{whole}.{fraction:06d}".rstrip("0").rstrip(".")


def box(shape):
    return tuple(to_nm(value) for value in (shape.x0, shape.y0, shape.x1, shape.y1))


def rect_line(rect, indent):
    return f"{indent}RECT {' '.join(um(value) for value in rect)} ;"


def uncovered(rect, holes):
    """The parts of rect outside every hole, as rectangles in nm."""
    x0, y0, x1, y1 = rect
    holes = [hole for hole in holes if hole[0] < x1 and x0 < hole[2] and hole[1] < y1 and y0 < hole[3]]
    if not holes:
        return [rect]
    xs = sorted({x0, x1} | {min(max(value, x0), x1) for hole in holes for value in (hole[0], hole[2])})
    ys = sorted({y0, y1} | {min(max(value, y0), y1) for hole in holes for value in (hole[1], hole[3])})

    # horizontal runs a band, joined upwards while a run repeats
    pieces, growing = [], {}
    for bottom, top in zip(ys, ys[1:]):
        runs, start = [], None
        for left, right in zip(xs, xs[1:]):
            covered = any(h[0] <= left and right <= h[2] and h[1] <= bottom and top <= h[3] for h in holes)
            if covered:
                if start is not None:
                    runs.append((start, left))
                start = None
            elif start is None:
                start = left
        if start is not None:
            runs.append((start, x1))
        for run in [run for run in growing if run not in runs]:
            pieces.append((run[0], growing.pop(run), run[1], bottom))
        for run in runs:
            growing.setdefault(run, bottom)
    pieces.extend((run[0], start, run[1], y1) for run, start in growing.items())
    return pieces


def macro_class(cell):
    if not cell.row:
        return "BLOCK"
    if not cell.signal_ports and "tap" in cell.name:
        return "CORE WELLTAP"
    if not cell.signal_ports and "fill" in cell.name:
        return "CORE SPACER"
    if not cell.inputs and "tiehi" in cell.name:
        return "CORE TIEHIGH"
    if not cell.inputs and "tielo" in cell.name:
        return "CORE TIELOW"
    return "CORE"


def check(layout, cell, site_name):
    if layout.name != cell.name:
        raise AbstractError(f"layout {layout.name} is not of cell {cell.name}")
    if not NAME.match(cell.name):
        raise AbstractError(f"cell name {cell.name!r} cannot be written in LEF")
    if not NAME.match(str(site_name)):
        raise AbstractError(f"{cell.name}: site name {site_name!r} cannot be written in LEF")
    ports = {port.name for port in cell.ports}
    for port in cell.ports:
        if not NAME.match(port.name) or port.direction not in DIRECTIONS or port.use not in USES:
            raise AbstractError(f"{cell.name}: port {port.name!r} has direction {port.direction!r} "
                                f"and use {port.use!r}")
    for shape in layout.shapes:
        if shape.layer not in METALS:
            if METAL_LIKE.match(shape.layer):
                raise AbstractError(f"{cell.name}: layer {shape.layer!r} is not a metal of the kit's technology LEF")
            if shape.purpose == "pin":
                raise AbstractError(f"{cell.name}: pin of net '{shape.net}' on {shape.layer}, which is not a metal")
            continue
        if shape.purpose not in ("drawing", "pin"):
            raise AbstractError(f"{cell.name}: {shape.layer} shape of net '{shape.net}' "
                                f"has purpose {shape.purpose!r}")
        if shape.purpose == "pin" and shape.net not in ports:
            raise AbstractError(f"{cell.name}: pin shape on {shape.layer} belongs to '{shape.net}', "
                                f"which is not a port")


def antenna_lines(antenna):
    lines = []
    if antenna.diffusion:
        lines.append(f"    ANTENNADIFFAREA {square_um(antenna.diffusion)} LAYER Metal1 ;")
    if antenna.gate:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {square_um(antenna.gate)} LAYER Metal1 ;"]
    return lines


def pin_lines(layout, cell, port, antenna=None):
    shapes = [shape for shape in layout.shapes if shape.purpose == "pin" and shape.net == port.name]
    if not shapes:
        raise AbstractError(f"{cell.name}: port {port.name} has no pin shape")
    lines = [f"  PIN {port.name}",
             f"    DIRECTION {DIRECTIONS[port.direction]} ;",
             f"    USE {USES[port.use]} ;"]
    if port.use != "signal":
        lines.append("    SHAPE ABUTMENT ;")
    if antenna is not None:
        lines.extend(antenna_lines(antenna))
    lines.append("    PORT")
    for layer in METALS:
        rects = sorted({box(shape) for shape in shapes if shape.layer == layer})
        if rects:
            lines.append(f"      LAYER {layer} ;")
            lines.extend(rect_line(rect, "        ") for rect in rects)
    lines.append("    END")
    lines.append(f"  END {port.name}")
    return lines


def obstruction_lines(layout):
    lines = []

    # the cell's own vias are obstructions too, so that a via of the router keeps V1.b from them
    for layer in METALS[:1] + CUTS + METALS[1:]:
        pins = {}
        for shape in layout.shapes:
            if shape.layer == layer and shape.purpose == "pin":
                pins.setdefault(shape.net, []).append(box(shape))
        rects = set()
        for shape in layout.shapes:
            if shape.layer == layer and shape.purpose == "drawing":
                holes = pins.get(shape.net, []) if shape.net else []
                rects.update(uncovered(box(shape), holes))
        if rects:
            lines.append(f"    LAYER {layer} ;")
            lines.extend(rect_line(rect, "      ") for rect in sorted(rects))
    return ["  OBS"] + lines + ["  END"] if lines else []


def write(layout, cell, site_name):
    check(layout, cell, site_name)
    width = length(layout.width, f"{cell.name} width")
    height = length(layout.height, f"{cell.name} height")
    try:
        antennas = pin_antennas(layout, cell)
    except AntennaError as error:
        raise AbstractError(str(error)) from None

    lines = [f"# Generated by arquet from the drawn layout of {cell.name}; do not edit.", *PREAMBLE]
    lines += [f"MACRO {cell.name}",
              f"  CLASS {macro_class(cell)} ;",
              "  ORIGIN 0 0 ;",
              f"  FOREIGN {cell.name} 0 0 ;",
              f"  SIZE {um(width)} BY {um(height)} ;",
              "  SYMMETRY X Y ;"]
    if cell.row:
        lines.append(f"  SITE {site_name} ;")

    for port in cell.ports:
        lines.extend(pin_lines(layout, cell, port, antennas.get(port.name)))
    lines.extend(obstruction_lines(layout))

    lines += [f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_site(site_name, width, height):
    if not NAME.match(str(site_name)):
        raise AbstractError(f"site name {site_name!r} cannot be written in LEF")
    width = length(width, f"site {site_name} width")
    height = length(height, f"site {site_name} height")
    lines = ["# Generated by arquet; do not edit.", *PREAMBLE,
             f"SITE {site_name}",
             "  CLASS CORE ;",
             "  SYMMETRY Y ;",
             f"  SIZE {um(width)} BY {um(height)} ;",
             f"END {site_name}",
             "",
             "END LIBRARY"]
    return "\n".join(lines) + "\n"


MACRO = re.compile(r"^MACRO (\S+)\n.*?^END \1\n", re.M | re.S)


def write_library(site_text, macro_texts):
    """One LEF of the whole library, the site ahead of every macro, for a tool that reads one file."""
    site = re.search(r"^SITE (\S+)\n.*?^END \1\n", site_text, re.M | re.S)
    if site is None:
        raise AbstractError("the site LEF holds no SITE")
    blocks = []
    for text in macro_texts:
        macros = [match.group(0) for match in MACRO.finditer(text)]
        if len(macros) != 1:
            raise AbstractError(f"a cell LEF holds {len(macros)} macros, not one")
        blocks.append(macros[0])
    lines = ["# Generated by arquet from the LEF of the site and of every cell; do not edit.", *PREAMBLE,
             site.group(0), *blocks]
    return "\n".join(lines) + "\nEND LIBRARY\n"
