"""Places the block cells in rows and wires them by a fixed scheme.

Every net used in a row gets one metal4 track over that row; each cell's pin, the top of its
metal3 spine, reaches the track by a metal3 strap with a via3 where they cross. A net with tracks
in several rows has a metal3 trunk right of the rows, joined to each of its tracks by one via3.
"""

from dataclasses import dataclass, field

from .errors import LayoutError
from .geometry import PITCH, STRAP_HALF, STRAP_LEAST, TRACK_HALF, VIA3_HALF, Rect, Shapes, box, units

ROW_GAP = units(2.0)
TRUNK_GAP = units(2.0)
WIDTH_STEP = units(5.0)
TRACK_LEAST = units(1.0)
MOST_ASPECT = 2.0

# room between the rings of neighbouring cells
CELL_GAP = units(1.0)


@dataclass
class Template:
    """A block cell as the floorplan sees it: its pins and the room it needs."""

    cell: str
    pins: dict
    footprint: Rect


@dataclass(frozen=True)
class Block:
    name: str
    group: str
    ports: tuple

    def nets(self):
        return {net: net for net in self.ports}


@dataclass
class Placed:
    device: object
    template: object
    x: int = 0
    y: int = 0

    def pin(self, terminal):
        x, y = self.template.pins[terminal]
        return x + self.x, y + self.y


@dataclass
class Track:
    net: str
    row: object
    y: int
    x0: int
    x1: int


@dataclass
class Row:
    block: str
    members: list = field(default_factory=list)
    width: int = 0
    y: int = 0
    height: int = 0
    tracks: dict = field(default_factory=dict)

    def nets(self):
        seen = []
        for member in self.members:
            for net in member.device.nets().values():
                if net not in seen:
                    seen.append(net)
        return seen


@dataclass
class Trunk:
    net: str
    x: int
    tracks: list


def fill_rows(groups, templates, width):
    rows = []
    for name, devices in groups:
        row = Row(name)
        rows.append(row)
        for device in devices:
            template = templates[device.name]
            size = template.footprint.width
            room = CELL_GAP if row.members else 0
            if row.members and row.width + room + size > width:
                row = Row(name)
                rows.append(row)
                room = 0
            placed = Placed(device, template, x=row.width + room - template.footprint.x0)
            row.members.append(placed)
            row.width += room + size
    return rows


def row_height(row):
    devices = max(member.template.footprint.height for member in row.members)
    return max(devices, (len(row.nets()) + 1) * PITCH)


def extent(rows):
    height = sum(row_height(row) for row in rows) + ROW_GAP * (len(rows) - 1)
    width = max(row.width for row in rows)
    return width, height


def choose_rows(groups, templates):
    """Takes the row width with the least area among shapes no more than twice as long as wide."""
    widest = max(template.footprint.width for template in templates.values())
    total = sum(template.footprint.width + CELL_GAP for template in templates.values())
    best = None
    width = widest
    while width <= total + WIDTH_STEP:
        rows = fill_rows(groups, templates, width)
        length, height = extent(rows)
        score = (max(length, height) / min(length, height) > MOST_ASPECT, length * height)
        if best is None or score < best[0]:
            best = (score, rows)
        width += WIDTH_STEP
    return best[1]


def stack(rows):
    y = 0
    for row in rows:
        row.height = row_height(row)
        row.y = y
        for member in row.members:
            member.y = y - member.template.footprint.y0
        y += row.height + ROW_GAP


def lay_tracks(row):
    pins = {}
    for member in row.members:
        for terminal, net in member.device.nets().items():
            pins.setdefault(net, []).append(member.pin(terminal))
    order = sorted(pins, key=lambda net: sum(y for _, y in pins[net]) / len(pins[net]))
    for slot, net in enumerate(order):
        xs = [x for x, _ in pins[net]]
        y = row.y + PITCH + slot * PITCH
        row.tracks[net] = Track(net, row, y, min(xs), max(xs))
    return pins


def strap(shapes, x, pin_y, track_y):
    low, high = sorted((pin_y, track_y))
    low -= VIA3_HALF
    high += VIA3_HALF
    if high - low < STRAP_LEAST:
        middle = (low + high) // 2
        low, high = middle - STRAP_LEAST // 2, middle + STRAP_LEAST // 2
    shapes.add("metal3", Rect(x - STRAP_HALF, low, x + STRAP_HALF, high))


def assign_trunks(rows, right):
    spans = {}
    for row in rows:
        for net, track in row.tracks.items():
            spans.setdefault(net, []).append(track)
    trunks = []
    column_ends = []
    shared = [net for net, tracks in spans.items() if len(tracks) > 1]
    for net in sorted(shared, key=lambda net: min(track.y for track in spans[net])):
        tracks = spans[net]
        low = min(track.y for track in tracks)
        high = max(track.y for track in tracks)
        for column, end in enumerate(column_ends):
            if end + PITCH < low:
                column_ends[column] = high
                break
        else:
            column = len(column_ends)
            column_ends.append(high)
        trunks.append(Trunk(net, right + STRAP_HALF + column * PITCH, tracks))
    return trunks


@dataclass
class Floorplan:
    rows: list
    trunks: list
    shapes: Shapes
    labels: list
    bounds: Rect


def check_substrate(devices):
    substrate = {device.bulk for device in devices if device.polarity == "n"}
    if len(substrate) > 1:
        raise LayoutError(f"nfet bulks on {', '.join(sorted(substrate))}, but all nfets share one substrate tie")


def plan(netlist, cells):
    blocks = [Block(cell.name, cell.block, tuple(cell.pins)) for cell in cells]
    templates = {cell.name: Template(cell.name, cell.pins, cell.bounds) for cell in cells}
    rows = choose_rows([("top", blocks)], templates)
    stack(rows)

    # straps from every pin to its track
    shapes = Shapes()
    for row in rows:
        lay_tracks(row)
        for member in row.members:
            for terminal, net in member.device.nets().items():
                x, y = member.pin(terminal)
                strap(shapes, x, y, row.tracks[net].y)
                shapes.via3(x, row.tracks[net].y)

    # trunks between rows
    right = max(row.width for row in rows) + TRUNK_GAP
    trunks = assign_trunks(rows, right)
    for trunk in trunks:
        low = min(track.y for track in trunk.tracks) - VIA3_HALF
        high = max(track.y for track in trunk.tracks) + VIA3_HALF
        shapes.add("metal3", Rect(trunk.x - STRAP_HALF, low, trunk.x + STRAP_HALF, high))
        for track in trunk.tracks:
            track.x1 = max(track.x1, trunk.x)
            shapes.via3(trunk.x, track.y)

    for row in rows:
        for track in row.tracks.values():
            track.x1 = max(track.x1, track.x0 + TRACK_LEAST)
            outline = Rect(track.x0 - STRAP_HALF, track.y - TRACK_HALF, track.x1 + STRAP_HALF, track.y + TRACK_HALF)
            shapes.add("metal4", outline)

    # port labels on a trunk or on the one track
    labels = []
    trunk_of = {trunk.net: trunk for trunk in trunks}
    for index, port in enumerate(netlist.ports, start=1):
        if port in trunk_of:
            trunk = trunk_of[port]
            y = trunk.tracks[0].y
            labels.append((port, index, "metal3", box(trunk.x, y, STRAP_HALF, VIA3_HALF)))
            continue
        track = next((row.tracks[port] for row in rows if port in row.tracks), None)
        if track is None:
            raise LayoutError(f"port {port} reaches no transistor")
        labels.append((port, index, "metal4", box(track.x1, track.y, STRAP_HALF, TRACK_HALF)))

    bounds = None
    for _, rect in shapes.paint:
        bounds = rect if bounds is None else bounds.union(rect)
    for row in rows:
        for member in row.members:
            bounds = bounds.union(member.template.footprint.moved(member.x, member.y))
    return Floorplan(rows, trunks, shapes, labels, bounds)
