# lna_bias layout
import pya

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["v1", "v2", "v3", "v4", "tv1"]
PINS = ["vdd", "vss", "trim0", "trim1", "vcas", "vb1", "vb1s", "vb2", "vb2s"]

# The reference and stage currents flow on these nets, so their wires are wide
WIDE = {"vdd", "vss", "gate1", "gate2", "coll1", "coll2", "emit1"}
# Supplies run on TopMetal1 straps and never through the Metal5 channel, because a long thin bus
# in the reference emitter return would move every stage current
GRID = {"vdd", "vss"}

layout = pya.Layout()
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
top = layout.create_cell("lna_bias")


def rect(name, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(x1, y1, x2, y2))


def label(net, layer, x, y, box):
    top.shapes(layout.layer(layer, 25)).insert(pya.DText(net, x, y))
    top.shapes(layout.layer(layer, 2)).insert(box)


def variant(name, **parameters):
    return layout.cell(layout.add_pcell_variant(library, library.layout().pcell_id(name), parameters))


def vias(level, x1, y1, x2, y2):
    """Fill the overlap of METALS[level] and the metal above with vias."""
    size, space, margin = (0.42, 0.42, 0.42) if level == 4 else (0.19, 0.3, 0.06)
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(VIAS[level], x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2):
    """Pads on every metal from METALS[low] to METALS[high] over one box, with vias between."""
    for level in range(low, high):
        rect(METALS[level + 1], x1, y1, x2, y2)
        vias(level, x1, y1, x2, y2)


def track_width(net):
    return 2.5 if net in WIDE else 0.4


class Terminal:
    """A point on a device's Metal1 (or an npn emitter's Metal2) that a Metal2 stub takes up or down to a track."""

    def __init__(self, net, x, y, side, metal="m1", width=None, length=0.0):
        self.net, self.x, self.y, self.side, self.metal, self.length = net, x, y, side, metal, length
        self.width = width or (0.5 if net in WIDE else 0.3)

    def moved(self, x, y):
        return Terminal(self.net, self.x + x, self.y + y, self.side, self.metal, self.width, self.length)


class Device:
    """A kit PCell with its outline, its terminals and any wiring of its own, all relative to its origin."""

    def __init__(self, cell, pitch, terminals, extra=None, rotation=0, shift=(0, 0)):
        self.cell, self.pitch, self.terminals, self.extra = cell, pitch, terminals, extra
        self.transform = pya.DTrans(rotation, False, *shift)
        self.outline = cell.dbbox().transformed(self.transform) if cell else pya.DBox(0, 0, pitch, 0)

    def draw(self, x, y):
        if self.cell:
            top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DVector(x, y)) * self.transform))
        if self.extra:
            self.extra(x, y)
        return [terminal.moved(x, y) for terminal in self.terminals]


def gap(width):
    return Device(None, width, [])


def npn(nx, collector, base, emitter):
    bar = 1.13 if nx == 1 else 1.24
    terminals = [Terminal(base, -0.5, -1.14, "down")]
    for k in range(nx):
        terminals.append(Terminal(collector, 1.85 * k - 0.5, bar, "up"))
        # a wide emitter stub keeps the series resistance of each reference unit low
        if emitter in WIDE:
            terminals.append(Terminal(emitter, 1.85 * k + 0.45, -0.785, "down", "m2", 1.0))
        else:
            terminals.append(Terminal(emitter, 1.85 * k + 0.45, -0.785, "down", "m2"))
    # Neighbours abut at 5.8 um a unit, so they share their substrate ring
    device = Device(variant("npn13G2", Nx=nx), 5.8 + 1.85 * (nx - 1), terminals)
    device.outline = pya.DBox(-2.9, device.outline.bottom, 2.9 + 1.85 * (nx - 1), device.outline.top)
    return device


def mos(kind, width, length, fingers, drain, gate, source):
    """S/D strips go down to the tracks and the gate contact bar goes up. Strip 0 is a source."""
    finger = width / fingers
    pitch = length + 0.38
    anchor = min(0.3, finger / 2)
    cell = variant(kind, w=f"{width:.4g}u", l=f"{length:.4g}u", ng=fingers)
    terminals = [Terminal(source if strip % 2 == 0 else drain, strip * pitch + 0.15, anchor, "down")
                 for strip in range(fingers + 1)]
    terminals.append(Terminal(gate, 0.34 + length / 2, finger + 0.34, "up"))

    def extra(x, y):
        first, last = x + 0.34, x + 0.34 + (fingers - 1) * pitch + length
        rect("poly", first, y + finger + 0.18, last, y + finger + 0.5)
        rect("m1", first, y + finger + 0.21, last, y + finger + 0.47)
        for g in range(fingers):
            centre = x + 0.34 + g * pitch + length / 2
            rect("cont", centre - 0.08, y + finger + 0.26, centre + 0.08, y + finger + 0.42)
    device = Device(cell, fingers * pitch + 1.0, terminals, extra)
    device.outline = pya.DBox(device.outline.left, device.outline.bottom, device.outline.right, finger + 0.6)
    return device


def rppd(width, length, bottom, upper):
    cell = variant("rppd", w=f"{width:.4g}u", l=f"{length:.4g}u")
    terminals = [Terminal(bottom, width / 2, -0.28, "down"), Terminal(upper, width / 2, length + 0.28, "up")]
    return Device(cell, width + 0.8, terminals)


def rsil_standing(left, right):
    """rsil 10.5 x 1 um turned upright, both contact strips taken down with Via1 along their length."""
    cell = variant("rsil", w="10.5u", l="1u")
    terminals = [Terminal(left, 0.33, 0.55, "down", width=1.0, length=9.8),
                 Terminal(right, 1.73, 0.55, "down", width=1.0, length=9.8)]
    return Device(cell, 2.06, terminals, rotation=1, shift=(1.53, 0.18))


def tap(kind, height, net):
    """Substrate or well tie standing in a row, 1 um wide."""
    cell = variant(kind, w="1u", l=f"{height:.4g}u")
    return Device(cell, 1.6, [Terminal(net, 0.5, 0.6, "down")])


def stub(terminal, track):
    """Metal2 from a terminal to its track, with Via1 on Metal1 terminals and Via2 onto the track."""
    width, half = track_width(terminal.net), terminal.width / 2
    x, y = terminal.x, terminal.y
    if terminal.length:
        for step in range(int(terminal.length // 0.49) + 1):
            rect("v1", x - 0.095, y + step * 0.49 - 0.095, x + 0.095, y + step * 0.49 + 0.095)
        start = y + int(terminal.length // 0.49) * 0.49 + 0.1
    elif terminal.metal == "m1":
        rect("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect("m1", x - max(0.2, half), y - 0.105, x + max(0.2, half), y + 0.105)
        start = y - 0.1 if terminal.side == "up" else y + 0.1
    else:
        start = y - 0.3 if terminal.side == "up" else y + 0.3
    end = track + width / 2 if terminal.side == "up" else track - width / 2
    rect("m2", x - half, start, x + half, end)
    vias(1, x - half, track - width / 2, x + half, track + width / 2)


def levels(spans, start, direction):
    """Stack one track a net from start, sharing a level where spans do not overlap."""
    stacked, where = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1][0]):
        width = track_width(net)
        level = next((level for level in stacked if level["width"] == width and
                      all(right + 0.8 < low or left > high + 0.8 for low, high in level["spans"])), None)
        if level is None:
            level = {"width": width, "spans": []}
            stacked.append(level)
        level["spans"].append((left, right))
        where[net] = level
    y = start
    for level in stacked:
        level["y"] = y + direction * level["width"] / 2
        y += direction * (level["width"] + 0.5)
    return {net: level["y"] for net, level in where.items()}, y


class Row:
    def __init__(self, devices, gap=0.0, thick=False, well=False):
        self.devices, self.gap, self.thick, self.well = devices, gap, thick, well

    @property
    def width(self):
        return sum(device.pitch for device in self.devices) + self.gap * (len(self.devices) - 1)


class Block:
    """Rows of devices, each with Metal3 tracks above and below, and a Metal4 trunk for each net that leaves a row."""

    def __init__(self, name, rows, centred=False):
        self.name, self.rows, self.centred = name, rows, centred

    def nets(self):
        return {terminal.net for row in self.rows for device in row.devices for terminal in device.terminals}

    def sides(self):
        found = {}
        for index, row in enumerate(self.rows):
            for device in row.devices:
                for terminal in device.terminals:
                    found.setdefault(terminal.net, set()).add((index, terminal.side))
        return found

    def place(self, x, y, trunked):
        self.trunks, self.grid, widths = {}, [], 0.0
        for net in sorted(trunked):
            width = 3.0 if net in WIDE else 0.6
            self.trunks[net] = [x + widths, x + widths + width, 1e9, -1e9]
            widths += width + 0.8
        self.left = x + widths + 1.0
        self.right, self.bottom = self.left, y
        widest = max(row.width for row in self.rows)
        # supply straps alternate every 6 um, or take every place when the block has one supply
        supplies = sorted(GRID & self.nets())
        self.places = {net: [] for net in supplies}
        for turn, at in enumerate(range(int(widest // 6.0) + 1)):
            if supplies:
                self.places[supplies[turn % len(supplies)]].append(self.left + 1.0 + 6.0 * at)
        for row in self.rows:
            # lay the row out in x, then fit its tracks in y
            placed = []
            cursor = self.left + ((widest - row.width) / 2 if self.centred else 0.0)
            for device in row.devices:
                placed.append((device, cursor - device.outline.left))
                cursor += device.pitch + row.gap
            real = [(device, at) for device, at in placed if device.cell]
            low = min(device.outline.bottom for device, _ in real)
            high = max(device.outline.top for device, _ in real)
            spans = {}
            for device, at in real:
                for terminal in device.terminals:
                    key = (terminal.net, terminal.side)
                    low_x, high_x = at + terminal.x - terminal.width / 2, at + terminal.x + terminal.width / 2
                    a, b = spans.get(key, (low_x, high_x))
                    spans[key] = (min(a, low_x), max(b, high_x))
            for net, side in spans:
                a, b = spans[net, side]
                if net in self.trunks:
                    spans[net, side] = (self.trunks[net][0], b)
                elif net in GRID and not any(a <= at and at + 4.0 <= b for at in self.places[net]):
                    # reach the nearest strap
                    at = min(self.places[net], key=lambda at: abs(at + 2.0 - (a + b) / 2))
                    spans[net, side] = (min(a, at), max(b, at + 4.0))
            below = {net: span for (net, side), span in spans.items() if side == "down"}
            _, depth = levels(below, 0.0, -1)
            base = y - depth + 0.8 - low
            under, _ = levels(below, base + low - 0.8, -1)
            over, y = levels({net: span for (net, side), span in spans.items() if side == "up"}, base + high + 0.8, 1)
            y += 1.5
            tracks = {"down": under, "up": over}

            for device, at in real:
                for terminal in device.draw(at, base):
                    stub(terminal, tracks[terminal.side][terminal.net])
            for (net, side), (a, b) in spans.items():
                track, width = tracks[side][net], track_width(net)
                rect("m3", a - 0.2, track - width / 2, b + 0.2, track + width / 2)
                if net in self.trunks:
                    trunk = self.trunks[net]
                    vias(2, trunk[0], track - width / 2, trunk[1], track + width / 2)
                    trunk[2] = min(track - width / 2, trunk[2])
                    trunk[3] = max(track + width / 2, trunk[3])
                elif net in GRID:
                    self.grid.append((net, track, width, a - 0.2, b + 0.2))
            self.right = max(self.right, cursor)
            if row.well:
                rect("nwell", self.left - 1.0, base + low - 0.2, cursor + 0.5, base + high + 0.2)
            # one ThickGateOx over a row of HV devices, gate bars included
            if row.thick:
                rect("tgo", self.left - 0.5, base + low - 0.1, cursor + 0.2, base + high + 0.3)
        self.top = y

    def straps(self, buses):
        """TopMetal1 straps from the supply buses over the block, stacked down onto each supply track they cross."""
        for net, places in self.places.items():
            for x in places:
                crossed = [(track, width) for name, track, width, a, b in self.grid
                           if name == net and a <= x + 0.3 and x + 3.7 <= b]
                if not crossed:
                    continue
                for track, width in crossed:
                    stack(2, 5, x, track - width / 2, x + 4.0, track + width / 2)
                ends = [track + width / 2 for track, width in crossed] + [track - width / 2 for track, width in crossed]
                y1, y2 = buses[net]
                rect("tm1", x, min(ends + [y1]), x + 4.0, max(ends + [y2]))


class Channel:
    """Metal5 buses under the blocks, one a net that more than one block uses, with the pins at the left edge."""

    def __init__(self, nets, y):
        self.buses = {}
        for net in nets:
            # pins get 2 um, so that a 2 um route lands on one with room beside it
            width = 4.0 if net in WIDE else 2.0 if net in PINS else 1.0
            self.buses[net] = (y, y + width)
            y += width + (2.0 if net in PINS else 1.2)
        self.top = y + 1.0
        self.extent = {net: [1e9, -1e9] for net in nets}

    def reach(self, net, x1, x2):
        self.extent[net] = [min(self.extent[net][0], x1), max(self.extent[net][1], x2)]

    def drop(self, net, x1, x2, upper):
        """Metal4 from a block down to its bus, with Via4 onto the bus."""
        y1, y2 = self.buses[net]
        rect("m4", x1, y1, x2, upper)
        vias(3, x1, y1, x2, y2)
        self.reach(net, x1, x2)

    def draw(self):
        for net, (y1, y2) in self.buses.items():
            x1, x2 = self.extent[net]
            if net in PINS:
                x1 = 0.0
                label(net, 67, 1.0, (y1 + y2) / 2, pya.DBox(0.0, y1, 2.0, y2))
            rect("m5", x1, y1, x2, y2)


def capacitors(x, y, channel, buses, specs):
    """MIM capacitors in a row: each top plate on a TopMetal1 strap, each bottom plate through a Metal5 tab."""
    for side, upper, lower in specs:
        cell = variant("cmim", w=f"{side:.4g}u", l=f"{side:.4g}u")
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x + 5.0, y + 1.0))))
        # top plate, from inside the plate's inset down to its bus
        y1, y2 = channel.buses[upper]
        rect("tm1", x + 7.4, y + 3.0, x + 9.04, y1 - 0.5)
        vias(4, x + 7.4, y1, x + 9.04, y2)
        channel.reach(upper, x + 7.4, x + 9.04)
        # bottom plate tab, down to the supply bus or to its channel bus
        rect("m5", x, y + 0.4, x + 4.4, y + 4.4)
        if lower in GRID:
            vias(4, x, y + 0.4, x + 3.6, y + 4.4)
            rect("tm1", x, y + 4.4, x + 3.6, buses[lower][1])
        else:
            vias(3, x, y + 0.4, x + 4.4, y + 4.4)
            channel.drop(lower, x, x + 4.4, y + 4.4)
        x += side + 9.0
    return x


# draw the PTAT core, xqa (a) and xqb (b) alternating and mirrored row to row
def core_unit(kind):
    return npn(1, "diode", "diode", "vss") if kind == "a" else npn(8, "mirror", "diode", "ptat")


core = [Row([core_unit(k) for k in pattern]) for pattern in ("abababab", "babababa", "babababa", "abababab")]
pulls = Row([npn(4, "vb1", "diode", "pulle1"), npn(4, "vb2", "diode", "pulle2")])
cascodes = Row([npn(4, "gate2", "vcas", "coll2"), npn(8, "gate1", "vcas", "coll1"), npn(4, "gate2", "vcas", "coll2")])


# interleave 8 xref1 units (a) and 8 xref2 units (b) point-symmetrically
# Each unit has its own emitter net, so no two units are parallel devices
# that the extraction could merge into one, which would leave one mismatch draw.
def reference(kind, number, mirrored=False):
    collector, base, emitter = ("coll1", "base1", f"emit1_{number}") if kind == "a" else ("coll2", "base2", f"emit2_{number}")
    unit = [npn(1, collector, base, emitter), gap(1.5), rsil_standing(emitter, "vss"), gap(1.5)]
    return unit[::-1] if mirrored else unit


upper = [device for index, kind in enumerate("abababab") for device in reference(kind, index // 2 + 1, index > 3)]
lower = [device for index, kind in enumerate("babababa") for device in reference(kind, index // 2 + 5, index > 3)]
references = [Row(upper), Row(lower)]
hbt = Block("hbt", references + [cascodes, pulls] + core, centred=True)


# build the PMOS mirror bank with a well tie between devices
def pmos_row(drain, count, tail=()):
    devices = [tap("ntap1", 8, "vdd")]
    for _ in range(count):
        devices += [mos("pmos", 128, 1, 16, drain, "mirror", "vdd"), tap("ntap1", 8, "vdd")]
    return Row(devices + list(tail), gap=0.6, well=True)


# Only eight rows fit under the top of the hbt block, so the short gate1 row
# also carries the mirror diode and its small copies.
small = [mos("pmos", 32, 1, 4, "mirror", "mirror", "vdd"), tap("ntap1", 8, "vdd"),
         mos("pmos", 32, 1, 4, "diode", "mirror", "vdd"), tap("ntap1", 8, "vdd"),
         mos("pmos", 16, 1, 2, "extra", "mirror", "vdd"), tap("ntap1", 8, "vdd"),
         mos("pmos", 2, 1, 1, "sense", "mirror", "vdd"), tap("ntap1", 2, "vdd")]
bank = Block("pmos", [pmos_row("gate1", 4) for _ in range(3)] + [pmos_row("gate1", 3, small)] +
             [pmos_row("gate2", 4) for _ in range(4)])

# place the followers, trim switches and start-up
followers = Row([tap("ptap1", 10, "vss"), mos("nmos", 20, 1, 2, "vdd", "gate1", "vb1"), tap("ptap1", 10, "vss"),
                 mos("nmos", 20, 1, 2, "vdd", "gate2", "vb2"), tap("ptap1", 10, "vss")], gap=0.6)
switches = Row([tap("ptap1", 5, "vss"), mos("nmosHV", 10, 0.45, 2, "tap", "trim0", "vss"),
                mos("nmosHV", 1, 1, 1, "sense", "sense", "vss"), mos("nmosHV", 1, 1, 1, "kick", "sense", "vss"),
                mos("nmosHV", 1, 0.45, 1, "mirror", "kick", "diode"), tap("ptap1", 5, "vss")], gap=0.6, thick=True)
highside = Row([tap("ntap1", 4, "vdd"), mos("pmosHV", 4, 0.4, 1, "diode", "trim1", "extra"),
                mos("pmosHV", 0.3, 10, 1, "kick", "vss", "vdd"), tap("ntap1", 4, "vdd")], gap=1.0, thick=True, well=True)
logic = Block("mos", [followers, switches, highside])

# fold the vcas divider so that each inner node joins two neighbours at one end
chain = ["vdd", "vcas"] + [f"divide{k}" for k in range(1, 9)] + ["vss"]
divider = [rppd(2, 4.6, chain[k], chain[k + 1]) if k % 2 == 0 else rppd(2, 4.6, chain[k + 1], chain[k]) for k in range(10)]
resistors = Block("res", [
    Row([tap("ptap1", 4, "vss")] + divider, gap=0.6),
    Row([tap("ptap1", 4, "vss"), rppd(2, 4.86, "ptat", "vss"), rppd(1, 30.9, "ptat", "tap"),
         rppd(0.5, 3.6, "vb1s", "base1"), rppd(0.5, 3.6, "vb1s", "base1"),
         rppd(1, 2.86, "pulle1", "vss"), rppd(1, 2.86, "pulle2", "vss")], gap=0.6),
    Row([tap("ptap1", 4, "vss")] + [rppd(1, 1.9, "vb2s", "base2_1") for _ in range(2)] +
        [rppd(1, 1.9, "base2", "base2_1") for _ in range(8)], gap=0.6)])

blocks = [resistors, hbt, bank, logic]
caps = [(50, "vcas", "vss"), (26, "base1", "gate1"), (26, "base2", "gate2")]

# route through the channel each net that more than one part uses
users = {}
for block in blocks:
    for net in block.nets():
        users.setdefault(net, set()).add(block.name)
for _, upper, lower in caps:
    users.setdefault(upper, set()).add("caps")
    users.setdefault(lower, set()).add("caps")
shared = [net for net in PINS if net not in GRID] + sorted(
    net for net, names in users.items() if len(names) > 1 and net not in PINS and net not in GRID)

# run vss along the bottom edge and vdd along the top edge on TopMetal1
buses = {"vss": (0.0, 10.0)}
channel = Channel(shared, 13.0)
floor = channel.top + 2.0

# place the capacitors and the blocks from left to right
x = capacitors(4.0, floor, channel, buses, caps) + 4.0
for block in blocks:
    sides = block.sides()
    block.place(x, floor, {net for net in block.nets() if net in shared or (net not in GRID and len(sides[net]) > 1)})
    x = block.right + 6.0
ceiling = max(block.top for block in blocks) + 2.0
buses["vdd"] = (ceiling, ceiling + 10.0)

# strap the supplies and drop each trunk to its bus
for block in blocks:
    block.straps(buses)
    for net, (x1, x2, low, high) in block.trunks.items():
        if net in shared:
            channel.drop(net, x1, x2, high)
        else:
            rect("m4", x1, low, x2, high)
# draw the buses and label the pins
channel.draw()
for net, (y1, y2) in buses.items():
    rect("tm1", 0.0, y1, x, y2)
    label(net, 126, 1.0, (y1 + y2) / 2, pya.DBox(0.0, y1, 2.0, y2))

layout.write(out)
