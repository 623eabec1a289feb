import klayout.db as db

from layout.kit import Kit

PAIR = "sky130_fd_pr__pfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po_5p73"
MIM = "sky130_fd_pr__cap_mim_m3_1"

UNIT_GAP = 0.5         # between device bounding boxes in a row
MARGIN = 0.4           # devices to the inner edge of a guard ring
TAP = 0.41             # guard ring tap width, licon centred with 0.12 each side
IMPLANT = 0.125
AXIS = 55.0            # axis of symmetry of the pair, tails, loads and MIM


class Device:
    """A placed kit device with its terminals in the parent's frame."""

    def __init__(self, kit, parent, child, x, y, rotation=0, mirror=False):
        box = child.dbbox()
        if rotation % 180:
            width, height = box.height(), box.width()
        else:
            width, height = box.width(), box.height()
        self.trans = kit.place(parent, child, x - width / 2, y - height / 2, rotation, mirror)
        self.box = db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.x, self.y = x, y
        metal = sorted(kit.shapes(child, "m1", self.trans), key=lambda b: (b.left, b.bottom))
        diff = kit.shapes(child, "diff", self.trans)
        if diff:
            area = diff[0]
            self.stripes = [b for b in metal if area.bottom - 0.05 <= b.center().y <= area.top + 0.05]
            self.top = [b for b in metal if b.bottom >= area.top]
            self.bottom = [b for b in metal if b.top <= area.bottom]
        self.metal = metal


def place(kit, parent, model, x, y, rotation=0, **params):
    return Device(kit, parent, kit.device(model, **params), x, y, rotation)


def ring(kit, cell, box, kind):
    """Tap ring outside box (n-tap for a well, p-tap for the substrate); returns its li centre lines and outline."""
    implant = "nsdm" if kind == "n" else "psdm"
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    inner, outer = 0.13, 0.13 + TAP
    for grow, layer in ((0.0, "tap"), (IMPLANT, implant)):
        kit.rect(cell, layer, left - outer - grow, bottom - outer - grow, right + outer + grow, bottom - inner + grow)
        kit.rect(cell, layer, left - outer - grow, top + inner - grow, right + outer + grow, top + outer + grow)
        kit.rect(cell, layer, left - outer - grow, bottom - outer - grow, left - inner + grow, top + outer + grow)
        kit.rect(cell, layer, right + inner - grow, bottom - outer - grow, right + outer + grow, top + outer + grow)
    centre = (inner + outer) / 2
    lines = {
        "left": left - centre, "right": right + centre,
        "bottom": bottom - centre, "top": top + centre,
    }
    half = 0.165
    kit.rect(cell, "li", lines["left"] - half, lines["bottom"] - half, lines["right"] + half, lines["bottom"] + half)
    kit.rect(cell, "li", lines["left"] - half, lines["top"] - half, lines["right"] + half, lines["top"] + half)
    kit.rect(cell, "li", lines["left"] - half, lines["bottom"] - half, lines["left"] + half, lines["top"] + half)
    kit.rect(cell, "li", lines["right"] - half, lines["bottom"] - half, lines["right"] + half, lines["top"] + half)

    # licon rows, 0.5 um pitch
    cut = 0.085
    for y in (lines["bottom"], lines["top"]):
        x = lines["left"]
        while x <= lines["right"] + 1e-6:
            kit.rect(cell, "licon", x - cut, y - cut, x + cut, y + cut)
            x += 0.5
    for x in (lines["left"], lines["right"]):
        y = lines["bottom"] + 0.5
        while y <= lines["top"] - 0.5 + 1e-6:
            kit.rect(cell, "licon", x - cut, y - cut, x + cut, y + cut)
            y += 0.5
    outline = db.DBox(left - outer, bottom - outer, right + outer, top + outer)
    return lines, outline


def tie(kit, cell, x, y, half_width=0.25, half_height=0.2):
    """mcon from a ring's li up to m1 at (x, y)."""
    return kit.via(cell, (x - half_width, y - half_height, x + half_width, y + half_height), "li", "m1")


def stripe_via(kit, cell, stripe, bottom, top, upper="m2"):
    x = stripe.center().x
    return kit.via(cell, (x - 0.16, bottom, x + 0.16, top), "m1", upper)


def draw(kit, labels=True):
    cell = kit.layout.create_cell("preamp")

    # ROW HEIGHTS
    # The pair's n-well stays 1 um clear of the resistor p-tap ring, and the pair and tail
    # rings sit 0.6 um apart, inside one well, with their nsdm at least 0.38 um apart.
    y_resistor = 32.43
    y_pair = y_resistor + 12.19
    y_tail = y_pair + 11.47
    height = y_tail + 7.3
    width = AXIS + 47.0
    y_mim = 12.1
    bar_sn = (23.0, 24.0)          # m3, 1.34 um from the capm edge (capm.11)
    bar_sp = (24.5, 25.5)          # m4

    # INPUT PAIR
    # ABBAABBA units of 15 fingers put both centroids on the axis; a dummy at each end
    # gives the outer units the same neighbours as the inner ones.
    unit = kit.device(PAIR, w=5, l=0.35, nf=15, guard=0)
    pitch = unit.dbbox().width() + UNIT_GAP
    pair = []
    for index, name in enumerate("ABBAABBA"):
        x = AXIS + (index - 3.5) * pitch
        pair.append((name, place(kit, cell, PAIR, x, y_pair, w=5, l=0.35, nf=15, guard=0)))
    dummy_pair = kit.device(PAIR, w=5, l=0.35, nf=2, guard=0)
    offset = 4 * pitch + UNIT_GAP / 2 + dummy_pair.dbbox().width() / 2
    pair_dummies = [place(kit, cell, PAIR, AXIS + side * offset, y_pair, w=5, l=0.35, nf=2, guard=0)
                    for side in (-1, 1)]

    # m2 bars over the fingers: outputs outside, sources inside, mirrored about the row centre
    bars = {
        "outp": (y_pair + 1.35, y_pair + 2.25), "sp": (y_pair + 0.15, y_pair + 1.05),
        "sn": (y_pair - 1.05, y_pair - 0.15), "outn": (y_pair - 2.25, y_pair - 1.35),
    }
    nets = {"A": ("sp", "outn"), "B": ("sn", "outp")}
    for name, device in pair:
        source, drain = nets[name]
        for index, stripe in enumerate(device.stripes):
            net = source if index % 2 == 0 else drain
            stripe_via(kit, cell, stripe, *bars[net])
    first = pair[0][1].stripes[0].left - 0.2
    last = pair[-1][1].stripes[-1].right + 0.2
    for net, (low, high) in bars.items():
        kit.rect(cell, "m2", first, low, width if net.startswith("out") else last, high)

    # gates: A through its top contacts to the inp bus, B through its bottom contacts to inn;
    # the far contacts of each unit are joined too, for a gate fed from both ends
    for name, device in pair:
        top, bottom = device.top, device.bottom
        if name == "A":
            kit.rect(cell, "m1", top[0].left, top[0].bottom, top[-1].right, y_pair + 3.7)
            kit.rect(cell, "m1", bottom[0].left, bottom[0].bottom, bottom[-1].right, bottom[0].top)
        else:
            kit.rect(cell, "m1", top[0].left, top[0].bottom, top[-1].right, top[0].top)
            kit.rect(cell, "m1", bottom[0].left, y_pair - 3.7, bottom[-1].right, bottom[0].top)
    kit.rect(cell, "m1", 0, y_pair + 3.3, pair[-1][1].top[-1].right, y_pair + 3.7)
    kit.rect(cell, "m1", 0, y_pair - 3.7, pair[-2][1].bottom[-1].right, y_pair - 3.3)

    pair_box = db.DBox(pair_dummies[0].box.left - MARGIN, y_pair - 4.1,
                       pair_dummies[1].box.right + MARGIN, y_pair + 4.1)
    pair_ring, pair_outline = ring(kit, cell, pair_box, "n")
    for side, device in zip(("left", "right"), pair_dummies):
        plate = db.DBox(device.metal[0].left, y_pair - 2.935, device.metal[-1].right, y_pair + 2.935)
        kit.rect(cell, "m1", plate.left, plate.bottom, plate.right, plate.top)
        x = pair_ring[side]
        kit.rect(cell, "m1", min(x, plate.left), y_pair - 0.25, max(x, plate.right), y_pair + 0.25)
        tie(kit, cell, x, y_pair)

    # TAIL SOURCES
    # ABBA on each side of the reference diode, so the two tails mirror about the axis
    # and the diode sits at their common centroid.
    tail_unit = kit.device(PMOS, w=9.165, l=0.5, nf=9, guard=0)
    tail_width = tail_unit.dbbox().width()
    tail_pitch = tail_width + UNIT_GAP
    reference_space = 2.415
    tails = []
    for index, name in enumerate("ABBA"):
        x = AXIS - (reference_space + UNIT_GAP + tail_width / 2 + (3 - index) * tail_pitch)
        tails.append((name, place(kit, cell, PMOS, x, y_tail, w=9.165, l=0.5, nf=9, guard=0)))
    for index, name in enumerate("ABBA"):
        x = AXIS + (reference_space + UNIT_GAP + tail_width / 2 + index * tail_pitch)
        tails.append((name, place(kit, cell, PMOS, x, y_tail, w=9.165, l=0.5, nf=9, guard=0)))
    reference = place(kit, cell, PMOS, AXIS, y_tail, w=3, l=0.5, nf=2, guard=0)
    dummy_tail = kit.device(PMOS, w=9.165, l=0.5, nf=2, guard=0)
    edge = tails[-1][1].box.right + UNIT_GAP + dummy_tail.dbbox().width() / 2 - AXIS
    tail_dummies = [place(kit, cell, PMOS, AXIS + side * edge, y_tail, w=9.165, l=0.5, nf=2, guard=0)
                    for side in (-1, 1)]

    tail_bars = {
        "sp": (y_tail + 1.8, y_tail + 4.4), "vdd": (y_tail - 1.2, y_tail + 1.2), "sn": (y_tail - 4.4, y_tail - 1.8),
    }
    tail_nets = {"A": "sp", "B": "sn"}
    for name, device in tails:
        for index, stripe in enumerate(device.stripes):
            net = "vdd" if index % 2 == 0 else tail_nets[name]
            stripe_via(kit, cell, stripe, *tail_bars[net])
    for net, (low, high) in tail_bars.items():
        kit.rect(cell, "m2", tail_dummies[0].box.left, low, tail_dummies[1].box.right, high)
    for device in tail_dummies:
        kit.rect(cell, "m1", device.metal[0].left, y_tail - 5.02, device.metal[-1].right, y_tail + 5.02)
        kit.via(cell, (device.metal[0].left, y_tail - 1.0, device.metal[-1].right, y_tail + 1.0), "m1", "m2")

    # ibias bus over every top gate contact, bottom contacts joined as well
    ibias_low, ibias_high = y_tail + 4.79, y_tail + 5.6
    kit.rect(cell, "m1", tails[0][1].top[0].left, ibias_low, tails[-1][1].top[-1].right, ibias_high)
    low = tails[0][1].bottom[0]
    kit.rect(cell, "m1", low.left, low.bottom, tails[-1][1].bottom[-1].right, low.top)

    # diode: the middle stripe is the source; the outer stripes (drain) jog out and up to
    # the bus because the gate contacts leave no room between them
    kit.via(cell, (AXIS - 0.16, y_tail - 1.0, AXIS + 0.16, y_tail + 1.0), "m1", "m2")
    for side in (-1, 1):
        stripe = reference.stripes[0] if side < 0 else reference.stripes[-1]
        inner = stripe.right if side < 0 else stripe.left
        kit.rect(cell, "m1", min(inner, AXIS + side * 1.9), y_tail - 0.3, max(inner, AXIS + side * 1.9), y_tail + 0.3)
        kit.rect(cell, "m1", min(AXIS + side * 1.5, AXIS + side * 1.9), y_tail - 0.3,
                 max(AXIS + side * 1.5, AXIS + side * 1.9), ibias_high)
    pads = reference.top
    kit.rect(cell, "m1", pads[0].left, pads[0].bottom, pads[-1].right, ibias_low + 0.1)
    pads = reference.bottom
    kit.rect(cell, "m1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)

    tail_box = db.DBox(tail_dummies[0].box.left - MARGIN, y_tail - 5.49,
                       tail_dummies[1].box.right + MARGIN, y_tail + 6.0)
    tail_ring, tail_outline = ring(kit, cell, tail_box, "n")
    for x in (AXIS - 30, AXIS - 10, AXIS + 10, AXIS + 30):
        kit.rect(cell, "li", x - 0.3, pair_ring["top"], x + 0.3, tail_ring["bottom"])

    # CALIBRATION SHORT
    # Switch and inverter sit left of the pair between the input buses; the NMOS half is
    # straight below so that inp and inn run down as two straight m2 lines.
    x_inverter = 3.2
    x_switch = x_inverter + 3.19
    x_switch_n = x_switch + 0.32
    inverter_p = place(kit, cell, PMOS, x_inverter, y_pair, w=1, l=0.15, nf=1, guard=0)
    switch_p = place(kit, cell, PAIR, x_switch, y_pair, w=2, l=0.35, nf=1, guard=0)
    inverter_n = place(kit, cell, NMOS, x_inverter, y_resistor, w=0.5, l=0.15, nf=1, guard=0)
    switch_n = place(kit, cell, NMOS, x_switch_n, y_resistor, w=2, l=0.15, nf=2, guard=0)

    cal_p_box = db.DBox(x_inverter - 1.345, y_pair - 2.5, x_switch + 1.045, y_pair + 2.5)
    cal_p_ring, cal_p_outline = ring(kit, cell, cal_p_box, "n")
    cal_n_box = db.DBox(x_inverter - 1.29, y_resistor - 2.3, x_switch_n + 1.8, y_resistor + 2.3)
    cal_n_ring, _ = ring(kit, cell, cal_n_box, "p")

    # inverter sources to their rings
    stripe = inverter_p.stripes[0]
    kit.rect(cell, "m1", cal_p_ring["left"] - 0.25, y_pair - 0.25, stripe.right, y_pair + 0.25)
    tie(kit, cell, cal_p_ring["left"], y_pair)
    stripe = inverter_n.stripes[0]
    kit.rect(cell, "m1", cal_n_ring["left"] - 0.25, y_resistor - 0.2, stripe.right, y_resistor + 0.2)
    tie(kit, cell, cal_n_ring["left"], y_resistor, half_height=0.2)

    # cal_b: inverter drains to the PMOS switch gate (bottom contact), m2 between the halves
    stripe = inverter_p.stripes[1]
    turn = x_inverter + 1.2
    kit.rect(cell, "m1", stripe.left, y_pair - 0.25, turn + 0.4, y_pair + 0.25)
    kit.rect(cell, "m1", turn, y_pair - 2.1, turn + 0.4, y_pair + 0.25)
    kit.rect(cell, "m1", turn, y_pair - 2.1, x_switch + 0.155, y_pair - 1.7)
    kit.rect(cell, "m1", x_switch - 0.155, y_pair - 1.7, x_switch + 0.155, switch_p.bottom[0].top)
    pad = switch_p.top[0]
    kit.rect(cell, "m1", pad.left, pad.bottom, pad.right, pad.top + 0.1)
    kit.via(cell, (turn, y_pair - 2.1, turn + 0.4, y_pair - 1.7), "m1", "m2")
    stripe = inverter_n.stripes[1]
    kit.rect(cell, "m1", stripe.left, y_resistor - 0.2, turn + 0.4, y_resistor + 0.2)
    kit.via(cell, (turn, y_resistor - 0.2, turn + 0.4, y_resistor + 0.2), "m1", "m2")
    kit.rect(cell, "m2", turn, y_resistor - 0.2, turn + 0.4, y_pair - 1.7)

    # cal: one m3 line from the top edge past both inverter gates to the NMOS switch
    pad = inverter_p.top[0]
    kit.rect(cell, "m1", pad.left, pad.bottom, pad.right, y_pair + 1.7)
    kit.via(cell, (x_inverter - 0.4, y_pair + 1.3, x_inverter + 0.4, y_pair + 2.1), "m1", "m3")
    pad = inverter_p.bottom[0]
    kit.rect(cell, "m1", pad.left, pad.bottom - 0.1, pad.right, pad.top)
    pad = inverter_n.top[0]
    kit.rect(cell, "m1", pad.left, pad.bottom, pad.right, y_resistor + 0.9)
    kit.via(cell, (x_inverter - 0.4, y_resistor + 0.9, x_inverter + 0.4, y_resistor + 1.7), "m1", "m3")
    pad = inverter_n.bottom[0]
    kit.rect(cell, "m1", pad.left, pad.bottom - 0.1, pad.right, pad.top)
    kit.rect(cell, "m3", x_inverter - 0.4, y_resistor + 0.9, x_inverter + 0.4, height)

    # NMOS switch gate: contacts alternate top and bottom at l = 0.15, so a loop joins them
    top, bottom = switch_n.top[0], switch_n.bottom[0]
    loop = x_switch_n + 1.0
    kit.rect(cell, "m1", top.left, top.bottom, top.right, y_resistor + 1.9)
    kit.rect(cell, "m1", x_inverter - 0.4, y_resistor + 1.5, loop + 0.4, y_resistor + 1.9)
    kit.rect(cell, "m1", loop, y_resistor - 1.9, loop + 0.4, y_resistor + 1.9)
    kit.rect(cell, "m1", bottom.left, y_resistor - 1.9, loop + 0.4, y_resistor - 1.5)
    kit.rect(cell, "m1", bottom.left, y_resistor - 1.9, bottom.right, bottom.top)

    # inp and inn down to both switches
    kit.via(cell, (x_switch - 0.48, y_pair + 0.3, x_switch - 0.16, y_pair + 0.95), "m1", "m2")
    kit.via(cell, (x_switch - 0.48, y_pair + 3.3, x_switch - 0.16, y_pair + 3.7), "m1", "m2")
    kit.rect(cell, "m2", x_switch - 0.48, y_resistor - 0.9, x_switch - 0.16, y_pair + 3.7)
    kit.via(cell, (x_switch + 0.16, y_pair - 0.95, x_switch + 0.48, y_pair - 0.3), "m1", "m2")
    kit.via(cell, (x_switch + 0.16, y_pair - 3.7, x_switch + 0.48, y_pair - 3.3), "m1", "m2")
    kit.rect(cell, "m2", x_switch + 0.16, y_resistor + 0.3, x_switch + 0.48, y_pair - 0.3)
    stripes = switch_n.stripes
    x = stripes[1].center().x
    kit.via(cell, (x - 0.16, y_resistor + 0.3, x + 0.16, y_resistor + 0.9), "m1", "m2")
    for stripe in (stripes[0], stripes[2]):
        x = stripe.center().x
        kit.via(cell, (x - 0.16, y_resistor - 0.9, x + 0.16, y_resistor - 0.3), "m1", "m2")
    kit.rect(cell, "m2", stripes[0].center().x - 0.16, y_resistor - 0.9, stripes[2].center().x + 0.16, y_resistor - 0.5)

    # PMOS ring to vdd, NMOS ring to vss
    line = cal_p_ring["top"]
    kit.via(cell, (x_inverter - 1.5, line - 0.165, x_inverter - 0.9, line + 0.165), "li", "m1")
    kit.via(cell, (x_inverter - 1.5, line - 0.2, x_inverter - 0.9, line + 0.2), "m1", "m3")
    kit.rect(cell, "m3", x_inverter - 1.5, line - 0.2, x_inverter - 0.9, height - 0.2)
    line = cal_n_ring["bottom"]
    kit.via(cell, (x_inverter - 1.0, line - 0.165, x_inverter + 1.0, line + 0.165), "li", "m1")
    kit.rect(cell, "m1", x_inverter - 1.0, 0, x_inverter + 1.0, line + 0.165)

    # N-WELL
    kit.rect(cell, "nwell", cal_p_outline.left - 0.18, pair_outline.bottom - 0.18,
             pair_outline.right + 0.18, pair_outline.top + 0.18)
    kit.rect(cell, "nwell", tail_outline.left - 0.18, pair_outline.top,
             tail_outline.right + 0.18, tail_outline.top + 0.18)
    kit.rect(cell, "li", cal_p_ring["right"], y_pair - 0.3, pair_ring["left"], y_pair + 0.3)

    # LOADS AND DEGENERATION
    # rloadp | rdeg | rloadn mirror about the axis; rdeg lies across it so that sp and sn
    # reach its two heads from the same height. Dummies at both ends.
    load_x = 7.025
    load_p = place(kit, cell, RESISTOR, AXIS - load_x, y_resistor, w=5.73, l=6.3, guard=0)
    load_n = place(kit, cell, RESISTOR, AXIS + load_x, y_resistor, w=5.73, l=6.3, guard=0)
    degeneration = place(kit, cell, RESISTOR, AXIS, y_resistor, rotation=90, w=5.73, l=1.36, guard=0)
    resistor_dummies = [place(kit, cell, RESISTOR, AXIS + side * 14.155, y_resistor, w=5.73, l=6.3, guard=0)
                        for side in (-1, 1)]
    resistor_box = db.DBox(AXIS - 17.62, y_resistor - 5.83, AXIS + 17.62, y_resistor + 5.83)
    resistor_ring, _ = ring(kit, cell, resistor_box, "p")

    # bottom heads, dummy heads and the ring to a vss bus that drops between the MIM units
    line = resistor_ring["bottom"]
    kit.via(cell, (resistor_box.left - 0.3, line - 0.165, resistor_box.right + 0.3, line + 0.165), "li", "m1")
    kit.rect(cell, "m1", AXIS - 24.7, y_resistor - 7.0, AXIS + 24.7, line + 0.165)
    for device in [load_p, load_n] + resistor_dummies:
        head = min(device.metal, key=lambda box: box.bottom)
        kit.rect(cell, "m1", head.left, line, head.right, head.bottom + 0.1)
    line = resistor_ring["top"]
    for device in resistor_dummies:
        head = max(device.metal, key=lambda box: box.top)
        kit.rect(cell, "m1", head.left, head.top - 0.1, head.right, line)
        kit.via(cell, (head.left, line - 0.165, head.right, line + 0.165), "li", "m1")
    for x in (AXIS - 23.86, AXIS, AXIS + 23.86):
        kit.rect(cell, "m1", x - 0.8, 0, x + 0.8, y_resistor - 6.5)

    # DEGENERATION MIM
    # Four 19 x 19 units, two with the top plate on sp and two on sn, so each source node
    # carries the same bottom-plate capacitance; P N N P mirrors about the axis.
    mims = []
    for side in (-1, 1):
        for kind, distance in (("P", 35.79), ("N", 11.93)):
            # left units are mirrored in x (180 degrees after a flip in y)
            mim = Device(kit, cell, kit.device(MIM, w=19, l=19), AXIS + side * distance, y_mim,
                         rotation=180 if side < 0 else 0, mirror=side < 0)
            mims.append((kind, side, mim))
    for kind, side, mim in mims:
        def span(a, b):
            return min(mim.x + side * a, mim.x + side * b), max(mim.x + side * a, mim.x + side * b)
        left, right = span(-8.0, 6.0)
        if kind == "P":
            kit.rect(cell, "m4", left, y_mim + 9.0, right, bar_sp[1])
            left, right = span(7.0, 10.43)
            kit.rect(cell, "m3", left, y_mim + 9.5, right, bar_sn[1])
        else:
            kit.rect(cell, "m4", left, y_mim + 9.0, right, bar_sn[1])
            kit.via(cell, (left, bar_sn[0], right, bar_sn[1]), "m3", "m4")
            left, right = span(9.93, 10.41)
            kit.rect(cell, "m4", left, y_mim + 9.5, right, bar_sp[1])
    kit.rect(cell, "m3", AXIS - 46.22, bar_sn[0], AXIS + 46.22, bar_sn[1])
    kit.rect(cell, "m4", AXIS - 46.22, bar_sp[0], AXIS + 46.22, bar_sp[1])

    # STRAPS
    # tail drains to the pair sources: sp on the left, sn mirrored on the right
    for distance in (19.2, 35.7):
        x = AXIS - distance
        kit.via(cell, (x - 0.5, y_tail + 2.0, x + 0.5, y_tail + 4.2), "m2", "m3")
        kit.via(cell, (x - 0.5, bars["sp"][0], x + 0.5, bars["sp"][1]), "m2", "m3")
        kit.rect(cell, "m3", x - 0.5, bars["sp"][0], x + 0.5, y_tail + 4.2)
        x = AXIS + distance
        kit.via(cell, (x - 0.5, y_tail - 4.2, x + 0.5, y_tail - 2.0), "m2", "m3")
        kit.via(cell, (x - 0.5, bars["sn"][0], x + 0.5, bars["sn"][1]), "m2", "m3")
        kit.rect(cell, "m3", x - 0.5, bars["sn"][0], x + 0.5, y_tail - 2.0)

    # tail sources up to the vdd strap
    strap = (y_tail + 5.9, height)
    for x in (AXIS - 27.4, AXIS - 10.9, AXIS + 10.9, AXIS + 27.4):
        kit.via(cell, (x - 0.5, y_tail - 1.0, x + 0.5, y_tail + 1.0), "m2", "m3")
        kit.via(cell, (x - 0.5, strap[0] + 0.1, x + 0.5, strap[1] - 0.1), "m2", "m3")
        kit.rect(cell, "m3", x - 0.5, y_tail - 1.0, x + 0.5, strap[1] - 0.1)

    # pair drains to the load heads, pair sources to rdeg and the MIM bars
    for x, net, device in ((AXIS - load_x, "outp", load_p), (AXIS + load_x, "outn", load_n)):
        head = max(device.metal, key=lambda box: box.top)
        kit.via(cell, (x - 0.5, bars[net][0], x + 0.5, bars[net][1]), "m2", "m3")
        kit.via(cell, (x - 0.5, head.bottom + 0.2, x + 0.5, head.top - 0.2), "m1", "m3")
        kit.rect(cell, "m3", x - 0.5, head.bottom + 0.2, x + 0.5, bars[net][1])
    heads = sorted(degeneration.metal, key=lambda box: box.left)
    for head, net, bottom in ((heads[0], "sp", bar_sp[0]), (heads[-1], "sn", bar_sn[0])):
        x = round(head.center().x, 2)
        kit.via(cell, (x - 0.5, bars[net][0], x + 0.5, bars[net][1]), "m2", "m3")
        kit.via(cell, (x - 0.5, y_resistor - 1.0, x + 0.5, y_resistor + 1.0), "m1", "m3")
        kit.rect(cell, "m3", x - 0.5, bottom, x + 0.5, bars[net][1])
        if net == "sp":
            kit.via(cell, (x - 0.5, bar_sp[0], x + 0.5, bar_sp[1]), "m3", "m4")

    # ibias up to the top edge
    kit.via(cell, (AXIS - 0.5, ibias_low + 0.06, AXIS + 0.5, ibias_high - 0.06), "m1", "m3")
    kit.rect(cell, "m3", AXIS - 0.5, ibias_low + 0.06, AXIS + 0.5, height)

    # SUPPLY STRAPS
    tie_line = tail_ring["top"]
    kit.via(cell, (tail_box.left - 0.3, tie_line - 0.165, tail_box.right + 0.3, tie_line + 0.165), "li", "m1")
    for layer in ("m1", "m2"):
        kit.rect(cell, layer, 0, strap[0], width, strap[1])
        kit.rect(cell, layer, 0, 0, width, 1.4)
    x = 6.0
    while x < width - 6.0:
        kit.via(cell, (x, strap[0] + 0.1, x + 2.0, strap[1] - 0.1), "m1", "m2")
        kit.via(cell, (x, 0.1, x + 2.0, 1.3), "m1", "m2")
        x += 12.0

    # PORTS
    for low, high in ((y_pair + 3.05, y_pair + 3.95), (y_pair - 3.95, y_pair - 3.05)):
        kit.rect(cell, "m1", 0, low, 1.2, high)
        kit.via(cell, (0, low, 1.2, high), "m1", "m2")
    ports = {
        "inp": ("m2", db.DBox(0, y_pair + 3.05, 1.2, y_pair + 3.95)),
        "inn": ("m2", db.DBox(0, y_pair - 3.95, 1.2, y_pair - 3.05)),
        "outp": ("m2", db.DBox(width - 1.0, bars["outp"][0], width, bars["outp"][1])),
        "outn": ("m2", db.DBox(width - 1.0, bars["outn"][0], width, bars["outn"][1])),
        "ibias": ("m3", db.DBox(AXIS - 0.5, height - 1.0, AXIS + 0.5, height)),
        "cal": ("m3", db.DBox(x_inverter - 0.4, height - 1.0, x_inverter + 0.4, height)),
        "vdd": ("m2", db.DBox(width - 2.0, strap[0], width, strap[1])),
        "vss": ("m2", db.DBox(width - 2.0, 0, width, 1.4)),
    }
    if labels:
        kit.pins(cell, ports)
    return cell, ports


def main():
    kit = Kit("preamp_sheet")
    draw(kit)
    # drop the kit's empty top cell, so that preamp is the only top cell for signoff
    kit.layout.delete_cell(kit.top.cell_index())
    kit.write("build/layout_preamp/preamp.gds")


if __name__ == "__main__":
    main()
