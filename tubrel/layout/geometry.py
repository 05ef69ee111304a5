"""Integer layout geometry in Magic's internal grid of 5 nm, and the wiring rules used."""

from dataclasses import dataclass

GRID_UM = 0.005

# The kit generator draws each finger about its centre, so finger widths and lengths must be whole
# multiples of 10 nm for the edges to land on the 5 nm grid.
SIZE_DECIMALS = 2
SIZE_GRID_NM = 10


def units(microns):
    return round(microns / GRID_UM)


def microns(value):
    return value * GRID_UM


def on_size_grid(microns):
    return abs(microns - round(microns, SIZE_DECIMALS)) < 1e-9


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center_x(self):
        return (self.x0 + self.x1) // 2

    @property
    def center_y(self):
        return (self.y0 + self.y1) // 2


def box(x, y, half_width, half_height):
    return Rect(x - half_width, y - half_height, x + half_width, y + half_height)


# Magic draws a via as its cut plus the least enclosure
VIA3_HALF = 32
VIA_END = 10

STRAP_HALF = 42
TRACK_HALF = 40
PITCH = 160
STRAP_LEAST = 120


class Shapes:
    """Paint on Magic layers, kept in drawing order."""

    def __init__(self):
        self.paint = []

    def add(self, layer, rect):
        self.paint.append((layer, rect))

    def extend(self, other, dx=0, dy=0):
        for layer, rect in other.paint:
            self.paint.append((layer, rect.moved(dx, dy)))

    def via3(self, x, y):
        self.add("via3", box(x, y, VIA3_HALF, VIA3_HALF))
        self.add("metal4", box(x, y, VIA3_HALF + 1, VIA3_HALF + 1))
        self.add("metal3", box(x, y, VIA3_HALF + VIA_END, VIA3_HALF))
