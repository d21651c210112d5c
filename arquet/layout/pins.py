import re
from dataclasses import dataclass, field
from pathlib import Path

from arquet.layout.geometry import Rect, nm

LAYERS = ("Metal1", "Via1", "Metal2")
POWER_USES = ("POWER", "GROUND")
NUMBER = re.compile(r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")


class PinError(Exception):
    pass


@dataclass
class Macro:
    """A cell's Metal1, Via1 and Metal2 in nm: its pins' shapes by pin, and its obstructions."""
    name: str
    width: int
    height: int
    pins: dict = field(default_factory=dict)
    uses: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)

    def signal_pins(self):
        return [pin for pin in self.pins if self.uses.get(pin, "SIGNAL") not in POWER_USES]


@dataclass(frozen=True)
class PinAccess:
    """Access points of each signal pin, the cell's Metal2 tracks that its own Metal2 covers, and the
    pin Metal2 that holds no track, as (pin, x0, x1) in nm."""
    cell: str
    points: dict
    tracks: int
    covered: int
    off_grid: tuple

    def least(self):
        return least_points(self.points, self.cell)

    def few(self, enough=2):
        return [pin for pin, count in self.points.items() if count < enough]


# reading a LEF

def coordinate(word, where):
    if not NUMBER.match(word):
        raise PinError(f"{where}: {word!r} is not a number")
    return nm(float(word))


def statement(line):
    return line.split("#", 1)[0].replace(";", " ; ").split()


def read_macro(path, name):
    """The macro of the cell in a LEF file, from its pins' and obstructions' Metal1, Via1 and Metal2."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PinError(f"cannot read the LEF {path}: {error}") from None

    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if statement(line)[:2] == ["MACRO", name]), None)
    if start is None:
        raise PinError(f"{path} has no macro {name}")

    macro, size = Macro(name, 0, 0), None
    pin, part, layer = None, None, None
    for number, line in enumerate(lines[start + 1:], start + 2):
        words = statement(line)
        where = f"{path}:{number}"
        if not words:
            continue
        head = words[0]

        if head == "END":
            if len(words) == 1 and part is not None:
                part, layer = None, None
            elif words[1:2] == [pin] and part is None and pin is not None:
                pin = None
            elif words[1:2] == [name] and part is None and pin is None:
                break
            else:
                raise PinError(f"{where}: {line.strip()!r} ends no open block of {name}")
        elif head == "MACRO":
            raise PinError(f"{where}: macro {words[1:2]} begins inside {name}")
        elif head == "SIZE" and pin is None:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise PinError(f"{where}: cannot read the size {line.strip()!r}")
            size = (coordinate(words[1], where), coordinate(words[3], where))
        elif head == "PIN" and pin is None and part is None:
            if len(words) != 2:
                raise PinError(f"{where}: cannot read the pin {line.strip()!r}")
            pin = words[1]
            macro.pins.setdefault(pin, [])
        elif head == "USE" and pin is not None and part is None:
            macro.uses[pin] = words[1] if len(words) > 1 else ""
        elif head == "PORT" and pin is not None and part is None:
            part = "port"
        elif head == "OBS" and pin is None and part is None:
            part = "obstruction"
        elif head == "LAYER" and part is not None:
            if len(words) != 3 or words[2] != ";":
                raise PinError(f"{where}: cannot read the layer {line.strip()!r}")
            layer = words[1]
        elif head in ("RECT", "POLYGON", "VIA", "PATH") and part is not None:
            if head != "RECT":
                raise PinError(f"{where}: {head} is not read, only RECT")
            if layer is None:
                raise PinError(f"{where}: a rectangle before any LAYER")
            if len(words) != 6 or words[5] != ";":
                raise PinError(f"{where}: cannot read the rectangle {line.strip()!r}")
            x0, y0, x1, y1 = (coordinate(word, where) for word in words[1:5])
            if x1 <= x0 or y1 <= y0:
                raise PinError(f"{where}: the rectangle {line.strip()!r} is empty")
            if layer in LAYERS:
                rect = Rect(layer, x0, y0, x1, y1)
                if part == "port":
                    macro.pins[pin].append(rect)
                else:
                    macro.obstructions.append(rect)
    else:
        raise PinError(f"{path}: the macro {name} has no END {name}")

    if size is None:
        raise PinError(f"{path}: the macro {name} has no SIZE")
    macro.width, macro.height = size
    if not macro.pins:
        raise PinError(f"{path}: the macro {name} has no pin")
    return macro


# nets from the shapes

def touching(first, second):
    if first.layer == second.layer:
        return first.x0 <= second.x1 and second.x0 <= first.x1 and first.y0 <= second.y1 and second.y0 <= first.y1
    if "Via1" in (first.layer, second.layer):
        return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1
    return False


def nets(macro):
    """Each shape with its net: a pin's name, or a number for a net that reaches no pin. An obstruction
    takes the net of the pin that it touches on its layer or through Via1, since a LEF puts a pin's vias
    and the parts of its net outside the pin among the obstructions."""
    shapes = [(rect, pin) for pin, rects in macro.pins.items() for rect in rects]
    shapes += [(rect, None) for rect in macro.obstructions]
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for index, (rect, pin) in enumerate(shapes):
        for other in range(index):
            if (pin is not None and shapes[other][1] == pin) or touching(rect, shapes[other][0]):
                parent[root(index)] = root(other)

    named = {}
    for index, (rect, pin) in enumerate(shapes):
        if pin is None:
            continue
        held = named.setdefault(root(index), pin)
        if held != pin:
            raise PinError(f"{macro.name}: pins {held} and {pin} touch through the cell's shapes")
    return [(rect, named.get(root(index), root(index))) for index, (rect, _) in enumerate(shapes)]


# the track grid and the via

@dataclass(frozen=True)
class Grid:
    """Metal2 tracks through the site centres, Metal1 tracks at the track pitch, and the spacings and
    pads of a Via1, in nm, from the rule table and the template."""
    site: int
    pitch: int
    metal1_space: int
    via_space: int
    metal2_space: int
    metal2_width: int
    via_half: int
    metal1_pads: tuple
    metal2_pads: tuple

    @classmethod
    def of(cls, rules, template):
        via_half = nm(rules["V1.a"]) // 2
        metal1_long, metal1_short = via_half + nm(rules["V1.c1"]), via_half + nm(rules["V1.c"])
        metal2_long = via_half + nm(rules["Mn.c1"])
        metal2_short = max(nm(rules["Mn.a"]) // 2, via_half + nm(rules["Mn.c"]))
        return cls(
            site=nm(template.site_width), pitch=nm(template.track_pitch), metal1_space=nm(rules["M1.b"]),
            via_space=nm(rules["V1.b"]), metal2_space=nm(rules["Mn.b"]), metal2_width=nm(rules["Mn.a"]),
            via_half=via_half,
            metal1_pads=((metal1_long, metal1_short), (metal1_short, metal1_long)),
            metal2_pads=((metal2_long, metal2_short), (metal2_short, metal2_long)))

    def columns(self, width):
        return [self.site // 2 + index * self.site for index in range(width // self.site)]

    def rows(self, height):
        return [index * self.pitch for index in range(1, -(-height // self.pitch)) if index * self.pitch < height]


def around(layer, x, y, half_x, half_y):
    return Rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def clear(rect, others, space):
    return all(rect.distance(other) >= space for other in others)


def access_points(macro, grid, pin, shapes):
    """The on-grid Via1 access points of a pin as (x, y) in nm. A point lies on the pin's Metal1, and
    its via with one of the Metal1 pads and one of the Metal2 pads keeps M1.b, V1.b and Mn.b from
    every other net. The via also keeps V1.b from the pin's own Via1 unless it is one of them, since
    cut spacing holds within a net too."""
    own = [rect for rect, net in shapes if net == pin]
    others = {layer: [rect for rect, net in shapes if net != pin and rect.layer == layer] for layer in LAYERS}
    own_vias = [rect for rect in own if rect.layer == "Via1"]
    metal1 = [rect for rect in own if rect.layer == "Metal1"]

    found = []
    for x in grid.columns(macro.width):
        for y in grid.rows(macro.height):
            if not any(rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1 for rect in metal1):
                continue
            via = around("Via1", x, y, grid.via_half, grid.via_half)
            if not clear(via, others["Via1"], grid.via_space):
                continue
            if not clear(via, [rect for rect in own_vias if rect != via], grid.via_space):
                continue
            if not any(clear(around("Metal1", x, y, *pad), others["Metal1"], grid.metal1_space)
                       for pad in grid.metal1_pads):
                continue
            if not any(clear(around("Metal2", x, y, *pad), others["Metal2"], grid.metal2_space)
                       for pad in grid.metal2_pads):
                continue
            found.append((x, y))
    return found


def covered_tracks(macro, grid, shapes):
    """The Metal2 tracks of the cell that its own Metal2 covers: those with Metal2 of any net closer to
    the track centre than half a Metal2 width plus Mn.b, where no wire on the track fits beside it."""
    reach = grid.metal2_width // 2 + grid.metal2_space
    metal2 = [rect for rect, _ in shapes if rect.layer == "Metal2"]
    return [x for x in grid.columns(macro.width)
            if any(max(rect.x0 - x, x - rect.x1, 0) < reach for rect in metal2)]


def off_grid(macro, grid):
    columns = grid.columns(macro.width)
    found = []
    for pin in macro.signal_pins():
        for rect in macro.pins[pin]:
            if rect.layer == "Metal2" and not any(rect.x0 <= x <= rect.x1 for x in columns):
                found.append((pin, rect.x0, rect.x1))
    return tuple(found)


def least_points(points, cell):
    if not points:
        raise PinError(f"{cell} has no signal pin to count access points of")
    pins = iter(points)
    least = next(pins)
    for pin in pins:
        if points[pin] < points[least]:
            least = pin
    return points[least]


def measure(macro, rules, template):
    grid = Grid.of(rules, template)
    if macro.width % grid.site:
        raise PinError(f"{macro.name} is {macro.width} nm wide, not a whole number of {grid.site} nm sites")
    shapes = nets(macro)
    points = {pin: len(access_points(macro, grid, pin, shapes)) for pin in macro.signal_pins()}
    return PinAccess(macro.name, points, len(grid.columns(macro.width)),
                     len(covered_tracks(macro, grid, shapes)), off_grid(macro, grid))


def measure_lef(path, name, rules, template):
    return measure(read_macro(path, name), rules, template)
