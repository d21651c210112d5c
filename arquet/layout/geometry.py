import math
from dataclasses import dataclass


def nm(value_um):
    return round(value_um * 1000)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def distance(self, other):
        dx = max(self.x0 - other.x1, other.x0 - self.x1, 0)
        dy = max(self.y0 - other.y1, other.y0 - self.y1, 0)
        if dx and dy:
            return math.hypot(dx, dy)
        return max(dx, dy)
