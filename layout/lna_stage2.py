# lna_stage2 layout
import pya

# Device sizes in um, copied from spice/lna_stage2.sp; the placement follows them
SIZES = {
    "cm": 21.0,            # xcmp, xcmn, square
    "q3_nx": 1,            # xq3p1 .. xq3n5
    "q3_slot_nx": 2,       # the array keeps the pitch of two-emitter devices
    "q4_nx": 10,           # xq4p, xq4n
    "rb2": (1.0, 1.9),     # xrb2p, xrb2n, w and l
    "rcas": (2.0, 1.5),    # xrcas
    "ccas": 26.0,          # xccas
    "rq2": (2.0, 0.6),     # xrq2p, xrq2n
    "rcm": (4.0, 6.0),     # xrcm, rsil
    "cdd": 36.0,           # xcdd
    "cdmp": 60.0,          # xcdmp
    "rdmp": (10.0, 7.0),   # xrdmp, rsil
    "cs": 2.35,             # xcsp, xcsn
    "cout": 5.65,           # xcoutp, xcoutn
}

LAYERS = {
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
    "m3_text": (30, 25), "m4_text": (50, 25), "m5_text": (67, 25), "tm1_text": (126, 25),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}

# via size, space in an array, enclosure below and above
VIA_RULES = {"v1": (0.19, 0.29, 0.06, 0.06), "v2": (0.19, 0.29, 0.06, 0.06), "v3": (0.19, 0.29, 0.06, 0.06),
             "v4": (0.19, 0.29, 0.06, 0.06), "tv1": (0.42, 0.42, 0.1, 0.42)}

layout = pya.Layout()
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
top = layout.create_cell("lna_stage2")


def rect(name, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(x1, y1, x2, y2))


def label(text, x, y, layers=("tm1_text",)):
    for name in layers:
        top.shapes(layout.layer(*LAYERS[name])).insert(pya.DText(text, pya.DTrans(x, y)))


def pcell(name, x, y, mirror=False, **parameters):
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(name), parameters)
    transform = pya.DTrans(0, mirror, x, y)
    top.insert(pya.DCellInstArray(variant, transform))
    return layout.cell(variant), transform


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def via_fill(via, x1, y1, x2, y2):
    """Fill the overlap of two metals with an array of vias on the 5 nm grid."""
    size, space, below, above = VIA_RULES[via]
    margin = max(below, above)
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6)
    rows = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {via} in ({x1}, {y1}; {x2}, {y2})")
    x0 = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    y0 = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(via, x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2):
    """Metals from low to high on one box, with vias between each pair."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(METALS[level], x1, y1, x2, y2)
        if level < last:
            via_fill(VIAS[METALS[level]], x1, y1, x2, y2)


def pad(net, x1, y1, x2, y2, m5_label=True, m5=True):
    """A TopMetal1 landing pad on Metal5, with its labels.

    A pad whose Metal5 is part of a MIM bottom plate gets no Metal5 label,
    because that plate also lies under the top plate's pin.
    """
    if m5:
        rect("m5", x1, y1, x2, y2)
    rect("tm1", x1, y1, x2, y2)
    via_fill("tv1", x1, y1, x2, y2)
    label(net, (x1 + x2) / 2, (y1 + y2) / 2, ("tm1_text", "m5_text") if m5_label else ("tm1_text",))


class Frame:
    """Device coordinates to cell coordinates, mirrored about the x axis for the n side."""

    def __init__(self, x, y, mirror=False):
        self.x, self.y, self.mirror = x, y, mirror

    def box(self, x1, y1, x2, y2):
        if self.mirror:
            y1, y2 = -y2, -y1
        return self.x + x1, self.y + y1, self.x + x2, self.y + y2

    def rect(self, name, *box):
        rect(name, *self.box(*box))

    def stack(self, low, high, *box):
        stack(low, high, *self.box(*box))

    def via_fill(self, via, *box):
        via_fill(via, *self.box(*box))

    def pad(self, net, *box, **options):
        pad(net, *self.box(*box), **options)

    def label(self, net, x, y, layers):
        x1, y1, _, _ = self.box(x, y, x, y)
        label(net, x1, y1, layers)


def ring_width(nx):
    """Width of an npn13G2's pSD ring, so neighbouring rings abut."""
    return 6.7 + 1.85 * (nx - 1)


def hbt(prefix, nx, x, y, mirror=False):
    """An npn13G2 with its collector pad above, emitter pad over and base pad below, in PCell coordinates."""
    pcell("npn13G2", x, y, mirror, Nx=nx)
    frame = Frame(x, y, mirror)
    right = 1.85 * (nx - 1)

    # lift the collector bar to its pad, every metal above it kept clear of the emitter strap
    frame.rect("m1", -0.925, 1.02, right + 0.925, 2.4)
    for metal, via in (("m2", "v1"), ("m3", "v2"), ("m4", "v3"), ("m5", "v4")):
        frame.via_fill(via, -0.925, 1.8, right + 0.925, 2.4)
        frame.rect(metal, -0.925, 1.8, right + 0.925, 2.4)
    frame.rect("m5", -0.975, 1.8, right + 0.975, 4.7)
    frame.pad(f"{prefix}_c", -0.975, 2.6, right + 0.975, 4.7)
    frame.label(f"{prefix}_c", right / 2, 2.1, ("m3_text",))

    # lift the PCell's Metal2 emitter strap straight up
    frame.via_fill("v2", -0.925, -0.785, right + 0.925, 0.4)
    for metal, via in (("m3", "v3"), ("m4", "v4")):
        frame.rect(metal, -0.925, -0.785, right + 0.925, 0.4)
        frame.via_fill(via, -0.925, -0.785, right + 0.925, 0.4)
    frame.rect("m5", -0.925, -0.785, right + 0.925, 0.4)
    frame.pad(f"{prefix}_e", -0.975, -0.95, right + 0.975, 0.95, m5=False)

    # widen the base bar below the emitters and lift it to its pad
    frame.rect("m1", -0.975, -2.3, right + 0.975, -1.02)
    for metal, via in (("m2", "v1"), ("m3", "v2"), ("m4", "v3"), ("m5", "v4")):
        frame.via_fill(via, -0.975, -2.3, right + 0.975, -1.7)
        frame.rect(metal, -0.975, -2.3, right + 0.975, -1.7)
    frame.rect("m5", -0.975, -4.7, right + 0.975, -1.7)
    frame.pad(f"{prefix}_b", -0.975, -4.7, right + 0.975, -2.6)
    frame.label(f"{prefix}_b", right / 2, -2.0, ("m4_text",))


def mim(side, x, y):
    """A cap_cmim with the MIM's lower left corner at (x, y); returns its Metal5 and TopMetal1 plates."""
    cell, transform = pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
    plates = []
    for name in ("m5", "tm1"):
        region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
        plates.append(region.bbox().to_dtype(layout.dbu).transformed(transform))

    # widen a small cap's top plate, which the PCell draws below the TopMetal1 width
    if plates[1].width() < 2.0:
        x, y = centre(plates[1])
        plates[1] = pya.DBox(x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        rect("tm1", plates[1].left, plates[1].bottom, plates[1].right, plates[1].top)
    return plates


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def mirrored(y, height, mirror):
    """Lower edge of a part of the given height at y above the axis, or its image below."""
    return -y - height if mirror else y


RING_WIDTH = 2.5
LANDING_TOP = 26.0     # top of the Metal3 interstage landings, above the axis
LANE = 3.45            # between the Q3 substrate rings, room for a TopMetal1 track and its spaces
Q3_ROW = 10.0          # rows apart by a 6 um b3 line each side of the axis, on its ground
E3_TAB_TOP = 6.45      # top of the centre emitters' tabs above their row, 1.75 um beyond the collector pads
RB2_Y = 9.1            # start of each base feed's body, beyond the b3 line's ground
SIDES = (("p", False), ("n", True))
Q4_LANDING = 4.0       # height of the TopMetal1 landing over each Q4 collector pad
Q4_REACH = 2.5         # the same landing beyond the pad's right end, under the ml line
OUT_PAD = (4.1, 1.3, 10.0)  # width, bottom and top of each output pad, four rows of two TopVia2

# place the interstage caps at the left, bottom plates out to pads beside them
for side, mirror in SIDES:
    frame = Frame(0.0, 0.0, mirror)
    cm_m5, cm_tm1 = mim(SIZES["cm"], 0.6, mirrored(2.6, SIZES["cm"], mirror))
    label("in" + side, *centre(cm_tm1))
    b3_left = cm_tm1.right + 1.7
    frame.rect("m5", cm_m5.right - 0.1, 2.0, b3_left + 3.0, 5.0)
    frame.pad("b3" + side, b3_left, 2.0, b3_left + 3.0, 5.0, m5_label=False)

    # land the b3 route on Metal4 under the tab
    frame.rect("m4", b3_left, 2.0, b3_left + 3.0, 5.0)
    frame.via_fill("v4", b3_left, 2.0, b3_left + 3.0, 5.0)
    frame.label("b3" + side, b3_left + 1.5, 3.5, ("m4_text",))

    # Metal3 landing outside the ring for the interstage route, on a TopMetal1
    # tab from the top plate. The tab stops 4.7 um from the plate.
    landing = (-6.7, 13.0, -3.7, 23.0)
    frame.rect("tm1", landing[0], landing[1], cm_tm1.left + 2.0, landing[3])
    frame.stack("m3", "tm1", *landing)
    frame.rect("m3", -9.7, 13.0, -3.7, LANDING_TOP)
    frame.label("in" + side, -8.2, LANDING_TOP - 1.5, ("m3_text",))

# Place the base feeds beyond the channel of the b3 lines, their vb2 ends
# joined to the pad on the axis by a Metal3 strap. Nothing below Metal3
# crosses the channel, so the lines keep their Metal1 and Metal2 ground.
rb2_x = b3_left + 5.5
w, l = SIZES["rb2"]
for side, mirror in SIDES:
    frame = Frame(rb2_x, 0.0, mirror)
    pcell("rppd", rb2_x, -RB2_Y if mirror else RB2_Y, mirror, w=f"{w}u", l=f"{l}u")
    foot = RB2_Y - 0.13
    frame.rect("m1", 0.02, foot - 1.2, w - 0.02, foot)
    frame.stack("m1", "m3", 0.0, foot - 1.2, w, foot - 0.3)
    contact = RB2_Y + l + 0.13
    frame.rect("m1", 0.02, contact, w - 0.02, contact + 1.2)
    frame.stack("m1", "m5", 0.0, contact + 0.3, w, contact + 1.2)
    frame.pad("rb2" + side, -0.8, contact - 0.3, 2.0, contact + 2.2)
rect("m3", rb2_x, -RB2_Y + 0.43, rb2_x + w, RB2_Y - 0.43)
stack("m3", "m5", rb2_x, -0.6, rb2_x + w, 0.6)
pad("vb2", rb2_x - 0.75, -1.0, rb2_x + 1.25, 1.0)

# place Q3 in chain order, p1 p4 p2 p5 p3 over n3 n1 n4 n2 n5, the lower row mirrored
rib_left = rb2_x + 2.1
q3_x = rib_left + 4.4
q3_pitch = ring_width(SIZES["q3_slot_nx"]) + LANE
# centre each device in its slot, so the chain links keep their lengths
q3_shift = 1.85 * (SIZES["q3_slot_nx"] - SIZES["q3_nx"]) / 2
top_row = ["q3p1", "q3p4", "q3p2", "q3p5", "q3p3"]
bottom_row = ["q3n3", "q3n1", "q3n4", "q3n2", "q3n5"]
for index, (upper, lower) in enumerate(zip(top_row, bottom_row)):
    x = q3_x + index * q3_pitch + q3_shift
    hbt(upper, SIZES["q3_nx"], x, Q3_ROW)
    hbt(lower, SIZES["q3_nx"], x, -Q3_ROW, mirror=True)
rib_right = q3_x + 4 * q3_pitch + q3_pitch - 3.35 + 0.6

# The centre emitters (p2 above the axis, n4 below it) get a TopMetal1 tab
# that rises in the gap to their right beyond the collector pads, so that a
# 10 um e3 line can start on metal of its own net. Neck and tab keep 1.65 um
# from every base and collector pad.
# The tab stands where it would between two-emitter pads, clear of the
# collector links on either side.
pad_right = 1.85 * (SIZES["q3_nx"] - 1) + 0.975
tab_left = 1.85 * (SIZES["q3_slot_nx"] - 1) + 0.975 + 1.65 - q3_shift
tab_right = q3_pitch - 0.975 - 1.65 - q3_shift
for mirror in (False, True):
    frame = Frame(q3_x + 2 * q3_pitch + q3_shift, -Q3_ROW if mirror else Q3_ROW, mirror)
    frame.rect("tm1", pad_right - 0.2, -0.95, tab_left, 0.95)
    frame.rect("tm1", tab_left, -0.95, tab_right, E3_TAB_TOP)

# place the cascode-base decap on the axis with Q4p over it and Q4n under it
column_left = rib_right + 2.0
column = max(SIZES["ccas"] + 1.2, ring_width(SIZES["q4_nx"]))
ccas_m5, ccas_tm1 = mim(SIZES["ccas"], column_left + (column - SIZES["ccas"]) / 2, -SIZES["ccas"] / 2)
label("casb", *centre(ccas_tm1))
q4_row = SIZES["ccas"] / 2 + 6.5
q4_x = column_left + column / 2 - 1.85 * (SIZES["q4_nx"] - 1) / 2
hbt("q4p", SIZES["q4_nx"], q4_x, q4_row)
hbt("q4n", SIZES["q4_nx"], q4_x, -q4_row, mirror=True)
column_right = column_left + column

# Raise each Q4 collector pad, 2.1 um tall and so one TopVia2 row, to two
# rows under the Lc2 feed and the start of the ml line, which leave its
# right half.
q4_right = 1.85 * (SIZES["q4_nx"] - 1)
for mirror in (False, True):
    frame = Frame(q4_x, -q4_row if mirror else q4_row, mirror)
    frame.rect("tm1", q4_right / 2 - 1.5, 2.6, q4_right + Q4_REACH, 2.6 + Q4_LANDING)

# place xrcas beside the decap, its casb end joined to the top plate on TopMetal1
rcas_x = column_right + 0.8
w, l = SIZES["rcas"]
pcell("rppd", rcas_x, -l / 2, w=f"{w}u", l=f"{l}u")
rect("m1", rcas_x + 0.02, -2.2, rcas_x + w - 0.02, -l / 2 - 0.13)
stack("m1", "m5", rcas_x, -2.2, rcas_x + w, -1.3)
pad("casb", rcas_x - 0.4, -4.6, rcas_x + w + 0.6, -1.8)
rect("tm1", ccas_tm1.right - 0.5, -4.6, rcas_x + w + 0.6, -1.8)
rect("m1", rcas_x + 0.02, l / 2 + 0.13, rcas_x + w - 0.02, 2.2)
stack("m1", "m5", rcas_x, 1.3, rcas_x + w, 2.2)
pad("vcas", max(rcas_x - 0.1, ccas_tm1.right + 1.7), 1.8, rcas_x + w + 0.6, 4.6)

# place the Lc2 de-Q resistors near the Q4 collectors, vtank ends strapped across the axis
rq2_x = rcas_x + 5.0
rq2_y = q4_row - 1.5
w, l = SIZES["rq2"]
for side, mirror in SIDES:
    frame = Frame(rq2_x, 0.0, mirror)
    pcell("rppd", rq2_x, -rq2_y if mirror else rq2_y, mirror, w=f"{w}u", l=f"{l}u")
    contact = rq2_y + l + 0.13
    frame.rect("m1", 0.02, contact, w - 0.02, contact + 1.2)
    frame.stack("m1", "m5", 0.0, contact + 0.4, w, contact + 1.2)
    frame.pad("rq2" + side, -0.5, contact + 0.3, w + 0.5, contact + 3.1)
vtank_x = rq2_x + 0.5
stack("m1", "m2", vtank_x, -(rq2_y - 0.13), vtank_x + 1.0, rq2_y - 0.13)

# place xrcm on the axis, its vtank end under the vtank pad
rcm_x = rq2_x + 4.0
w, l = SIZES["rcm"]
pcell("rsil", rcm_x, -l / 2, w=f"{w}u", l=f"{l}u")
rect("m1", vtank_x + 0.5, l / 2 + 0.07, rcm_x + w - 0.02, l / 2 + 2.0)
stack("m1", "m5", vtank_x + 1.1, l / 2 + 0.4, rcm_x + w - 0.02, l / 2 + 2.0)
rect("m2", vtank_x + 0.5, l / 2 + 0.4, vtank_x + 1.1, l / 2 + 2.0)
# The vtank pad spans the axis, so that both Lc2 centre-tap lines end on it
# as mirror images.
pad("vtank", vtank_x + 1.5, -l / 2 - 3.0, rcm_x + w, l / 2 + 3.0)

# take its vdd end down on Metal4 to the supply decaps
rect("m1", rcm_x + 0.02, -l / 2 - 2.0, rcm_x + w - 0.02, -l / 2 - 0.07)
stack("m1", "m4", rcm_x + 0.02, -l / 2 - 2.0, rcm_x + w - 0.02, -l / 2 - 0.4)
vdd_x = (rcm_x, rcm_x + w)

# place Cout and Cs at the right, Cout bottom plates out to the output pads
out_x = rcm_x + w + 3.0
cs_y = max(q4_row + 4.0, 3.0 + SIZES["cout"] + 2.4)
ring_inner = max(cs_y + SIZES["cs"] + 1.2, 2.6 + SIZES["cm"] + 1.6, q4_row + 5.7)
for side, mirror in SIDES:
    frame = Frame(0.0, 0.0, mirror)
    cout_m5, cout_tm1 = mim(SIZES["cout"], out_x, mirrored(3.0, SIZES["cout"], mirror))
    label("cout" + side, *centre(cout_tm1))
    out_left = cout_tm1.right + 1.7
    middle = 3.0 + SIZES["cout"] / 2
    frame.rect("m5", cout_m5.right - 0.1, middle - 1.5, out_left + 2.7, middle + 1.5)

    # Widen each output pad to the height of the 10 um out line, which then
    # lands on eight TopVia2. It stops short of the Lc2 centre-tap line's
    # Metal5 above it and of the supply line at the core's right edge.
    out_width, out_bottom, out_top = OUT_PAD
    frame.pad("out" + side, out_left, out_bottom, out_left + out_width, out_top, m5_label=False)

    # tie each Cs bottom plate up to the ring, with a vss pad beside the cap
    cs_m5, cs_tm1 = mim(SIZES["cs"], out_x, mirrored(cs_y, SIZES["cs"], mirror))
    label("cs" + side, *centre(cs_tm1))
    frame.rect("m5", cs_m5.left, cs_y + SIZES["cs"] + 0.5, cs_m5.right, ring_inner + RING_WIDTH - 0.2)
    frame.stack("m3", "m5", cs_m5.left + 0.2, ring_inner + 0.1, cs_m5.right - 0.2, ring_inner + RING_WIDTH - 0.2)
    box = frame.box(cs_m5.left + 0.2, ring_inner + 0.4, cs_m5.right - 0.2, ring_inner + RING_WIDTH - 0.2)
    pad("vss", *box, m5=False, m5_label=False)
ring = (-3.0, -ring_inner - RING_WIDTH, out_left + 2.7 + 0.5 + RING_WIDTH, ring_inner + RING_WIDTH)

# place the supply decaps under the ring, TopMetal1 plates joined as vdd
x1, y1, x2, y2 = ring
cdmp_m5, cdmp_tm1 = mim(SIZES["cdmp"], 0.6, y1 - 4.6 - SIZES["cdmp"])
cdd_m5, cdd_tm1 = mim(SIZES["cdd"], cdmp_m5.right + 1.8, y1 - 4.6 - SIZES["cdd"])
rect("tm1", cdmp_tm1.right - 0.5, cdd_tm1.top - 14.0, cdd_tm1.left + 0.5, cdd_tm1.top - 4.0)
label("vdd", *centre(cdd_tm1))
vdd_y = cdd_tm1.top - 3.5
rect("m4", vdd_x[0], vdd_y - 2.0, vdd_x[1], -SIZES["rcm"][1] / 2 - 0.4)
stack("m4", "tm1", vdd_x[0], vdd_y - 2.0, vdd_x[1], vdd_y + 2.0)
rect("tm1", cdd_tm1.right - 0.5, vdd_y - 2.0, vdd_x[1], vdd_y + 2.0)

# tie the plain decap's bottom plate up to the ring
span = cdd_m5.right - cdd_m5.left
rect("m5", cdd_m5.left + 0.2 * span, cdd_m5.top - 0.1, cdd_m5.right - 0.2 * span, y1 + RING_WIDTH - 0.2)
stack("m3", "m5", cdd_m5.left + 0.2 * span + 0.2, y1 + 0.2, cdd_m5.right - 0.2 * span - 0.2, y1 + RING_WIDTH - 0.2)

# place rdmp under the plain decap, sdmp end to the damped decap's bottom plate
w, l = SIZES["rdmp"]
rdmp_x = cdd_m5.left + 1.6
rdmp_y = cdd_m5.bottom - l - 2.4
pcell("rsil", rdmp_x, rdmp_y, w=f"{w}u", l=f"{l}u")
rect("m1", rdmp_x + 0.02, rdmp_y + l + 0.07, rdmp_x + w - 0.02, rdmp_y + l + 1.4)
stack("m1", "m5", rdmp_x + 0.02, rdmp_y + l + 0.4, rdmp_x + w - 0.02, rdmp_y + l + 1.4)
rect("m5", cdmp_m5.right - 0.1, rdmp_y + l + 0.4, rdmp_x + w - 0.02, rdmp_y + l + 1.4)

# take its vss end up to the ring on a Metal2 and Metal3 rib
rect("m1", rdmp_x + 0.02, rdmp_y - 1.6, rdmp_x + w - 0.02, rdmp_y - 0.07)
stack("m1", "m3", rdmp_x + 0.02, rdmp_y - 1.6, rdmp_x + w - 0.02, rdmp_y - 0.4)
rib_dc = rdmp_x + w + 0.5
for metal in ("m2", "m3"):
    rect(metal, rdmp_x + w - 0.1, rdmp_y - 1.6, rib_dc + 1.5, rdmp_y - 0.4)
stack("m2", "m3", rib_dc, rdmp_y - 0.4, rib_dc + 1.5, y1)

# draw the vss ring, substrate ties along its long sides
for band in ((x1, y2 - RING_WIDTH, x2, y2), (x1, y1, x2, y1 + RING_WIDTH),
             (x1, y1 + RING_WIDTH, x1 + RING_WIDTH, y2 - RING_WIDTH),
             (x2 - RING_WIDTH, y1 + RING_WIDTH, x2, y2 - RING_WIDTH)):
    stack("m2", "m3", *band)
for y in (y2 - RING_WIDTH / 2 - 0.5, y1 + RING_WIDTH / 2 - 0.5):
    pcell("ptap1", x1 + 0.5, y, w=f"{x2 - x1 - 1.0:.3f}u", l="1u")
    via_fill("v1", x1 + 0.66, y + 0.03, x2 - 0.66, y + 0.97)

# tie the substrate on the array's axis, with ribs to the ring at both ends
pcell("ptap1", rib_left, -0.5, w=f"{rib_right + 1.5 - rib_left:.3f}u", l="1u")
for left, right in ((rib_left, rib_left + 1.0), (rib_right, rib_right + 1.5)):
    stack("m2", "m3", left, y1 + RING_WIDTH, right, y2 - RING_WIDTH)
    via_fill("v1", left + 0.16, -0.47, right - 0.16, 0.47)

# join the cascode-base decap's bottom plate to the right rib
stack("m3", "m5", rib_right, -2.0, rib_right + 1.5, 2.0)
rect("m5", rib_right, -2.0, ccas_m5.left + 0.1, 2.0)

layout.write(out)
