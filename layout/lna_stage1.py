# lna_stage1 layout
import math

import pya

# device sizes, as in spice/lna_stage1.sp
Q1_NX = 1             # xq1p1..xq1n4
Q1_SLOT_NX = 2        # the array keeps the pitch of two-emitter devices
Q2_NX = 9             # xq2p, xq2n
CIN = 18.0            # xcinp, xcinn, square side in um
CCAS = 26.0           # xccas
CDD = 36.0            # xcdd
CDMP = 60.0           # xcdmp
RB1 = (0.5, 3.6)      # xrb1p, xrb1n, rppd w and l in um
RCAS = (2.0, 1.5)     # xrcas, rppd
RCM = (4.0, 6.0)      # xrcm, rsil
RDMP = (10.0, 7.0)    # xrdmp, rsil

# input pair in chain order, p1 p3 p4 p2 over n3 n1 n2 n4
Q1_ROWS = [["p1", "p3", "p4", "p2"], ["n3", "n1", "n2", "n4"]]

GRID = 0.005
ROW_Y = 9.0           # row centres at +-ROW_Y, the n row mirrored about y = 0
Q1_ROW_Y = 9.5        # the same for the input pair, which the lb landings push out
RING_GAP = 3.45       # between neighbouring HBT substrate rings
PAD_OVERHANG = 0.2    # TopMetal1 pad beyond the emitter strap
FRAME = 2.0           # width of the vss frame
Q2_LANDING = 1.6      # Metal3 landing beyond each Q2 collector bar, for the interstage route
Q2_REACH = 4.5        # the same landing beyond the bar's right end
RF_TOP = 33.0         # inner edge of the frame around the RF part
GROUP_OFFSET = 40.0   # supply group's inner left edge, right of the Q2 centre
VTANK_REACH = 31.0    # TopMetal1 vtank pad's left edge, left of xrcm
VTANK_HEIGHT = 10.0   # the same pad's height, one Lc1 centre-tap line wide
LC1_LANDING = 6.3     # TopMetal1 square under each Lc1 feed's end
LC1_REACH = 1.5       # the same square's reach left of the Q2 collector pad

LAYERS = {
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0),
}
TEXTS = {"M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25), "TM1": (126, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]

# via above each metal: layer, size, space, lower and upper enclosure
VIAS = {
    "M1": ("V1", 0.19, 0.29, 0.05, 0.05),
    "M2": ("V2", 0.19, 0.29, 0.05, 0.05),
    "M3": ("V3", 0.19, 0.29, 0.05, 0.05),
    "M4": ("V4", 0.19, 0.29, 0.05, 0.05),
    "M5": ("TV1", 0.42, 0.42, 0.10, 0.42),
}

layout = pya.Layout()
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
top = layout.create_cell("lna_stage1")
UPRIGHT = pya.DTrans()


def snap(value):
    return round(value / GRID) * GRID


def rect(name, box, trans=UPRIGHT):
    top.shapes(layout.layer(*LAYERS[name])).insert(box.transformed(trans))


def label(metal, text, x, y, trans=UPRIGHT):
    point = trans * pya.DPoint(x, y)
    top.shapes(layout.layer(*TEXTS[metal])).insert(pya.DText(text, pya.DTrans(point.x, point.y)))


def pcell(name, trans, **parameters):
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(name), parameters)
    top.insert(pya.DCellInstArray(variant, trans))


def via_fill(metal, lower, upper, trans):
    """Fill the overlap of a metal and the one above with a centred via array."""
    via, size, space, inner, outer = VIAS[metal]
    area = lower.enlarged(-inner, -inner) & upper.enlarged(-outer, -outer)
    pitch = size + space
    columns = math.floor((area.width() - 0.01 + space) / pitch)
    rows = math.floor((area.height() - 0.01 + space) / pitch)
    if area.empty() or columns < 1 or rows < 1:
        raise RuntimeError(f"no room for {via} in {area.transformed(trans)}")
    x0 = snap(area.center().x - (columns * pitch - space) / 2)
    y0 = snap(area.center().y - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(via, pya.DBox(x, y, x + size, y + size), trans)


def stack(boxes, trans=UPRIGHT):
    """Metal patches on consecutive metals, with vias where each meets the next."""
    levels = [metal for metal in METALS if metal in boxes]
    for metal in levels:
        rect(metal, boxes[metal], trans)
    for lower, upper in zip(levels, levels[1:]):
        if METALS.index(upper) != METALS.index(lower) + 1:
            raise RuntimeError(f"stack skips from {lower} to {upper}")
        via_fill(lower, boxes[lower], boxes[upper], trans)


def column(box, first, last, **others):
    """The same box on every metal from first to last, with other boxes where given."""
    boxes = {metal: box for metal in METALS[METALS.index(first):METALS.index(last) + 1]}
    boxes.update(others)
    return boxes


def pin(name, metals, x, y, trans=UPRIGHT):
    for metal in metals:
        label(metal, name, x, y, trans)


def npn(name, nx, centre, y, mirrored):
    """An HBT with TopMetal1 pads over its emitter strap, collector bar and base bar."""
    left, right = -0.925, 1.85 * (nx - 1) + 0.925
    middle = (left + right) / 2
    trans = pya.DTrans(0, mirrored, centre - middle, y)
    pcell("npn13G2", trans, Nx=nx)
    wide_left, wide_right = left - PAD_OVERHANG, right + PAD_OVERHANG

    # emitter strap up to its pad
    stack(column(pya.DBox(left, -0.5, right, 0.5), "M3", "M5",
                 M2=pya.DBox(left, -0.785, right, 0.77),
                 TM1=pya.DBox(wide_left, -1.0, wide_right, 1.0)), trans)
    pin(f"{name}_e", ["M5", "TM1"], middle, 0.0, trans)

    # collector bar up to its pad
    stack(column(pya.DBox(left, 2.0, right, 4.42), "M2", "M5",
                 M1=pya.DBox(left, 1.02, right, 2.6),
                 TM1=pya.DBox(wide_left, 2.65, wide_right, 5.15)), trans)
    pin(f"{name}_c", ["M5", "TM1"], middle, 3.9, trans)

    # base bar up to its pad
    stack(column(pya.DBox(left, -4.42, right, -2.0), "M2", "M5",
                 M1=pya.DBox(-0.975, -2.6, right + 0.05, -1.02),
                 TM1=pya.DBox(wide_left, -5.15, wide_right, -2.65)), trans)
    pin(f"{name}_b", ["M5", "TM1"], middle, -3.9, trans)


def lower_landings(name, nx, centre, y, mirrored, landing=0.0):
    """Labels for a Metal3 route on an HBT's collector bar and a Metal4 route on its base bar.

    A landing above zero extends the collector's Metal3 that far beyond its
    bar, outside the device, and 4.5 um beyond its right end, for a wide
    Metal3 route.
    """
    left, right = -0.925, 1.85 * (nx - 1) + 0.925
    middle = (left + right) / 2
    trans = pya.DTrans(0, mirrored, centre - middle, y)
    pin(f"{name}_c", ["M3"], middle, 3.21, trans)
    pin(f"{name}_b", ["M4"], middle, -3.21, trans)
    if landing > 0.0:
        rect("M3", pya.DBox(left, 4.42, right + Q2_REACH, 4.42 + landing), trans)


def ptap(x, y, width):
    pcell("ptap1", pya.DTrans(x - width / 2, y - 0.5), w=f"{width:g}u", l="1u")


def cmim(side, x, y):
    pcell("cmim", pya.DTrans(x, y), w=f"{side:g}u", l=f"{side:g}u")


# Q1 array, two rows of four
# Each device sits centred in a slot for two emitters, so the chain links and
# the core's routes keep the lengths that the matching was sized on.
q1_width = 8.55 + 1.85 * (Q1_SLOT_NX - 1)
q1_pad = 0.925 * Q1_NX + PAD_OVERHANG
q1_pitch = q1_width + RING_GAP
for row, names in enumerate(Q1_ROWS):
    for index, suffix in enumerate(names):
        npn(f"q1{suffix}", Q1_NX, index * q1_pitch, Q1_ROW_Y if row == 0 else -Q1_ROW_Y, row == 1)
        lower_landings(f"q1{suffix}", Q1_NX, index * q1_pitch, Q1_ROW_Y if row == 0 else -Q1_ROW_Y, row == 1)
q1_right = 3 * q1_pitch + q1_width / 2

# The two emitters that the Le lines leave (p3 above the axis, n1 below it)
# get a TopMetal1 tab in the middle lane, so that an 8 um line can start on
# metal of its own net. The neck keeps 1.65 um from the base and collector pads.
# The tab stands where a two-emitter pad would end, so that it keeps its space
# to the collector links and the Le line's start stays clear of the link labels.
pad_right = q1_pitch + q1_pad
tab_left = q1_pitch + 0.925 * Q1_SLOT_NX + PAD_OVERHANG + 1.7
for y in (Q1_ROW_Y, -Q1_ROW_Y):
    rect("TM1", pya.DBox(pad_right - 0.2, y - 1.0, tab_left, y + 1.0))
    rect("TM1", pya.DBox(tab_left, y - 4.0, tab_left + 4.0, y + 4.0))

# The two bases that the lb lines feed get a TopMetal1 landing in the gap to
# their left, between the emitter chain and the axis, for a 6 um TopMetal2
# line on three rows of TopVia2. Three rows need 5.82 um, which sets Q1_ROW_Y:
# the landing keeps 1.65 um from the emitter chain and stops 1 um short of
# the axis, where the TopMetal2 lines keep their 2 um from their mirrors.
pad_left = q1_pitch - q1_pad
gap = q1_pitch / 2
for mirrored in (False, True):
    trans = pya.DTrans(0, mirrored, 0.0, 0.0)
    rect("TM1", pya.DBox(gap - 3.125, 1.0, pad_left + 1.0, Q1_ROW_Y - 2.65), trans)

# cascodes beside the array
q2_width = 8.55 + 1.85 * (Q2_NX - 1)
q2_centre = snap(q1_right + RING_GAP + q2_width / 2)
npn("q2p", Q2_NX, q2_centre, ROW_Y, False)
npn("q2n", Q2_NX, q2_centre, -ROW_Y, True)
lower_landings("q2p", Q2_NX, q2_centre, ROW_Y, False, Q2_LANDING)
lower_landings("q2n", Q2_NX, q2_centre, -ROW_Y, True, Q2_LANDING)

# The Lc1 feed lands on the left end of each Q2 collector pad. A pad 2.5 um
# tall holds one row of TopVia2, so a TopMetal1 landing widens that end for
# the 6 um line's three rows of three.
q2_left = q2_centre - 1.85 * (Q2_NX - 1) / 2 - 0.925 - PAD_OVERHANG
for mirrored in (False, True):
    trans = pya.DTrans(0, mirrored, 0.0, 0.0)
    rect("TM1", pya.DBox(q2_left - LC1_REACH, ROW_Y + 2.65, q2_left - LC1_REACH + LC1_LANDING,
                         ROW_Y + 2.65 + LC1_LANDING), trans)
q2_right = q2_centre + q2_width / 2

# base feeds left of the array, vb1 ends joined across the axis on Metal3
rb_x = snap(-q1_width / 2 - 3.3 - RB1[0] - 0.18)
rb_w, rb_l = RB1
for name, mirrored in (("rb1p", False), ("rb1n", True)):
    trans = pya.DTrans(0, mirrored, rb_x, -3.0 if mirrored else 3.0)
    pcell("rppd", trans, w=f"{rb_w:g}u", l=f"{rb_l:g}u")
    stack({"M1": pya.DBox(-0.25, -1.1, rb_w + 0.25, -0.13),
           "M2": pya.DBox(-0.25, -1.1, rb_w + 0.25, -0.2),
           "M3": pya.DBox(-0.25, -1.1, rb_w + 0.25, -0.2)}, trans)
    top_end = pya.DBox(-0.25, rb_l + 0.13, rb_w + 0.25, rb_l + 1.3)
    stack(column(top_end, "M2", "M4", M1=pya.DBox(-0.25, rb_l + 0.13, rb_w + 0.25, rb_l + 1.3),
                 M5=pya.DBox(-1.0, rb_l + 0.4, rb_w + 1.0, rb_l + 2.9),
                 TM1=pya.DBox(-1.0, rb_l + 0.4, rb_w + 1.0, rb_l + 2.9)), trans)
    pin(name, ["M5", "TM1"], rb_w / 2, rb_l + 1.65, trans)
    pin(name, ["M4"], rb_w / 2, rb_l + 0.715, trans)
rect("M3", pya.DBox(rb_x - 0.25, -3.0 + 0.2, rb_x + rb_w + 0.25, 3.0 - 0.2))
stack(column(pya.DBox(rb_x - 1.0, -1.25, rb_x + rb_w + 1.0, 1.25), "M3", "M5"))
pin("vb1", ["M4", "M5"], rb_x + rb_w / 2, 0.0)

# input DC blocks, rf tab outward, lb pad on the outer edge
# The rf label sits on the tab beyond the bottom plate, so a route ending
# there finds the top plate alone under it. The lb pad's TopMetal1 reaches
# 1 um above its Metal5, 4 um in all, for two rows of TopVia2 under the
# 6 um cin line.
cin_x = snap(rb_x - 1.0 - 1.5 - 0.6 - CIN)
cin_y = 4.0
for rf, lb, mirrored in (("rfp", "lbp", False), ("rfn", "lbn", True)):
    trans = pya.DTrans(0, mirrored, cin_x, -cin_y if mirrored else cin_y)
    pcell("cmim", trans, w=f"{CIN:g}u", l=f"{CIN:g}u")
    rect("TM1", pya.DBox(-3.0, 7.0, 1.0, 11.0), trans)
    pin(rf, ["TM1"], -1.8, 9.0, trans)
    stack({"M5": pya.DBox(5.0, CIN, 13.0, CIN + 4.4),
           "TM1": pya.DBox(5.0, CIN + 1.5, 13.0, CIN + 5.5)}, trans)
    pin(lb, ["M5", "TM1"], 9.0, CIN + 3.0, trans)

# cascode base feed below the axis, casb pad beside the decap's top plate
rcas_w, rcas_l = RCAS
xrcas_x = snap(q2_right + 1.15)
rcas_y = -4.0
pcell("rppd", pya.DTrans(xrcas_x, rcas_y), w=f"{rcas_w:g}u", l=f"{rcas_l:g}u")
casb = pya.DBox(q2_right + 0.9, -2.0, q2_right + 4.9, 2.0)
feed = pya.DBox(xrcas_x - 0.25, rcas_y + rcas_l + 0.18, xrcas_x + rcas_w + 0.25, -1.4)
stack(column(feed, "M2", "M4", M1=pya.DBox(feed.left, rcas_y + rcas_l + 0.13, feed.right, feed.top),
             M5=casb, TM1=casb))
pin("casb", ["M5", "TM1"], casb.center().x, 0.0)

# cascode base decap
ccas_x = snap(casb.right + 1.0 + 0.6)
cmim(CCAS, ccas_x, -CCAS / 2)
rect("TM1", pya.DBox(casb.left, -2.0, ccas_x + 1.0, 2.0))

# vcas end on Metal5
vcas = pya.DBox(xrcas_x - 0.25, rcas_y - 1.3, xrcas_x + rcas_w + 0.25, rcas_y - 0.18)
stack(column(vcas, "M2", "M4", M1=pya.DBox(vcas.left, vcas.bottom, vcas.right, rcas_y - 0.13),
             M5=pya.DBox(vcas.left - 0.25, vcas.bottom - 2.0, vcas.right + 0.25, vcas.top)))
pin("vcas", ["M5"], xrcas_x + rcas_w / 2, vcas.bottom - 1.0)

# RF frame around the input pair, the cascodes and their base decap
inner_left = cin_x - 3.0 - 1.9
inner_right = ccas_x + CCAS + 0.6 + 1.5
rf_frame = [
    pya.DBox(inner_left - FRAME, -RF_TOP - FRAME, inner_right + FRAME, -RF_TOP),
    pya.DBox(inner_left - FRAME, RF_TOP, inner_right + FRAME, RF_TOP + FRAME),
    pya.DBox(inner_left - FRAME, -RF_TOP, inner_left, RF_TOP),
    pya.DBox(inner_right, -RF_TOP, inner_right + FRAME, RF_TOP),
]

# The supply group stands above the RF frame, right of the Q2p collector, so
# the interstage corridor beside the cascode-base decap stays free. Its frame
# shares the RF frame's top band.
group_left = snap(q2_centre + GROUP_OFFSET)
group_bottom = RF_TOP + FRAME

# common-mode resistor, vtank pad at its lower end, vdd end up into the decap
rcm_w, rcm_l = RCM
rcm_x = snap(group_left + 3.0)
rcm_y = group_bottom + 1.5 + rcm_l + 4.5
supply = pya.DTrans(0, True, rcm_x, rcm_y)
pcell("rsil", pya.DTrans(0, True, rcm_x, rcm_y), w=f"{rcm_w:g}u", l=f"{rcm_l:g}u")
stack(column(pya.DBox(-0.2, -1.7, rcm_w + 0.2, -0.12), "M2", "M5",
             M1=pya.DBox(-0.2, -1.7, rcm_w + 0.2, -0.07),
             TM1=pya.DBox(-0.2, -4.5, rcm_w + 0.2, -0.12)), supply)
stack(column(pya.DBox(-0.2, rcm_l + 0.12, rcm_w + 0.2, rcm_l + 1.3), "M2", "M4",
             M1=pya.DBox(-0.2, rcm_l + 0.07, rcm_w + 0.2, rcm_l + 1.3),
             M5=pya.DBox(-2.0, rcm_l + 0.12, rcm_w + 2.0, rcm_l + 4.0),
             TM1=pya.DBox(-2.0, rcm_l + 1.0, rcm_w + 2.0, rcm_l + 4.5)), supply)
pin("vtank", ["TM1", "M5"], rcm_w / 2, rcm_l + 2.75, supply)

# Widen the vtank pad to the left on TopMetal1, outside both frames, so that
# both Lc1 centre-tap lines land on it side by side with full via arrays.
rect("TM1", pya.DBox(rcm_x - VTANK_REACH, group_bottom - 1.0, rcm_x - 1.0, group_bottom + VTANK_HEIGHT - 1.0))

# supply decap over the resistor's vdd end
cdd_x = snap(rcm_x - 2.0)
cdd_y = rcm_y + 3.0
cmim(CDD, cdd_x, cdd_y)
supply_axis = cdd_y + CDD / 2

# damped decap and its rsil, vdd strap between the two top plates
cdmp_x = snap(cdd_x + CDD + 0.6 + 3.0 + 0.6)
cdmp_y = supply_axis - CDMP / 2
cmim(CDMP, cdmp_x, cdmp_y)
rect("TM1", pya.DBox(cdd_x + CDD - 1.0, supply_axis - 8.0, cdmp_x + 1.0, supply_axis + 8.0))
pin("vdd", ["TM1"], (cdd_x + CDD + cdmp_x) / 2, supply_axis)
rdmp_w, rdmp_l = RDMP
rdmp_x = snap(cdmp_x - 0.6 - 0.5 - rdmp_w)
rdmp_y = cdd_y - 0.6 - 1.9 - rdmp_l
damp = pya.DTrans(rdmp_x, rdmp_y)
pcell("rsil", damp, w=f"{rdmp_w:g}u", l=f"{rdmp_l:g}u")
stack(column(pya.DBox(-0.2, rdmp_l + 0.12, rdmp_w + 0.2, rdmp_l + 1.0), "M2", "M4",
             M1=pya.DBox(-0.2, rdmp_l + 0.07, rdmp_w + 0.2, rdmp_l + 1.0),
             M5=pya.DBox(-0.2, rdmp_l + 0.12, cdmp_x - rdmp_x, rdmp_l + 1.0)), damp)

# frame of the supply group
group_inner_left = group_left
group_inner_right = cdmp_x + CDMP + 0.6 + 1.5
group_top = cdmp_y + CDMP + 0.6 + 2.4
group_frame = [
    pya.DBox(group_inner_left - FRAME, group_top, group_inner_right + FRAME, group_top + FRAME),
    pya.DBox(inner_right + FRAME + 0.5, RF_TOP, group_inner_right + FRAME, group_bottom),
    pya.DBox(group_inner_left - FRAME, group_bottom, group_inner_left, group_top),
    pya.DBox(group_inner_right, group_bottom, group_inner_right + FRAME, group_top),
]

# vss frames on Metal1 and Metal2
for box in rf_frame + group_frame:
    stack({"M1": box, "M2": box})
seam = pya.DBox(inner_right + FRAME - 0.5, RF_TOP, inner_right + FRAME + 1.0, group_bottom)
rect("M1", seam)
rect("M2", seam)

# rsil end to the frame
rect("M1", pya.DBox(rdmp_x + 0.02, group_bottom, rdmp_x + rdmp_w - 0.02, rdmp_y - 0.07))

# substrate strip along the axis, tied to the frame and to the cascode decap's bottom plate
rect("M1", pya.DBox(inner_left, -1.0, inner_right, 1.0))
for x in [index * q1_pitch for index in range(4)] + [q2_centre - 4.0, q2_centre + 4.0]:
    ptap(x, 0.0, 2.0)
ptap(rb_x + rb_w / 2 - 5.0, 0.0, 2.0)
tie = pya.DBox(ccas_x + CCAS / 2 - 3.0, -0.9, ccas_x + CCAS / 2 + 3.0, 0.9)
stack(column(tie, "M2", "M5", M1=pya.DBox(tie.left, -1.0, tie.right, 1.0)))
# Label vss on this tie's Metal3 only. The core joins its ground plane to
# the Metal2 frame, and a labelled frame would then lie under route ends.
pin("vss", ["M3"], tie.center().x, 0.0)

# vss strip across the supply group, tied to the plain decap's bottom plate
rect("M1", pya.DBox(group_inner_left, supply_axis - 1.0, group_inner_right, supply_axis + 1.0))
tie = pya.DBox(cdd_x + CDD / 2 - 3.0, supply_axis - 0.9, cdd_x + CDD / 2 + 3.0, supply_axis + 0.9)
stack(column(tie, "M2", "M5", M1=pya.DBox(tie.left, supply_axis - 1.0, tie.right, supply_axis + 1.0)))

layout.write(out)
