"""The block cells: each top-level instance drawn as rows of finger arrays inside one substrate ring.

An OTA cell stacks its NMOS rows over p-tap strips and its PMOS rows inside one n-well whose
n-tap strips run along both long sides of every row and join into one ring. Each row's nets run
on metal2 tracks; a net used by several tracks, or one that leaves the cell, has a metal3 spine
right of the rows, which is also the cell's pin for the top level.
"""

from dataclasses import dataclass, field

from . import arrays
from .arrays import BREAK, DUMMY, Part
from .errors import LayoutError
from .geometry import Rect, Shapes, units

RING = 46
TAP = 34
MARGIN = 200
WELL_ENCLOSURE = 100
TAP_END = 100
SPINE_HALF = 34
SPINE_PITCH = 160
VIA2_HALF = 28
ROW_LENGTH = 20000
STRAP_STEP = 2000

# a track runs past its end vias, since via1 wants more metal2 on two opposite sides
TRACK_END = 40

TAPS = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}


def local(net, group):
    prefix = f"{group}/"
    return net[len(prefix):] if net.startswith(prefix) else net


def short(device):
    """A device's name inside its block, as xpair_p for xota1/xpair_p."""
    return device.name.split("/", 1)[-1]


def parts_of(devices):
    """Each device of a block as a row sees it, under its name inside the block."""
    parts = {}
    for device in devices:
        name = short(device)
        parts[name] = Part(
            name, device.drain, device.gate, device.source,
            units(device.w / device.nf), units(device.l), device.thick,
        )
    return parts


@dataclass
class RowSpec:
    polarity: str
    segments: list
    end_net: str = None


@dataclass
class Strip:
    polarity: str


@dataclass
class Well:
    items: list


def count(spec_items, parts, devices, block):
    drawn = {}
    for item in spec_items:
        rows = item.items if isinstance(item, Well) else [item]
        for row in rows:
            if isinstance(row, RowSpec):
                for segment in row.segments:
                    for token in segment:
                        drawn[token] = drawn.get(token, 0) + 1
    for device in devices:
        name = short(device)
        if drawn.get(name, 0) != device.nf:
            raise LayoutError(
                f"the arrangement of {block} draws {drawn.get(name, 0)} fingers of {device.name}, "
                f"which has nf = {device.nf}"
            )


def matched(fingers, names, step):
    """The whole groups of fingers that every device of a matched set can give to its pattern,
    and each device's fingers left over. A set of unequal devices is still drawn whole, with
    the surplus in a segment of its own beside the pattern."""
    whole = min(fingers[name] for name in names) // step
    surplus = []
    for name in names:
        extra = fingers[name] - whole * step
        if extra:
            surplus += [BREAK] + [name] * extra
    return whole, surplus[1:]


def segments(pattern, surplus):
    return [segment for segment in (pattern, surplus) if any(token not in (DUMMY, BREAK) for token in segment)]


def ota(devices, block):
    """The arrangement of an OTA cell."""
    parts = parts_of(devices)
    fingers = {short(device): device.nf for device in devices}
    mirror, mirror_rest = matched(fingers, ("xdiode_n", "xmirror_n"), 2)
    pair, pair_rest = matched(fingers, ("xpair_p", "xpair_n"), 4)
    chain, chain_rest = matched(fingers, ("xdeg_p", "xdeg_n", "xbump1_lo", "xbump1_hi", "xbump2_lo", "xbump2_hi"), 4)
    loads, loads_rest = matched(fingers, ("xload_p", "xcopy_p", "xload_n", "xcopy_n"), 4)

    # NMOS mirror as A B B A, the cascodes and the pair in one band
    diode, copy = ["xdiode_n"] * mirror, ["xmirror_n"] * mirror
    pair_unit = ["xpair_p"] * 2 + ["xpair_n"] * 4 + ["xpair_p"] * 2
    band = RowSpec("n", segments([DUMMY] + diode + [BREAK] + copy * 2 + [BREAK] + diode + [DUMMY], mirror_rest)
                   + [["xdcasc_n", BREAK, "xcasc_n"]]
                   + segments([DUMMY, BREAK] + pair_unit * pair + [BREAK, DUMMY], pair_rest), "vss")

    # degeneration diodes and bump stacks, A C B D D B C A, every group ending on the tail
    a = ["xdeg_p"] * 2
    b = ["xdeg_n"] * 2
    c = ["xbump1_lo", "xbump1_hi", "xbump1_hi", "xbump1_lo"]
    d = ["xbump2_lo", "xbump2_hi", "xbump2_hi", "xbump2_lo"]
    tail = parts["xdeg_p"].source
    chain_row = RowSpec("n", segments([DUMMY] + (a + c + b + d + d + b + c + a) * chain + [DUMMY], chain_rest), tail)

    # PMOS loads and copies in two-finger groups, the second row the first reversed
    cycle = ["xload_p", "xcopy_p", "xload_n", "xcopy_n", "xcopy_n", "xload_n", "xcopy_p", "xload_p"]
    groups = [cycle[index % len(cycle)] for index in range(loads * 4)]
    first = [name for name in groups for _ in range(2)]
    vdd = parts["xload_p"].source
    load_low = RowSpec("p", segments([DUMMY] + first + [DUMMY], loads_rest), vdd)
    cascodes = ["xlcasc_p", BREAK, "xlcasc_n", BREAK, "xcasc_p", BREAK, "xccasc_n"]
    load_high = RowSpec("p", [[DUMMY] + first[::-1] + [DUMMY], cascodes], vdd)

    items = [band, Strip("p"), chain_row, Strip("p"),
             Well([Strip("n"), load_low, Strip("n"), load_high, Strip("n")])]
    return items, parts


def plain(devices, block):
    """Rows in netlist order, one segment for each finger size, for the bank and the bias."""
    parts = parts_of(devices)
    rows = {"n": [], "p": []}
    for polarity in ("n", "p"):
        tokens = []
        for device in devices:
            if device.polarity == polarity:
                name = short(device)
                tokens += [name] * device.nf
        size = {name: (parts[name].width, parts[name].length, parts[name].thick) for name in tokens}
        order = list(dict.fromkeys(size[token] for token in tokens))
        tokens.sort(key=lambda name: order.index(size[name]))
        end_net = "vss" if polarity == "n" else None
        row, length = None, 0
        for token in tokens:
            step = arrays.pitch(parts[token].length)
            if row is None or length + step > ROW_LENGTH:
                row, length = RowSpec(polarity, [], end_net), 0
                rows[polarity].append(row)
            if not row.segments or size[row.segments[-1][-1]] != size[token]:
                row.segments.append([])
            row.segments[-1].append(token)
            length += step
    items = []
    for row in rows["n"]:
        items += [row, Strip("p")] if row is not rows["n"][-1] else [row]
    if rows["p"]:
        well = [Strip("n")]
        for row in rows["p"]:
            well += [row, Strip("n")]
        items.append(Well(well))
    return items, parts


@dataclass
class Cell:
    name: str
    block: str
    shapes: Shapes
    labels: list
    pins: dict
    bounds: Rect
    rows: list = field(default_factory=list)


def tap_bar(shapes, polarity, rect, vertical):
    """A tap strip with its metal1 band as rect; contacts stop short of its ends."""
    diffusion, contact = TAPS[polarity]
    edge = (RING - TAP) // 2
    band = Rect(rect.x0 + edge, rect.y0 + edge, rect.x1 - edge, rect.y1 - edge)
    if vertical:
        cut = Rect(band.x0, band.y0 + TAP_END, band.x1, band.y1 - TAP_END)
    else:
        cut = Rect(band.x0 + TAP_END, band.y0, band.x1 - TAP_END, band.y1)
    shapes.add(diffusion, band)
    shapes.add("locali", band)
    if cut.width > TAP and cut.height > 0:
        shapes.add(contact, cut)
        shapes.add("viali", cut)
    shapes.add("metal1", rect)


def via2(shapes, x, y):
    shapes.add("metal2", Rect(x - 38, y - VIA2_HALF, x + 38, y + VIA2_HALF))
    shapes.add("via2", Rect(x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF))
    shapes.add("metal3", Rect(x - 38, y - 33, x + 38, y + 33))


def build(name, block, items, parts):
    shapes = Shapes()
    placed = []   # (row, dy)
    strips = []   # the y of each p-tap strip
    well = None
    left = RING + MARGIN + WELL_ENCLOSURE + RING + MARGIN
    y = RING + MARGIN

    def place(row_spec):
        nonlocal y
        segments = [arrays.arrange(segment, parts, "vss" if row_spec.polarity == "n" else "vdd",
                                   row_spec.end_net) for segment in row_spec.segments]
        row = arrays.draw(segments, row_spec.polarity)
        arrays.route(row)
        box = row.bounds()
        low = min([box.y0] + [level - arrays.TRACK_HALF for level in row.tracks.values()])
        high = max([box.y1] + [level + arrays.TRACK_HALF for level in row.tracks.values()])
        dy = y - low
        placed.append((row, dy))
        y = dy + high + MARGIN

    for item in items:
        if isinstance(item, RowSpec):
            place(item)
        elif isinstance(item, Strip):
            strips.append(y)
            y += RING + MARGIN
        else:
            bottom = y
            y += WELL_ENCLOSURE
            inner = []
            for entry in item.items:
                if isinstance(entry, Strip):
                    inner.append(y)
                    y += RING + MARGIN
                else:
                    place(entry)
            y = y - MARGIN + WELL_ENCLOSURE
            well = (bottom, y, inner)
            y += MARGIN

    rows_right = left + max(row.right for row, _ in placed)
    spines_left = rows_right + MARGIN
    if well:
        spines_left = rows_right + MARGIN + RING + WELL_ENCLOSURE + MARGIN

    # tracks of every row in cell coordinates
    tracks = []   # (net, y, x0, x1)
    for row, dy in placed:
        shapes.extend(row.shapes, left, dy)
        for key, level in row.tracks.items():
            x0, x1 = row.spans[key]
            tracks.append((key[0], level + dy, x0 + left, x1 + left))

    # vdd reaches the n-tap ring by a track along its lowest strip
    externals = {part_net for part in parts.values() for part_net in (part.drain, part.gate, part.source)
                 if "/" not in part_net}
    if well:
        strip_y = well[2][0] + RING // 2
        tracks.append(("vdd", strip_y, left - MARGIN, rows_right + MARGIN))
        x = left - MARGIN + arrays.VIA1_HALF
        while x < rows_right + MARGIN:
            arrays.via1(shapes, x, strip_y)
            x += STRAP_STEP
        externals.add("vdd")
    externals.add("vss")

    # spines for nets with several tracks or leaving the cell
    seen = {}
    for net, *_ in tracks:
        seen[net] = seen.get(net, 0) + 1
    spine_nets = [net for net in dict.fromkeys(net for net, *_ in tracks) if seen[net] > 1 or net in externals]
    if "vss" not in spine_nets:
        spine_nets.append("vss")
    spines = {net: spines_left + SPINE_HALF + index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    right = spines_left + len(spine_nets) * SPINE_PITCH + MARGIN
    top = y
    width, height = right + RING, top + RING

    for net, level, x0, x1 in tracks:
        if net in spines:
            x1 = max(x1, spines[net])
            via2(shapes, spines[net], level)
        shapes.add("metal2", Rect(x0 - TRACK_END, level - arrays.TRACK_HALF, x1 + TRACK_END, level + arrays.TRACK_HALF))

    pins = {}
    labels = []
    for net, x in spines.items():
        levels = [level for track_net, level, *_ in tracks if track_net == net]
        low = min(levels, default=RING // 2)
        high = top if net in externals else max(levels)
        if net == "vss":
            low = RING // 2
            arrays.via1(shapes, x, low)
            via2(shapes, x, low)
        shapes.add("metal3", Rect(x - SPINE_HALF, low - 33, x + SPINE_HALF, high + 33))
        labels.append((local(net, block), "metal3", Rect(x - SPINE_HALF, high - 33, x + SPINE_HALF, high + 33)))
        if net in externals:
            pins[net] = (x, high)
    for net in dict.fromkeys(net for net, *_ in tracks):
        if net not in spines:
            _, level, x0, x1 = next(track for track in tracks if track[0] == net)
            labels.append((local(net, block), "metal2", Rect(x0 - 20, level - 20, x0 + 20, level + 20)))

    # wells and taps
    outline = Rect(0, 0, width, height)
    shapes.paint.insert(0, ("pwell", outline))
    if well:
        bottom, well_top, inner = well
        ring_left, ring_right = left - MARGIN - RING, rows_right + MARGIN + RING
        nwell = Rect(ring_left - WELL_ENCLOSURE, bottom, ring_right + WELL_ENCLOSURE, well_top)
        shapes.paint.insert(1, ("nwell", nwell))
        for level in inner:
            tap_bar(shapes, "n", Rect(ring_left, level, ring_right, level + RING), False)
        tap_bar(shapes, "n", Rect(ring_left, inner[0], ring_left + RING, inner[-1] + RING), True)
        tap_bar(shapes, "n", Rect(ring_right - RING, inner[0], ring_right, inner[-1] + RING), True)
    for level in strips:
        tap_bar(shapes, "p", Rect(0, level, width, level + RING), False)
    tap_bar(shapes, "p", Rect(0, 0, width, RING), False)
    tap_bar(shapes, "p", Rect(0, height - RING, width, height), False)
    tap_bar(shapes, "p", Rect(0, 0, RING, height), True)
    tap_bar(shapes, "p", Rect(width - RING, 0, width, height), True)

    return Cell(name, block, shapes, labels, pins, outline, [row for row, _ in placed])


def draw_block(top, block, devices):
    if all(short(device) in OTA_DEVICES for device in devices):
        items, parts = ota(devices, block)
    else:
        items, parts = plain(devices, block)
    count(items, parts, devices, block)
    return build(f"{top}_{block}", block, items, parts)


OTA_DEVICES = {
    "xpair_p", "xpair_n", "xdeg_p", "xdeg_n", "xbump1_lo", "xbump1_hi", "xbump2_lo", "xbump2_hi",
    "xload_p", "xlcasc_p", "xload_n", "xlcasc_n", "xcopy_p", "xcasc_p", "xcopy_n", "xccasc_n",
    "xdiode_n", "xdcasc_n", "xmirror_n", "xcasc_n",
}
