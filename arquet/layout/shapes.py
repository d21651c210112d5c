from dataclasses import dataclass, field

GRID_NM = 5


class GridError(ValueError):
    pass


def to_nm(value_um):
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6:
        raise GridError(f"{value_um} um is not a whole number of nanometres")
    return nm


def on_grid(value_um):
    try:
        return to_nm(value_um) % GRID_NM == 0
    except GridError:
        return False


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""
    purpose: str = "drawing"

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not on_grid(value):
                raise GridError(f"{self.layer} shape of net '{self.net}' at {value} um is off the {GRID_NM} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GridError(f"{self.layer} shape of net '{self.net}' is empty: "
                            f"({self.x0}, {self.y0}) to ({self.x1}, {self.y1})")

    @property
    def width(self):
        return round(self.x1 - self.x0, 6)

    @property
    def height(self):
        return round(self.y1 - self.y0, 6)

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1


@dataclass(frozen=True)
class Label:
    text: str
    x: float
    y: float
    layer: str = "Metal1"


@dataclass
class CellLayout:
    name: str
    width: float
    height: float
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    access: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1, net="", purpose="drawing"):
        shape = Shape(layer, round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4), net, purpose)
        self.shapes.append(shape)
        return shape

    def on(self, layer, purpose="drawing"):
        return [s for s in self.shapes if s.layer == layer and s.purpose == purpose]

    def nets(self):
        return sorted({s.net for s in self.shapes if s.net})
