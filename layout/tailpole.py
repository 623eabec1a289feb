import math

import klayout.db as db

from layout.kit import STACK, Kit

PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = {0.69: "sky130_fd_pr__res_high_po_0p69", 1.41: "sky130_fd_pr__res_high_po_1p41",
       2.85: "sky130_fd_pr__res_high_po_2p85", 5.73: "sky130_fd_pr__res_high_po_5p73"}

# POLE STRING
# (width, length) of segments 0..15 as in cells/tailpole.spice. Segment 15 is drawn as two
# series halves in a U, so that both of its ends sit next to the switch row.
SEGMENTS = [(1.41, 6.35), (5.73, 3.38), (5.73, 4.14), (5.73, 5.06), (5.73, 5.04),
            (2.85, 3.10), (2.85, 3.92), (2.85, 4.32), (2.85, 6.40), (1.41, 3.50),
            (1.41, 3.84), (1.41, 6.65), (0.69, 4.10), (0.69, 6.32), (0.69, 10.39),
            (0.69, 9.825), (0.69, 9.825)]
SWITCHES = [(5, 2)] * 4 + [(3, 2)] * 3 + [(2, 2)] * 3 + [(2, 1)] * 5  # finger width, fingers
CM_HALF = 11.1  # rcmp and rcmn, each two series halves in a U
RPM_GAP = 0.85  # rpm.2 spacing, the resistor cells' boxes are their rpm
SWITCH_PITCH = 2.45

# DECODER
# (cell, nets on its pins a, b, y as in the schematic's gate subcircuits)
LOW_INPUTS = [("pole_b0", "pole_b1"), ("pole0", "pole_b1"), ("pole_b0", "pole1"), ("pole0", "pole1")]
HIGH_INPUTS = [("pole_b2", "pole_b3"), ("pole2", "pole_b3"), ("pole_b2", "pole3"), ("pole2", "pole3")]
GATES = [("inv_1", [f"pole{k}", f"pole_b{k}"]) for k in range(4)]
for k in range(4):
    GATES.append(("nand2_1", [*LOW_INPUTS[k], f"low_b{k}"]))
    GATES.append(("nand2_1", [*HIGH_INPUTS[k], f"high_b{k}"]))
TRACKS = [f"{stem}{k}" for stem in ("pole", "pole_b", "low_b", "high_b") for k in range(4)]
# mcon points on the kit cells' li pins, all at one height so that no m2 stub crosses a pad
PINS = {"inv_1": [(0.485, 1.2), (0.935, 1.2)],
        "nand2_1": [(1.11, 1.2), (0.26, 1.2), (0.685, 1.2)],
        "nor2_1": [(1.12, 1.2), (0.26, 1.2), (0.69, 1.2)]}
SITE = 0.46

# FLOORPLAN
STRAP = 2.0  # vss and vdd straps, m1 and m2
ROW_X = 3.0
ROW_Y = 2.0  # the decoder row's VGND rail lies on the vss strap
TRACK_Y0 = 5.6
TRACK_PITCH = 0.5
AXIS = 36.0  # mirror line of the differential paths
BAND = 3.6  # the switch row reaches this far either side of the axis
HALF = 17.6  # pole ring's inner edge from the band
RING = 0.41  # tap ring width, licons 0.12 from both edges

# least box for a via array from each layer to the next (cut, enclosures as in kit.CUTS)
LEAST_VIA = {"li": 0.29, "m1": 0.32, "m2": 0.37, "m3": 0.38}


def grid(value):
    return round(value / 0.005) * 0.005


def box_of(box):
    if isinstance(box, db.DBox):
        return box
    x1, y1, x2, y2 = box
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def via(kit, cell, box, lower, upper):
    """kit.via on a box grown, about its centre, to the least legal size and snapped outward to the grid."""
    box = box_of(box)
    least = max(LEAST_VIA[STACK[level]] for level in range(STACK.index(lower), STACK.index(upper)))
    centre = box.center()
    half_x = max(box.width(), least) / 2
    half_y = max(box.height(), least) / 2
    left = math.floor((centre.x - half_x) / 0.005 + 1e-6) * 0.005
    right = math.ceil((centre.x + half_x) / 0.005 - 1e-6) * 0.005
    bottom = math.floor((centre.y - half_y) / 0.005 + 1e-6) * 0.005
    top = math.ceil((centre.y + half_y) / 0.005 - 1e-6) * 0.005
    return kit.via(cell, db.DBox(left, bottom, right, top), lower, upper)


def rect(kit, cell, layer, box):
    box = box_of(box)
    return kit.rect(cell, layer, grid(box.left), grid(box.bottom), grid(box.right), grid(box.top))


def tap_ring(kit, cell, inner, kind):
    """A tap ring just outside box inner, on tap, implant, li and m1; returns its outer box."""
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    sides = [db.DBox(left - RING, top, right + RING, top + RING),
             db.DBox(left - RING, bottom - RING, right + RING, bottom),
             db.DBox(left - RING, bottom, left, top),
             db.DBox(right, bottom, right + RING, top)]
    implant = "nsdm" if kind == "n" else "psdm"
    for index, side in enumerate(sides):
        for layer in ("tap", "li", "m1"):
            rect(kit, cell, layer, side)
        rect(kit, cell, implant, side.enlarged(0.125, 0.125))
        along_x = index < 2
        length = side.width() if along_x else side.height()
        start = 0.12 if along_x else 0.36
        for number in range(int((length - 2 * start + 0.17) // 0.34)):
            offset = start + number * 0.34
            x, y = (side.left + offset, side.bottom + 0.12) if along_x else (side.left + 0.12, side.bottom + offset)
            kit.rect(cell, "licon", grid(x), grid(y), grid(x) + 0.17, grid(y) + 0.17)
        trimmed = side if along_x else db.DBox(side.left, side.bottom + 0.25, side.right, side.top - 0.25)
        via(kit, cell, trimmed, "li", "m1")
    outer = inner.enlarged(RING, RING)
    if kind == "n":
        rect(kit, cell, "nwell", outer.enlarged(0.18, 0.18))
    return outer


def tap_island(kit, cell, x, y):
    """A single p-tap tied up to m4, for the switches far from the ring."""
    rect(kit, cell, "tap", (x - 0.29, y - 0.29, x + 0.29, y + 0.29))
    rect(kit, cell, "psdm", (x - 0.415, y - 0.415, x + 0.415, y + 0.415))
    kit.rect(cell, "licon", grid(x - 0.085), grid(y - 0.085), grid(x + 0.085), grid(y + 0.085))
    rect(kit, cell, "li", (x - 0.29, y - 0.29, x + 0.29, y + 0.29))
    return via(kit, cell, (x - 0.29, y - 0.29, x + 0.29, y + 0.29), "li", "m4")


def strip_via(kit, cell, strip, y1, y2, upper="m2"):
    """Via from a device's m1 strip up to layer upper, between y1 and y2."""
    centre = strip.center().x
    return via(kit, cell, (centre - 0.115, y1, centre + 0.115, y2), "m1", upper)


def classify(boxes):
    """Splits a MOS cell's m1 into source/drain strips (left to right) and top and bottom gate pads."""
    strips = sorted([box for box in boxes if box.height() > 1.0], key=lambda box: box.left)
    middle = sum(box.center().y for box in strips) / len(strips)
    gates = [box for box in boxes if box.height() <= 1.0]
    top = [box for box in gates if box.center().y > middle]
    bottom = [box for box in gates if box.center().y < middle]
    return strips, top, bottom


def span(boxes):
    return db.DBox(min(box.left for box in boxes), min(box.bottom for box in boxes),
                   max(box.right for box in boxes), max(box.top for box in boxes))


def head(boxes, upper_end):
    return max(boxes, key=lambda b: b.top) if upper_end else min(boxes, key=lambda b: b.bottom)


def tie_unit(kit, cell, strips, top, bottom):
    """Joins every strip and gate of a dummy on m1 at both ends."""
    for pads, upward in ((top, True), (bottom, False)):
        gate = span(pads)
        edge = max(box.top for box in strips) if upward else min(box.bottom for box in strips)
        y1, y2 = (edge, gate.top) if upward else (gate.bottom, edge)
        rect(kit, cell, "m1", (strips[0].left, y1, strips[-1].right, y2))


def place_row(kit, cell, units, x, gap):
    """Places MOS cells left to right centred on the axis; returns their m1 split by classify."""
    result = []
    for letter, unit in units:
        box = unit.dbbox()
        trans = kit.place(cell, unit, grid(x), grid(AXIS - box.height() / 2))
        result.append((letter, classify(kit.shapes(unit, "m1", trans))))
        x += box.width() + gap
    return result, x - gap


def draw(kit, labels=True):
    cell = kit.layout.create_cell("tailpole")
    ports = {}

    # GM PAIR AND TAILS
    # One row on the axis in one n-well ring: the Gm pair as A B B A A B B A A B B A (common
    # centroid) between dummies, then the tails as A B B A with the diode beside them.
    gm_unit = kit.device(PFET_LVT, w=10, l=0.35, nf=2, guard=0)
    tail_unit = kit.device(PFET, w=9.1667, l=0.5, nf=3, guard=0)
    tail_dummy = kit.device(PFET, w=9.1667, l=0.5, nf=1, guard=0)
    ref_unit = kit.device(PFET, w=4, l=0.5, nf=1, guard=0)
    gm_units, gm_right = place_row(kit, cell, [(letter, gm_unit) for letter in "DABBAABBAABBAD"], 3.4, 0.0)
    tail_units, rows_right = place_row(
        kit, cell, list(zip("DABBARD", [tail_dummy] + [tail_unit] * 4 + [ref_unit, tail_dummy])), gm_right + 0.6, 0.3)
    for units, reach in ((gm_units, 5.125), (tail_units, 4.71)):
        first, last = units[0][1][0][0], units[-1][1][0][-1]
        rect(kit, cell, "psdm", (first.left - 0.15, AXIS - reach, last.right + 0.15, AXIS + reach))

    # m2 tracks over the row, mirrored about the axis, the outer two carrying vdd over the tails
    track = {"outp": (AXIS + 3.1, AXIS + 4.1), "gm_sp": (AXIS + 0.7, AXIS + 1.7),
             "gm_sn": (AXIS - 1.7, AXIS - 0.7), "outn": (AXIS - 4.1, AXIS - 3.1)}
    track["vdd_top"], track["vdd_bottom"] = track["outp"], track["outn"]

    for letter, (strips, top, bottom) in gm_units:
        if letter == "D":
            tie_unit(kit, cell, strips, top, bottom)
            continue
        out, source = ("outp", "gm_sp") if letter == "A" else ("outn", "gm_sn")
        strip_via(kit, cell, strips[1], *track[out])
        for strip in (strips[0], strips[2]):
            strip_via(kit, cell, strip, *track[source])
        for pads in (top, bottom):
            rect(kit, cell, "m1", span(pads))
        gate = span(top if letter == "A" else bottom)
        via(kit, cell, (gate.left + 0.03, gate.bottom, gate.right - 0.03, gate.top), "m1", "m2")

    gm_first = gm_units[1][1][0][0].left
    gm_last = gm_units[-2][1][0][-1].right
    for name in ("outp", "gm_sp", "gm_sn", "outn"):
        rect(kit, cell, "m2", (gm_first, track[name][0], gm_last, track[name][1]))
    gate_top = span(gm_units[1][1][1])
    gate_bottom = span(gm_units[1][1][2])
    polep_bus = rect(kit, cell, "m2", (gm_first, gate_top.bottom - 0.05, gm_right + 0.3, gate_top.top + 0.4))
    polen_bus = rect(kit, cell, "m2", (gm_first, gate_bottom.bottom - 0.4, gm_right + 0.3, gate_bottom.top + 0.05))

    # tails, diode and their dummies
    tail_first = tail_units[1][1][0][0].left
    tail_last = tail_units[4][1][0][-1].right
    vdd_left = tail_units[0][1][0][0].left
    rect(kit, cell, "m2", (vdd_left, track["vdd_top"][0], rows_right + 1.0, track["vdd_top"][1]))
    rect(kit, cell, "m2", (vdd_left, track["vdd_bottom"][0], tail_last, track["vdd_bottom"][1]))
    for letter, (strips, top, bottom) in tail_units:
        if letter == "D":
            tie_unit(kit, cell, strips, top, bottom)
            for strip in strips:
                strip_via(kit, cell, strip, *track["vdd_top"])
        elif letter in "AB":
            for index, strip in enumerate(strips):
                if index % 2 == 0:
                    strip_via(kit, cell, strip, *track["vdd_top"])
                    strip_via(kit, cell, strip, *track["vdd_bottom"])
                else:
                    strip_via(kit, cell, strip, *track["gm_sp" if letter == "A" else "gm_sn"])
            rect(kit, cell, "m1", span(top))
            gate = rect(kit, cell, "m1", span(bottom))
            ibias_pad = via(kit, cell, (gate.left + 0.05, gate.bottom, gate.right - 0.05, gate.top), "m1", "m2")
        else:
            # diode: drain joined to its lower gate pad on m1. The source reaches vdd on m3,
            # because the gate drops to the ibias bus where the lower vdd track would run.
            source, drain = strips
            gate = span(bottom)
            rect(kit, cell, "m1", (gate.left, gate.bottom, drain.right, gate.top))
            rect(kit, cell, "m1", (drain.left, gate.bottom, drain.right, drain.bottom))
            ref_pad = via(kit, cell, gate, "m1", "m2")
            rect(kit, cell, "m1", (ref_pad.left, ref_pad.bottom, drain.right, ref_pad.top))
            pad = strip_via(kit, cell, source, AXIS - 0.2, AXIS + 0.2, upper="m3")
            rect(kit, cell, "m3", (pad.left, pad.bottom, pad.right, track["vdd_top"][1]))
            via(kit, cell, (pad.left, track["vdd_top"][0], pad.right, track["vdd_top"][1]), "m2", "m3")
    for name in ("gm_sp", "gm_sn"):
        rect(kit, cell, "m2", (gm_last, track[name][0], tail_last, track[name][1]))
    ibias_bus = rect(kit, cell, "m2", (tail_first, ibias_pad.bottom, ref_pad.right + 1.0, ibias_pad.top))
    rect(kit, cell, "m2", (ref_pad.left, ibias_bus.bottom, ref_pad.right, ref_pad.top))

    # Gm dummies: the left one to the ring, the right one to the tail dummy, on m1
    left_dummy = gm_units[0][1][0]
    right_dummy = gm_units[-1][1][0]
    first_tail_dummy = tail_units[0][1][0]
    last_tail_dummy = tail_units[-1][1][0]
    rect(kit, cell, "m1", (right_dummy[-1].right - 0.2, AXIS - 5.3, first_tail_dummy[0].left + 0.2, AXIS - 4.9))

    gm_inner = db.DBox(2.2, AXIS - 6.9, rows_right + 1.0, AXIS + 6.9)
    gm_outer = tap_ring(kit, cell, gm_inner, "n")
    rect(kit, cell, "m1", (gm_inner.left - 0.1, AXIS - 0.3, left_dummy[0].left + 0.2, AXIS + 0.3))
    rect(kit, cell, "m1", (last_tail_dummy[-1].right - 0.2, AXIS - 0.3, gm_inner.right + 0.1, AXIS + 0.3))
    via(kit, cell, (gm_inner.right, track["vdd_top"][0], gm_inner.right + RING, track["vdd_top"][1]), "m1", "m2")
    rect(kit, cell, "nwell", gm_outer.enlarged(0.18, 0.18))

    # POLE RING AND DEGENERATION
    # Both halves of the 50 ohm stacked on the axis: the heads next to the axis take their own
    # source track on m2, the far heads reach the other track on m3.
    pole_left = gm_outer.right + 1.5
    degen = kit.device(RES[5.73], w=5.73, l=0.52, guard=0)
    degen_box = degen.dbbox()
    degen_x = grid(pole_left + 0.9)
    jumper = {1: degen_x + degen_box.width() - 0.8, -1: degen_x + degen_box.width() - 1.8}
    for sign, near, far in ((1, "gm_sp", "gm_sn"), (-1, "gm_sn", "gm_sp")):
        y = AXIS + RPM_GAP / 2 if sign > 0 else AXIS - RPM_GAP / 2 - degen_box.height()
        trans = kit.place(cell, degen, degen_x, grid(y))
        heads = kit.shapes(degen, "m1", trans)
        inner = head(heads, sign < 0)
        outer = head(heads, sign > 0)
        low, high = max(inner.bottom, track[near][0]), min(inner.top, track[near][1])
        via(kit, cell, (inner.left + 0.3, low, inner.left + 2.3, high), "m1", "m2")
        x = jumper[sign]
        cy = outer.center().y
        via(kit, cell, (x - 0.2, cy - 0.4, x + 0.2, cy + 0.4), "m1", "m3")
        rect(kit, cell, "m3", (x - 0.2, min(cy, track[far][0]), x + 0.2, max(cy, track[far][1])))
        via(kit, cell, (x - 0.2, track[far][0], x + 0.2, track[far][1]), "m2", "m3")
    degen_right = degen_x + degen_box.width()
    for name in ("gm_sp", "gm_sn"):
        rect(kit, cell, "m2", (tail_last, track[name][0], degen_right - 0.2, track[name][1]))

    # POLE NETWORK
    # Segment 0 sits at the right next to the common-mode resistors and the string runs left.
    # The polen string below the axis is the mirror image of the polep string.
    placed = {}
    x = degen_right + 2.4
    for index in range(len(SEGMENTS) - 1, -1, -1):
        width, length = SEGMENTS[index]
        unit = kit.device(RES[width], w=width, l=length, guard=0)
        box = unit.dbbox()
        up = kit.place(cell, unit, grid(x), AXIS + BAND)
        down = kit.place(cell, unit, grid(x), AXIS - BAND - box.height())
        placed[index] = {"x": grid(x), "width": box.width(),
                         1: kit.shapes(unit, "m1", up), -1: kit.shapes(unit, "m1", down)}
        x += box.width() + (max(RPM_GAP, SWITCH_PITCH - box.width()) if index else RPM_GAP)
    string_right = x - RPM_GAP

    # tap switches, each centred in the gap left of its segment
    for index, (finger, fingers) in enumerate(SWITCHES):
        left = placed[index + 1]
        centre = grid((left["x"] + left["width"] + placed[index]["x"]) / 2)
        unit = kit.device(NFET, w=finger, l=0.15, nf=fingers, guard=0)
        box = unit.dbbox()
        trans = kit.place(cell, unit, grid(centre - box.width() / 2), grid(AXIS - box.height() / 2))
        strips, top, bottom = classify(kit.shapes(unit, "m1", trans))
        high = [strips[0]] if fingers == 1 else [strips[0], strips[2]]
        strip_top = max(strip.top for strip in strips)
        strip_bottom = min(strip.bottom for strip in strips)

        # sources up to tap_p, drain down to tap_n
        pads = [strip_via(kit, cell, strip, strip_top - 0.45, strip_top - 0.13) for strip in high]
        bar_up = rect(kit, cell, "m2", (min(pads[0].left, centre - 0.15), pads[0].bottom,
                                         max(pads[-1].right, centre + 0.15), pads[0].top))
        pad = strip_via(kit, cell, strips[1], strip_bottom + 0.13, strip_bottom + 0.45)
        bar_down = rect(kit, cell, "m2", (min(pad.left, centre - 0.15), pad.bottom, max(pad.right, centre + 0.15), pad.top))

        # gates joined by an li loop on the left, where the sel line lands. On the right the
        # line would pass under segment 0's polen stack.
        gates = kit.shapes(unit, "li", trans)
        loop_x = min(g.left for g in gates if g.height() > 1.0) - 0.37
        upper = max(gates, key=lambda g: g.top)
        lower = min(gates, key=lambda g: g.bottom)
        for end in (upper, lower):
            rect(kit, cell, "li", (loop_x, end.bottom, end.right, end.top))
        rect(kit, cell, "li", (loop_x, lower.bottom, loop_x + 0.17, upper.top))
        for pad in top + bottom:
            rect(kit, cell, "m1", (loop_x + 0.17, pad.bottom, pad.right, pad.top))
        sel = via(kit, cell, (loop_x - 0.23, AXIS - 0.2, loop_x + 0.17, AXIS + 0.2), "li", "m3")
        placed[index].update(centre=centre, bars={1: bar_up, -1: bar_down}, sel=sel,
                             extent=(sel.left, grid(centre + box.width() / 2)))

    # string junctions to their switches, even ones next to the band and odd ones far
    for sign in (1, -1):
        for index in range(15):
            centre = placed[index]["centre"]
            bar = placed[index]["bars"][sign]
            start = bar.top if sign > 0 else bar.bottom
            far = index % 2 == 1
            first = head(placed[index][sign], (sign > 0) == far)
            second = head(placed[index + 1][sign], (sign > 0) == far)
            if not far:
                edge = max(first.bottom, second.bottom) if sign > 0 else min(first.top, second.top)
                y1, y2 = (edge + 0.2, edge + 0.8) if sign > 0 else (edge - 0.8, edge - 0.2)
                rect(kit, cell, "m1", (second.left + 0.1, y1, first.right - 0.1, y2))
                pad = via(kit, cell, (centre - 0.16, y1, centre + 0.16, y2), "m1", "m2")
                rect(kit, cell, "m2", (centre - 0.15, min(start, pad.bottom), centre + 0.15, max(start, pad.top)))
            else:
                reach = []
                for end in (first, second):
                    y = end.top - 0.5 if sign > 0 else end.bottom + 0.5
                    pad = via(kit, cell, (end.center().x - 0.2, y - 0.2, end.center().x + 0.2, y + 0.2), "m1", "m2")
                    rect(kit, cell, "m2", (min(centre - 0.15, pad.left), pad.bottom, max(centre + 0.15, pad.right), pad.top))
                    reach.append(pad)
                far_y = max(p.top for p in reach) if sign > 0 else min(p.bottom for p in reach)
                rect(kit, cell, "m2", (centre - 0.15, min(start, far_y), centre + 0.15, max(start, far_y)))

        # segment 15's halves joined at the far end
        first = head(placed[15][sign], sign > 0)
        second = head(placed[16][sign], sign > 0)
        y = first.top - 0.6 if sign > 0 else first.bottom
        rect(kit, cell, "m1", (second.left + 0.05, y, first.right - 0.05, y + 0.6))
    mid_top = head(placed[16][1], False)
    mid_bottom = head(placed[16][-1], True)
    rect(kit, cell, "m1", (mid_top.left + 0.1, mid_bottom.bottom + 0.2, mid_top.right - 0.1, mid_top.top - 0.2))

    # common-mode resistors right of segment 0, each a U with its far ends on polep and vss
    cm = kit.device(RES[0.69], w=0.69, l=CM_HALF, guard=0)
    cm_box = cm.dbbox()
    cm_heads = []
    x = string_right + 1.6
    for _ in range(2):
        up = kit.place(cell, cm, grid(x), AXIS + BAND)
        down = kit.place(cell, cm, grid(x), AXIS - BAND - cm_box.height())
        cm_heads.append({1: kit.shapes(cm, "m1", up), -1: kit.shapes(cm, "m1", down)})
        x += cm_box.width() + RPM_GAP
    for sign in (1, -1):
        near = [head(heads[sign], sign < 0) for heads in cm_heads]
        y = near[0].bottom if sign > 0 else near[0].top - 0.6
        rect(kit, cell, "m1", (near[0].left + 0.05, y, near[1].right - 0.05, y + 0.6))
    pole_inner = db.DBox(pole_left, AXIS - BAND - HALF, x - RPM_GAP + 1.0, AXIS + BAND + HALF)
    pole_outer = tap_ring(kit, cell, pole_inner, "p")
    width = grid(pole_outer.right + 1.6)

    # p-taps along the switch row, tied to vss by an m4 strap on the axis
    islands = [grid(degen_right + 1.2)]
    for index in range(14, 0, -1):
        space_left = placed[index]["extent"][1]
        space_right = placed[index - 1]["extent"][0]
        if space_right - space_left > 1.8 and space_left - islands[-1] > 6.0:
            islands.append(grid((space_left + space_right) / 2))
    islands.append(grid(string_right + 0.8))
    for x in islands:
        tap_island(kit, cell, x, AXIS)
    rect(kit, cell, "m4", (pole_left - RING, AXIS - 0.4, pole_inner.right + RING, AXIS + 0.4))
    for x in (pole_left - RING, pole_inner.right):
        via(kit, cell, (x, AXIS - 0.4, x + RING, AXIS + 0.4), "m1", "m4")

    # POLE MIMS
    # Above and below the Gm ring, each in its own p-tap ring, next to the Gm gate drops.
    mim = kit.device(MIM, w=5, l=5)
    mim_box = mim.dbbox()
    mim_x = grid(gm_right - 1.0 - mim_box.width())
    mims = {}
    for sign in (1, -1):
        y = AXIS + 9.6 if sign > 0 else AXIS - 9.6 - mim_box.height()
        trans = kit.place(cell, mim, mim_x, grid(y))
        bottom_plate = kit.shapes(mim, "m3", trans)[0]
        plate = max(kit.shapes(mim, "m4", trans), key=lambda p: p.area())
        ring = tap_ring(kit, cell, bottom_plate.enlarged(0.8, 0.8), "p")
        side = db.DBox(ring.left, bottom_plate.center().y - 1.0, ring.left + RING, bottom_plate.center().y + 1.0)
        via(kit, cell, side, "m1", "m3")
        rect(kit, cell, "m3", (side.left, side.bottom, bottom_plate.left + 0.5, side.top))
        rect(kit, cell, "m1", (ring.right - RING, bottom_plate.center().y - 0.4, pole_left, bottom_plate.center().y + 0.4))
        mims[sign] = plate

    # POLEP AND POLEN
    # One m4 line each, just inside the pole ring, from the MIM's top plate over the Gm drop,
    # segment 0 and the common-mode resistor to the edge. m4 sees the least capacitance to ground.
    for sign, name, bus in ((1, "polep", polep_bus), (-1, "polen", polen_bus)):
        y1 = pole_inner.top - 1.4 if sign > 0 else pole_inner.bottom + 0.9
        plate = mims[sign]
        drop = via(kit, cell, (gm_right - 0.2, bus.bottom, gm_right + 0.3, bus.top), "m2", "m4")
        rect(kit, cell, "m4", (drop.left, min(drop.bottom, y1), drop.right, max(drop.top, y1 + 0.5)))
        rect(kit, cell, "m4", (plate.left + 0.3, y1, width, y1 + 0.5))
        rect(kit, cell, "m4", (plate.left + 0.3, min(y1, plate.center().y), plate.right - 0.3, max(y1 + 0.5, plate.center().y)))
        for heads in (placed[0][sign], cm_heads[0][sign]):
            end = head(heads, sign > 0)
            cy = end.center().y
            via(kit, cell, (end.left + 0.05, cy - 0.3, end.right - 0.05, cy + 0.3), "m1", "m4")
            rect(kit, cell, "m4", (end.left + 0.05, min(cy, y1), end.right - 0.05, max(cy, y1 + 0.5)))
        via(kit, cell, (width - 0.8, y1 - 0.15, width, y1 + 0.65), "m3", "m4")
        ports[name] = ("m3", db.DBox(width - 0.8, y1 - 0.15, width, y1 + 0.65))
        end = head(cm_heads[1][sign], sign > 0)
        edge = pole_inner.top if sign > 0 else pole_inner.bottom
        rect(kit, cell, "m1", (end.left + 0.05, min(end.center().y, edge), end.right - 0.05, max(end.center().y, edge)))

    height = grid(pole_outer.top + 2.5)

    # DECODER ROW
    # Each nor2 sits under its switch, so that its sel line rises almost straight on m2 and m3.
    # The inverters and nand2 gates sit at the left under the Gm pair. Every free site holds a tap.
    sites = {}
    site = 6
    for kind, nets in GATES:
        sites[site] = (kind, nets)
        site += 3
    for index in range(15):
        sel = placed[index]["sel"]
        site = round((sel.center().x - 0.69 - ROW_X) / SITE)
        sites[site] = ("nor2_1", [f"low_b{index % 4}", f"high_b{index // 4}", f"sel{index}"])
    last_site = max(sites) + 4
    taken = set()
    for site, (kind, nets) in sites.items():
        taken.update(range(site, site + 3))
    for site in range(last_site):
        if site not in taken:
            sites[site] = ("tapvpwrvgnd_1", [])
    row_right = ROW_X + last_site * SITE
    for site, (kind, nets) in sites.items():
        std = kit.stdcell(f"sky130_fd_sc_hd__{kind}")
        kit.place(cell, std, grid(ROW_X + site * SITE - 0.19), ROW_Y - 0.24)
    rect(kit, cell, "m1", (ROW_X, ROW_Y - 0.24, row_right, ROW_Y + 0.24))
    rect(kit, cell, "m1", (ROW_X, ROW_Y + 2.48, row_right, ROW_Y + 2.96))

    # channel: one m1 track per net, m2 stubs from the pins
    track_y = {net: TRACK_Y0 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    channel_top = TRACK_Y0 + len(TRACKS) * TRACK_PITCH
    reach = {}
    for site, (kind, nets) in sorted(sites.items()):
        for (px, py), net in zip(PINS.get(kind, []), nets):
            x = grid(ROW_X + site * SITE + px)
            y = ROW_Y + py
            kit.rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            rect(kit, cell, "m1", (x - 0.13, y - 0.16, x + 0.13, y + 0.16))
            kit.rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            rect(kit, cell, "m2", (x - 0.13, y - 0.16, x + 0.13, y + 0.16))
            if net.startswith("sel"):
                sel = placed[int(net[3:])]["sel"]
                target = sel.center().x
                rect(kit, cell, "m2", (x - 0.1, y, x + 0.1, channel_top + 0.4))
                via(kit, cell, (x - 0.2, channel_top + 0.2, x + 0.2, channel_top + 0.6), "m2", "m3")
                rect(kit, cell, "m3", (min(x, target) - 0.2, channel_top + 0.2, max(x, target) + 0.2, channel_top + 0.6))
                rect(kit, cell, "m3", (target - 0.2, channel_top + 0.2, target + 0.2, sel.top))
                continue
            ty = track_y[net]
            rect(kit, cell, "m2", (x - 0.1, y, x + 0.1, ty))
            via(kit, cell, (x - 0.16, ty - 0.16, x + 0.16, ty + 0.16), "m1", "m2")
            reach.setdefault(net, []).append(x)

    # inputs from the bottom edge
    for index in range(4):
        net = f"pole{index}"
        x = 1.4 + index * 1.2
        ty = track_y[net]
        via(kit, cell, (x - 0.2, ty - 0.2, x + 0.2, ty + 0.2), "m1", "m3")
        rect(kit, cell, "m3", (x - 0.2, 0, x + 0.2, ty))
        ports[net] = ("m3", rect(kit, cell, "m3", (x - 0.4, 0, x + 0.4, 0.8)))
        reach[net].append(x)
    for net, xs in reach.items():
        ty = track_y[net]
        rect(kit, cell, "m1", (min(xs) - 0.16, ty - 0.1, max(xs) + 0.16, ty + 0.1))

    # ibias from the bottom edge to the tails' gate bus
    x = ibias_bus.right - 0.2
    via(kit, cell, (x - 0.2, ibias_bus.bottom, x + 0.2, ibias_bus.top), "m2", "m3")
    rect(kit, cell, "m3", (x - 0.2, 0, x + 0.2, ibias_bus.top))
    ports["ibias"] = ("m3", rect(kit, cell, "m3", (x - 0.4, 0, x + 0.4, 0.8)))

    # OUTPUTS
    for name in ("outp", "outn"):
        y1, y2 = track[name]
        rect(kit, cell, "m2", (1.6, y1, gm_first, y2))
        via(kit, cell, (1.6, y1, 2.1, y2), "m2", "m3")
        rect(kit, cell, "m3", (0, y1, 2.1, y2))
        ports[name] = ("m3", db.DBox(0, y1, 0.8, y2))

    # SUPPLIES
    # vdd comes down the left edge on m2 to the n-well ring and the decoder row. The pole ring
    # reaches the vss strap at its right end, clear of the decoder channel.
    for y in (0, height - STRAP):
        rect(kit, cell, "m1", (0, y, width, y + STRAP))
        rect(kit, cell, "m2", (0, y, width, y + STRAP))
        via(kit, cell, (0.2, y + 0.2, width - 0.2, y + STRAP - 0.2), "m1", "m2")
    rect(kit, cell, "m2", (0.2, ROW_Y + 2.48, 0.8, height - STRAP))
    rect(kit, cell, "m1", (0.2, ROW_Y + 2.48, ROW_X + 0.2, ROW_Y + 2.96))
    via(kit, cell, (0.2, ROW_Y + 2.48, 0.8, ROW_Y + 2.96), "m1", "m2")
    rect(kit, cell, "m1", (0.2, AXIS - 0.5, gm_outer.left + 0.2, AXIS + 0.5))
    via(kit, cell, (0.2, AXIS - 0.5, 0.8, AXIS + 0.5), "m1", "m2")
    x = pole_outer.right - 0.8
    rect(kit, cell, "m2", (x - 0.3, 0, x + 0.3, pole_outer.bottom + RING))
    via(kit, cell, (x - 0.3, pole_outer.bottom, x + 0.3, pole_outer.bottom + RING), "m1", "m2")
    ports["vdd"] = ("m2", db.DBox(0, height - STRAP, width, height))
    ports["vss"] = ("m2", db.DBox(0, 0, width, STRAP))

    if labels:
        kit.pins(cell, ports)
    return cell, ports


def main():
    kit = Kit("tailpole_top")
    cell, ports = draw(kit, labels=True)
    kit.layout.delete_cell(kit.top.cell_index())
    kit.write("build/layout_tailpole/tailpole.gds")
    box = cell.dbbox()
    print(f"tailpole = {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
