"""Rows of transistor fingers drawn from a sequence of device names.

A row is read left to right from tokens: a device name is one finger of that device, D is a
dummy finger and | breaks the diffusion. Neighbouring fingers share diffusion where they share a
net, and each finger is turned so that the row has the fewest breaks, ends on the row's end net
and leaves sources at the edges of its islands. A dummy takes the net of the diffusion it shares
on gate, drain and source, or the bulk net on diffusion of its own. The fingers are painted with
the same geometry as the kit's Magic generator draws.
"""

from dataclasses import dataclass, field

from .errors import LayoutError
from .geometry import Rect, Shapes

DUMMY = "D"
BREAK = "|"

# Finger geometry, in Magic's 5 nm units, as the kit's generator draws it
CONTACT = 34
CONTACT_GAP = 12
DIFFUSION_END = 12
ENDCAP = 26
COLUMN_METAL = 6

# gate contact above the diffusion: (contact from the diffusion edge, poly top), by polarity
GATE_CONTACT = {"n": (38, 88), "p": (47, 97)}
WIDE_GATE = 66
DIFFUSION_SPACE = {False: 54, True: 60}

# routing on metal2 tracks joined by via1
VIA1_HALF = 26
VIA1_METAL_HALF = 36
TRACK_HALF = 26
TRACK_PITCH = 120
STUB_HALF = 26

LAYERS = {
    # (diffusion, contact, gate) of the three devices that tubrel/kit.py knows, by (polarity, thick)
    ("n", False): ("ndiff", "ndiffc", "nmoslvt"),
    ("n", True): ("mvndiff", "mvndiffc", "nnmos"),
    ("p", False): ("pdiff", "pdiffc", "pmoslvt"),
}


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str
    width: int
    length: int
    thick: bool

    @property
    def dummy(self):
        return self.device == DUMMY


@dataclass(frozen=True)
class Part:
    """A device as a row sees it: its nets, finger size and oxide."""

    name: str
    drain: str
    gate: str
    source: str
    width: int
    length: int
    thick: bool


def shares(left, right):
    return (left.width, left.thick) == (right.width, right.thick)


def turned(part, flipped):
    return (part.drain, part.source) if flipped else (part.source, part.drain)


def orient(parts, forced, end_net):
    """Chooses each finger's turn; forced[i] is True where a break must lie before finger i."""
    def edge(part, net):
        return 0 if net == part.source else 1

    best = []
    for flipped in (False, True):
        left, _ = turned(parts[0], flipped)
        cost = (1000 if end_net and left != end_net else 0) + edge(parts[0], left)
        best.append((cost, [flipped]))
    for index in range(1, len(parts)):
        part, previous = parts[index], parts[index - 1]
        step = []
        for flipped in (False, True):
            left, _ = turned(part, flipped)
            options = []
            for cost, turns in best:
                _, right = turned(previous, turns[-1])
                if forced[index] or not shares(previous, part):
                    cost += edge(previous, right) + edge(part, left)
                elif right != left:
                    cost += 100 + edge(previous, right) + edge(part, left)
                options.append((cost, turns + [flipped]))
            step.append(min(options, key=lambda option: option[0]))
        best = step
    final = []
    for cost, turns in best:
        _, right = turned(parts[-1], turns[-1])
        final.append((cost + (1000 if end_net and right != end_net else 0) + edge(parts[-1], right), turns))
    return min(final, key=lambda option: option[0])[1]


def arrange(tokens, parts, bulk, end_net=None):
    """Islands of fingers, left to right, from a token sequence."""
    items = []
    broken = True
    for token in tokens:
        if token == BREAK:
            broken = True
            continue
        if token != DUMMY and token not in parts:
            raise LayoutError(f"the arrangement names {token}, which the netlist does not hold")
        items.append((token, broken))
        broken = False
    real = [index for index, (token, _) in enumerate(items) if token != DUMMY]
    if not real:
        raise LayoutError("a row holds no device")

    # a break before a real finger is forced by a | or by a dummy between it and the last one
    forced = []
    for number, index in enumerate(real):
        before = real[number - 1] if number else -1
        forced.append(index - before > 1 or any(items[between][1] for between in range(before + 1, index + 1)))
    turns = orient([parts[items[index][0]] for index in real], forced, end_net)

    fingers = [None] * len(items)
    for index, flipped in zip(real, turns):
        part = parts[items[index][0]]
        left, right = turned(part, flipped)
        fingers[index] = Finger(part.name, part.gate, left, right, part.width, part.length, part.thick)

    # a dummy takes the net of the real finger it touches, else the bulk
    for index, (token, broken) in enumerate(items):
        if token != DUMMY:
            continue
        net = None
        if index and not broken and fingers[index - 1] is not None:
            net = fingers[index - 1].right
        for after in range(index + 1, len(items)):
            if items[after][1]:
                break
            if items[after][0] != DUMMY:
                net = net or fingers[after].left
                break
        closest = min(real, key=lambda position: abs(position - index))
        model = parts[items[closest][0]]
        net = net or bulk
        fingers[index] = Finger(DUMMY, net, net, net, model.width, model.length, model.thick)

    islands = []
    for index, finger in enumerate(fingers):
        previous = fingers[index - 1] if index else None
        joined = previous is not None and not items[index][1] and previous.right == finger.left
        if joined and shares(previous, finger):
            islands[-1].append(finger)
        else:
            islands.append([finger])
    return islands


@dataclass
class Column:
    x: int
    net: str
    width: int
    top: int


@dataclass
class Gate:
    x: int
    net: str
    pad: Rect


@dataclass
class Row:
    """A painted row in its own frame, the diffusion's bottom edge at y = 0."""

    polarity: str
    shapes: Shapes = field(default_factory=Shapes)
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    right: int = 0

    def bounds(self):
        return bounding(rect for _, rect in self.shapes.paint)


def bounding(rects):
    result = None
    for rect in rects:
        result = rect if result is None else result.union(rect)
    return result


def pitch(length):
    return length + 2 * CONTACT_GAP + CONTACT


def paint_column(row, contact, x, width, net):
    shapes = row.shapes
    shapes.add("locali", Rect(x, CONTACT_GAP - 16, x + CONTACT, width - CONTACT_GAP + 16))
    shapes.add(contact, Rect(x, CONTACT_GAP, x + CONTACT, width - CONTACT_GAP))
    shapes.add("viali", Rect(x, CONTACT_GAP, x + CONTACT, width - CONTACT_GAP))
    shapes.add("metal1", Rect(x - COLUMN_METAL, 0, x + CONTACT + COLUMN_METAL, width))
    row.columns.append(Column(x + CONTACT // 2, net, width, width))


def paint_gate(row, gate_layer, x, finger):
    shapes = row.shapes
    width, length = finger.width, finger.length
    contact_low, poly_top = GATE_CONTACT[row.polarity]
    shapes.add(gate_layer, Rect(x, 0, x + length, width))
    shapes.add("poly", Rect(x, -ENDCAP, x + length, 0))
    middle = x + length // 2
    if length >= WIDE_GATE:
        shapes.add("poly", Rect(x, width, x + length, width + poly_top))
        pad = Rect(x + 16, width + contact_low, x + length - 16, width + contact_low + CONTACT)
        shapes.add("locali", Rect(x, pad.y0, x + length, pad.y1))
        metal = Rect(x + 4, pad.y0 - 6, x + length - 4, pad.y1 + 6)
    else:
        shapes.add("poly", Rect(x, width, x + length, width + contact_low - 16))
        shapes.add("poly", Rect(middle - 33, width + contact_low - 16, middle + 33, width + poly_top))
        pad = Rect(middle - 17, width + contact_low, middle + 17, width + contact_low + CONTACT)
        shapes.add("locali", Rect(middle - 33, pad.y0, middle + 33, pad.y1))
        metal = Rect(middle - 29, pad.y0 - 6, middle + 29, pad.y1 + 6)
    shapes.add("polycont", pad)
    shapes.add("viali", pad)
    shapes.add("metal1", metal)
    return Gate(middle, finger.gate, metal)


SEGMENT_GAP = {False: 400, True: 600}


def draw(segments, polarity):
    """Paints segments of islands side by side and returns the row with its columns and gates."""
    row = Row(polarity)
    x = 0
    previous = None
    for segment in segments:
        for number, island in enumerate(segment):
            thick = island[0].thick
            if (polarity, thick) not in LAYERS:
                raise LayoutError(f"no {'thick' if thick else 'thin'} {polarity}fet is drawn")
            diffusion, contact, gate_layer = LAYERS[(polarity, thick)]
            if previous is not None:
                gap = DIFFUSION_SPACE[thick or previous] if number else SEGMENT_GAP[thick != previous]
                x += gap
            previous = thick
            width = island[0].width
            start = x
            column = x + DIFFUSION_END
            paint_column(row, contact, column, width, island[0].left)
            for finger in island:
                gate_x = column + CONTACT + CONTACT_GAP
                gate = paint_gate(row, gate_layer, gate_x, finger)
                column = gate_x + finger.length + CONTACT_GAP
                paint_column(row, contact, column, width, finger.right)
                row.fingers.append((finger, gate_x))
                if finger.dummy:
                    tie_dummy(row, gate, finger, island)
                else:
                    row.gates.append(gate)
            x = column + CONTACT + DIFFUSION_END
            row.shapes.paint.insert(0, (diffusion, Rect(start, 0, x, width)))
    row.right = x
    return row


def tie_dummy(row, gate, finger, island):
    """Joins a dummy's gate to its outer column on metal1."""
    first = island[0] is finger
    columns = row.columns
    outer = columns[-2] if first else columns[-1]
    if not first and island[-1] is not finger and len(island) > 1:
        raise LayoutError("a dummy must stand at the end of its island")
    top = gate.pad.y1
    half = CONTACT // 2 + COLUMN_METAL
    row.shapes.add("metal1", Rect(outer.x - half, 0, outer.x + half, top))
    if outer.x < gate.x:
        row.shapes.add("metal1", Rect(outer.x - half, gate.pad.y0, gate.pad.x1, top))
    else:
        row.shapes.add("metal1", Rect(gate.pad.x0, gate.pad.y0, outer.x + half, top))
    outer.top = top


def route(row):
    """Metal2 tracks for the row's nets: diffusion nets over the diffusion where they fit, else
    below it, and gate nets above the gate contacts. A net that is both has a track of each
    kind. Each pin reaches its track by via1; row.spans holds each track's pin extent."""
    shapes = row.shapes
    diffusion_nets = ordered(column.net for column in row.columns)
    gate_nets = ordered(gate.net for gate in row.gates)
    least = min(column.width for column in row.columns)
    if least - VIA1_METAL_HALF - TRACK_PITCH * len(diffusion_nets) >= VIA1_METAL_HALF:
        levels = [least - TRACK_PITCH - slot * TRACK_PITCH for slot in range(len(diffusion_nets))]
    else:
        levels = [-ENDCAP - TRACK_PITCH - slot * TRACK_PITCH for slot in range(len(diffusion_nets))]
    row.tracks = {(net, "diffusion"): level for net, level in zip(diffusion_nets, levels)}
    highest = max([gate.pad.y1 for gate in row.gates] + [column.top for column in row.columns])
    for slot, net in enumerate(gate_nets):
        row.tracks[(net, "gate")] = highest + VIA1_METAL_HALF + 10 + slot * TRACK_PITCH

    spans = {}
    for column in row.columns:
        y = row.tracks[(column.net, "diffusion")]
        if y < 0:
            half = CONTACT // 2 + COLUMN_METAL
            shapes.add("metal1", Rect(column.x - half, y - VIA1_METAL_HALF, column.x + half, 0))
        via1(shapes, column.x, y)
        spans.setdefault((column.net, "diffusion"), []).append(column.x)
    for gate in row.gates:
        y = row.tracks[(gate.net, "gate")]
        shapes.add("metal1", Rect(gate.x - STUB_HALF, gate.pad.y0, gate.x + STUB_HALF, y))
        via1(shapes, gate.x, y)
        spans.setdefault((gate.net, "gate"), []).append(gate.x)
    row.spans = {key: (min(xs), max(xs)) for key, xs in spans.items()}


def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def via1(shapes, x, y):
    shapes.add("metal1", Rect(x - VIA1_HALF, y - VIA1_METAL_HALF, x + VIA1_HALF, y + VIA1_METAL_HALF))
    shapes.add("via1", Rect(x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF))
