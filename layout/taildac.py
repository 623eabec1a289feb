import os

import klayout.db as db

from layout.kit import Kit

OUTPUT = os.path.join("build", "layout_taildac", "taildac.gds")

# ARRAY
# Unit w=0.42 l=4 sources, 14 x 9 active units inside a ring of dummies.
UNIT = ("sky130_fd_pr__pfet_01v8", dict(w=0.42, l=4, nf=1, guard=0))
COLUMNS, ROWS = 14, 9
REFERENCE_COLUMNS, REFERENCE_ROWS = 3, 7  # xmref, 21 units beside the array
PITCH_X, PITCH_Y = 5.0, 1.7
TRACK_FIRST, TRACK_PITCH = -1.68, 0.46  # m2 drain tracks over each unit's gate
IBIAS_TRACK = 0
STRIP = 2.145  # source (left) and drain (right) contact strips of a unit

# SWITCHES AND GATES
SWITCH = ("sky130_fd_pr__pfet_01v8", dict(w=1, l=0.15, nf=1, guard=0))
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
GROUP = [  # cell, instance, {pin: net}; bit nets are filled in per group
    ("sky130_fd_sc_hd__nor2_1", "norpa", {"B": "dp", "A": "amp_b", "Y": "gate_pa"}),
    ("sky130_fd_sc_hd__nand2_1", "nandna", {"B": "dn", "A": "amp", "Y": "gate_na"}),
    ("sky130_fd_sc_hd__inv_1", "inv", {"A": "amp", "Y": "amp_b"}),
    ("sky130_fd_sc_hd__nor2_1", "nornb", {"B": "dn", "A": "amp_b", "Y": "gate_nb"}),
    ("sky130_fd_sc_hd__nand2_1", "nandpb", {"B": "dp", "A": "amp", "Y": "gate_pb"}),
]
# Contact points on each cell's li pins, chosen clear of the rails and of each other.
PIN_SPOTS = {
    "sky130_fd_sc_hd__nor2_1": {"B": (0.26, 1.2), "A": (1.12, 1.2), "Y": (0.69, 1.58)},
    "sky130_fd_sc_hd__nand2_1": {"B": (0.26, 1.19), "A": (1.11, 1.2), "Y": (0.70, 1.9)},
    "sky130_fd_sc_hd__inv_1": {"A": (0.485, 1.195), "Y": (0.885, 1.87)},
}
# Each switch sits over the gate that drives it: (instance, source half, pole).
SWITCHES = {"norpa": ("a", "polep"), "nandna": ("a", "polen"), "nornb": ("b", "polen"), "nandpb": ("b", "polep")}
CELL_WIDTH = 1.38
TAP_WIDTH = 0.46

# FLOORPLAN (um, bottom to top)
WIDTH = 98.6
VSS_TOP = 1.0
CHANNEL = {"amp": 1.6, "amp_b": 2.4, "dp": 3.2, "dn": 4.8}
DATA_SHIELD_Y = 4.0  # vss on m3 between dp and dn
LINE = 0.3  # m3 signal lines at minimum width, 0.5 apart, to keep dp, dn and the poles light
PRING = (0.9, 5.0, 48.0, 9.95)
ROW_X, ROW_Y = 2.2, 6.0
NRING_BOTTOM = 10.6
SWITCH_Y = 12.8
POLE_Y = {"polen": 14.1, "polep": 15.5}
POLE_SHIELD_Y = 14.8  # vdd on m3 between the pole lines
BUS_FIRST, BUS_PITCH = 17.0, 0.8
ARRAY_X, ARRAY_Y = 4.2, 26.6
VDD_BOTTOM, TOP = 44.96, 46.0
STRAP_Y = 25.0  # n-tap row between the buses and the array
RING_WIDTH = 0.45


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def centred(x, y, width, height):
    return db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


class Drawing:
    # Cuts and pads at their exact rule sizes. kit.via draws every layer of a stack at one size,
    # which does not fit between the tracks here.

    def __init__(self, kit, cell):
        self.kit = kit
        self.cell = cell

    def rect(self, layer, shape):
        self.cell.shapes(self.kit.layer(layer)).insert(shape)
        return shape

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def mcon(self, x, y):
        self.rect("mcon", centred(x, y, 0.17, 0.17))
        self.rect("m1", centred(x, y, 0.29, 0.29))

    def via1(self, x, y, lower=(0.26, 0.32), upper=(0.26, 0.32)):
        self.rect("via", centred(x, y, 0.15, 0.15))
        self.rect("m1", centred(x, y, *lower))
        self.rect("m2", centred(x, y, *upper))

    def via2(self, x, y, lower=(0.28, 0.37), upper=(0.33, 0.33)):
        self.rect("via2", centred(x, y, 0.2, 0.2))
        self.rect("m2", centred(x, y, *lower))
        self.rect("m3", centred(x, y, *upper))

    def via3(self, x, y, lower=(0.38, 0.38), upper=(0.33, 0.33)):
        self.rect("via3", centred(x, y, 0.2, 0.2))
        self.rect("m3", centred(x, y, *lower))
        self.rect("m4", centred(x, y, *upper))

    def vertical(self, layer, x, y1, y2, width):
        return self.rect(layer, box(x - width / 2, y1, x + width / 2, y2))

    def horizontal(self, layer, y, x1, x2, width):
        return self.rect(layer, box(x1, y - width / 2, x2, y + width / 2))

    def ring(self, outer, kind):
        inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
        sides = [
            box(outer.left, outer.bottom, outer.right, inner.bottom),
            box(outer.left, inner.top, outer.right, outer.top),
            box(outer.left, outer.bottom, inner.left, outer.top),
            box(inner.right, outer.bottom, outer.right, outer.top),
        ]
        self.taps(sides, kind)
        if kind == "n":
            self.rect("nwell", outer.enlarged(0.18, 0.18))

    def taps(self, sides, kind):
        implant = "nsdm" if kind == "n" else "psdm"
        for side in sides:
            self.rect("tap", side)
            self.rect(implant, side.enlarged(0.125, 0.125))
            self.rect("li", side.enlarged(-0.06, -0.06))
            self.rect("m1", side.enlarged(-0.06, -0.06))
        for side in sides:
            horizontal = side.width() > side.height()
            length = side.width() if horizontal else side.height()
            count = int((length - 1.5) // 0.5)
            for index in range(count):
                along = 0.75 + index * 0.5
                if horizontal:
                    x, y = side.left + along, side.center().y
                else:
                    x, y = side.center().x, side.bottom + along
                self.rect("licon", centred(x, y, 0.17, 0.17))
                self.rect("mcon", centred(x, y, 0.17, 0.17))


def assign_units():
    # Units go in point-symmetric pairs about the array centre, so every half source is common centroid.
    order = [4, 3, 5, 2, 6, 1, 7, 0, 8]
    pairs = []
    for ring in range(COLUMNS // 2):
        left, right = COLUMNS // 2 - 1 - ring, COLUMNS // 2 + ring
        for row in order:
            pairs.append(((left, row), (right, ROWS - 1 - row)))
    nets = {}
    first, mirror = pairs[0]
    nets[first], nets[mirror] = "src0a", "src0b"
    position = 1
    # The MSB takes the pairs nearest the centre, then each lower bit the next ring out.
    for bit in (5, 4, 3, 2, 1):
        for index in range(2 ** bit):
            half = "a" if index % 2 == 0 else "b"
            unit, twin = pairs[position]
            nets[unit] = nets[twin] = f"src{bit}{half}"
            position += 1
    return nets


# Inner nets that benches probe, labelled in the summing node's top cell; draw fills in their points.
PROBED = ("src5a", "src5b")
PROBES = {}


def draw(kit, labels=True):
    cell = kit.layout.create_cell("taildac")
    draw_on = Drawing(kit, cell)
    ports = {}
    unit = kit.device(UNIT[0], **UNIT[1])
    switch = kit.device(SWITCH[0], **SWITCH[1])

    # SUPPLY STRAPS
    kit.via(cell, box(0, 0, WIDTH, VSS_TOP), "m1", "m2")
    kit.via(cell, box(0, VDD_BOTTOM, WIDTH, TOP), "m1", "m2")
    ports["vss"] = ("m2", box(0, 0, WIDTH, VSS_TOP))
    ports["vdd"] = ("m2", box(0, VDD_BOTTOM, WIDTH, TOP))

    # UNIT ARRAY
    # The reference is built of the same units as the sources, because the kit's model gives a
    # 0.42 um device more current per um than a wide finger, which upset the mirror ratio.
    nets = assign_units()
    reference_columns = range(COLUMNS + 2, COLUMNS + 2 + REFERENCE_COLUMNS)
    reference_rows = range((ROWS + 2 - REFERENCE_ROWS) // 2, (ROWS + 2 + REFERENCE_ROWS) // 2)
    column_x = [ARRAY_X + PITCH_X * index for index in range(COLUMNS + 2 + REFERENCE_COLUMNS)]
    row_y = [ARRAY_Y + PITCH_Y * index for index in range(ROWS + 2)]
    for column, x in enumerate(column_x):
        for row, y in enumerate(row_y):
            draw_on.place(unit, x, y)
            draw_on.via1(x - STRIP, y)
            active = 1 <= column <= COLUMNS and 1 <= row <= ROWS
            diode = column in reference_columns and row in reference_rows
            if diode:
                draw_on.rect("m1", box(x + 1.9, y - 0.645, x + 2.26, y + 0.645))
            elif not active:
                # Dummies have every terminal on vdd, so LVS drops them.
                draw_on.rect("m1", box(x - 2.26, y - 0.645, x - 1.9, y + 0.645))
                draw_on.rect("m1", box(x + 1.9, y - 0.645, x + 2.26, y + 0.645))
        draw_on.vertical("m2", x - STRIP, row_y[0] - 0.16, VDD_BOTTOM, 0.26)
    # One implant over the array: the units' own p+ implants are 0.37 apart, under the 0.38 rule.
    draw_on.rect("psdm", box(column_x[0] - 2.415, row_y[0] - 0.335, column_x[-1] + 2.415, row_y[-1] + 0.335))

    # Gate bars run the length of each row. The rows are joined only on one m2 track, because
    # m1 between the rows sits under every drain track and couples the switching sources into ibias.
    planes = ((1, COLUMNS, range(1, ROWS + 1)), (reference_columns[0], reference_columns[-1], reference_rows))
    for first_column, last_column, rows in planes:
        for row in rows:
            for side in (-1, 1):
                draw_on.rect("m1", box(column_x[first_column] - 1.98, row_y[row] + side * 0.415,
                                       column_x[last_column] + 1.98, row_y[row] + side * 0.645))

    # Drain tracks: one m2 track per net in each column, dropping to the buses below.
    bus_order = ["ibias"] + [f"src{bit}{half}" for bit in range(6) for half in "ab"]
    bus_y = {net: BUS_FIRST + BUS_PITCH * index for index, net in enumerate(bus_order)}
    bus_span = {net: [] for net in bus_order}
    for column in range(COLUMNS):
        x = column_x[column + 1]
        column_nets = []
        for row in range(ROWS):
            net = nets[(column, row)]
            if net not in column_nets:
                column_nets.append(net)
        assert len(column_nets) < 8
        for index, net in enumerate(column_nets):
            # Tracks fill from the drain side, to keep the m1 jogs over the gates short.
            track_x = x + TRACK_FIRST + TRACK_PITCH * (7 - index)
            rows = [row for row in range(ROWS) if nets[(column, row)] == net]
            top = row_y[max(rows) + 1]
            draw_on.vertical("m2", track_x, bus_y[net] - 0.185, top + 0.16, 0.26)
            for row in rows:
                y = row_y[row + 1]
                draw_on.rect("m1", box(track_x - 0.16, y - 0.115, x + 2.26, y + 0.115))
                draw_on.via1(track_x, y, lower=(0.32, 0.26))
            draw_on.via2(track_x, bus_y[net])
            bus_span[net].append(track_x)
    ibias_x = column_x[COLUMNS] + TRACK_FIRST + TRACK_PITCH * IBIAS_TRACK
    draw_on.vertical("m2", ibias_x, bus_y["ibias"] - 0.185, row_y[ROWS] + 0.69, 0.26)
    for row in range(1, ROWS + 1):
        draw_on.via1(ibias_x, row_y[row] + 0.53)
    draw_on.via2(ibias_x, bus_y["ibias"])
    bus_span["ibias"].append(ibias_x)

    # The reference plane drops straight to the ibias pad on m3.
    reference_x = column_x[reference_columns[1]]
    reference_y = row_y[reference_rows[REFERENCE_ROWS // 2]] + 0.53
    for row in reference_rows:
        draw_on.via1(reference_x, row_y[row] + 0.53)
    draw_on.vertical("m2", reference_x, row_y[reference_rows[0]] + 0.37, row_y[reference_rows[-1]] + 0.69, 0.26)
    draw_on.via2(reference_x, reference_y)
    draw_on.vertical("m3", reference_x, 0, reference_y + 0.165, 0.4)
    bus_span["ibias"].append(reference_x)
    ports["ibias"] = ("m3", box(reference_x - 0.3, 0, reference_x + 0.3, 0.6))

    # SELECT GATES
    # One row of kit cells, a tap cell at the start of each bit's group.
    tap = kit.stdcell(TAP)
    pins = {}  # net -> [(x, y)] contact points
    tap_x = []
    x = ROW_X
    for bit in range(6):
        tap_x.append(x)
        draw_on.place(tap, x, ROW_Y)
        x += TAP_WIDTH
        for name, instance, pin_nets in GROUP:
            draw_on.place(kit.stdcell(name), x, ROW_Y)
            for pin, net in pin_nets.items():
                spot_x, spot_y = PIN_SPOTS[name][pin]
                full = net if net in ("dp", "dn") else f"{net}{bit}"
                pins.setdefault(full, []).append((x + spot_x, ROW_Y + spot_y))
            x += CELL_WIDTH
    tap_x.append(x)
    draw_on.place(tap, x, ROW_Y)
    row_end = x + TAP_WIDTH
    draw_on.rect("m1", box(ROW_X, PRING[1], row_end, ROW_Y))

    # Row supplies: VGND and the p-tap ring reach down to the vss strap on m1 at every tap cell,
    # VPWR is tied up to the n-tap ring on m2.
    for x in tap_x:
        draw_on.rect("m1", box(x + 0.08, VSS_TOP - 0.1, x + 0.38, PRING[1] + 0.1))
        draw_on.via1(x + 0.23, ROW_Y + 2.72)
        draw_on.vertical("m2", x + 0.23, ROW_Y + 2.72, NRING_BOTTOM + RING_WIDTH / 2, 0.26)
        draw_on.via1(x + 0.23, NRING_BOTTOM + RING_WIDTH / 2)

    # Pin contacts and risers into the channel
    # The channel lies under the row, so the gate outputs go straight up to their switches and
    # never cross dp or dn: their few fF are what the kit cells' hvt pull-ups must charge.
    for net, points in pins.items():
        for x, y in points:
            draw_on.mcon(x, y)
            draw_on.via1(x, y, lower=(0.29, 0.32))
        if net.startswith("gate_"):
            continue
        base = net.rstrip("012345") if net not in ("dp", "dn") else net
        track = CHANNEL[base]
        for x, y in points:
            draw_on.vertical("m2", x, y, track, 0.14)
            draw_on.via2(x, track)
        xs = [x for x, _ in points]
        draw_on.horizontal("m3", track, min(xs) - 0.165, max(xs) + 0.165, LINE)

    # Inputs enter from the bottom edge on m3, below every channel track they cross.
    for bit in range(6):
        amp_x = pins[f"amp{bit}"][1][0]  # the inverter input, mid-group
        draw_on.vertical("m3", amp_x, 0, CHANNEL["amp"], 0.4)
        ports[f"amp{bit}"] = ("m3", box(amp_x - 0.3, 0, amp_x + 0.3, 0.6))
    dp_x, dn_x = 2.0, row_end + 0.6
    draw_on.vertical("m3", dp_x, 0, CHANNEL["dp"] + 0.2, 0.4)
    draw_on.horizontal("m3", CHANNEL["dp"], dp_x - 0.2, min(x for x, _ in pins["dp"]), LINE)
    draw_on.vertical("m3", dn_x, 0, CHANNEL["dn"] + 0.2, 0.4)
    draw_on.horizontal("m3", CHANNEL["dn"], max(x for x, _ in pins["dn"]), dn_x + 0.2, LINE)
    ports["dp"] = ("m3", box(dp_x - 0.3, 0, dp_x + 0.3, 0.6))

    # dp and dn always move in opposite directions, so a grounded line between them halves their load.
    draw_on.horizontal("m3", DATA_SHIELD_Y, 0.925, dn_x - 0.5, LINE)
    draw_on.vertical("m3", 1.125, 0.5, DATA_SHIELD_Y, 0.4)
    draw_on.via2(1.125, 0.5, upper=(0.4, 0.4))
    ports["dn"] = ("m3", box(dn_x - 0.3, 0, dn_x + 0.3, 0.6))

    # STEERING SWITCHES
    # Each switch sits over its gate's output, so the gate net is one straight m2 riser.
    pole_span = []
    for bit in range(6):
        for name, instance, pin_nets in GROUP:
            if instance not in SWITCHES:
                continue
            half, pole = SWITCHES[instance]
            gate_net = f"{pin_nets['Y']}{bit}"
            gate_x, gate_y = pins[gate_net][0]
            draw_on.place(switch, gate_x, SWITCH_Y)
            draw_on.rect("m1", box(gate_x - 0.16, SWITCH_Y - 1.32, gate_x + 0.16, SWITCH_Y - 0.705))
            draw_on.via1(gate_x, SWITCH_Y - 1.15)
            draw_on.rect("m1", box(gate_x - 0.16, SWITCH_Y + 0.705, gate_x + 0.16, SWITCH_Y + 1.05))
            draw_on.vertical("m2", gate_x, gate_y, SWITCH_Y - 1.15, 0.14)

            drain_x = gate_x + 0.22
            draw_on.via1(drain_x, SWITCH_Y + 0.25)
            # Every drain riser runs up to polep, so each pole sees twelve risers of the same length.
            draw_on.vertical("m2", drain_x, SWITCH_Y + 0.25, POLE_Y["polep"] + 0.185, 0.26)
            draw_on.via2(drain_x, POLE_Y[pole])
            pole_span.append(drain_x)

            # Source up to its bus on m4, over the pole lines and the other buses.
            source_x = gate_x - 0.22
            source_y = SWITCH_Y - 0.25
            draw_on.via1(source_x, source_y)
            draw_on.via2(source_x, source_y, lower=(0.3, 0.4), upper=(0.5, 0.5))
            draw_on.via3(source_x, source_y, lower=(0.5, 0.5), upper=(0.34, 0.34))
            net = f"src{bit}{half}"
            draw_on.vertical("m4", source_x, source_y, bus_y[net] + 0.17, 0.34)
            draw_on.via3(source_x, bus_y[net], lower=(0.38, 0.4), upper=(0.34, 0.34))
            bus_span[net].append(source_x)

    # POLE LINES
    # polep and polen run side by side over the same span, so they see the same wiring.
    pole_end = max(pole_span) + 0.2
    for pole, y in POLE_Y.items():
        draw_on.horizontal("m3", y, 0, pole_end, LINE)
        draw_on.rect("m3", box(0, y - 0.3, 0.6, y + 0.3))
        ports[pole] = ("m3", box(0, y - 0.3, 0.6, y + 0.3))

    # The vdd line between the poles is tied to the n-tap ring at the left. Lines outside the pair
    # were tried as well and cost 1 mV of h2 for 3 fF more on each pole.
    draw_on.horizontal("m3", POLE_SHIELD_Y, 0.96, pole_end + 0.5, LINE)
    draw_on.via1(1.125, POLE_SHIELD_Y, lower=(0.33, 0.32))
    draw_on.via2(1.125, POLE_SHIELD_Y, lower=(0.3, 0.37))

    # SOURCE BUSES
    for net, xs in bus_span.items():
        draw_on.horizontal("m3", bus_y[net], min(xs) - 0.2, max(xs) + 0.2, 0.4)
    for net in PROBED:
        PROBES[net] = ("m3", ((min(bus_span[net]) + max(bus_span[net])) / 2, bus_y[net]))

    # WELLS AND GUARD RINGS
    # One n-well and n-tap ring (vdd) around the array, reference and switches;
    # a p-tap ring (vss) around the gate row.
    nring = box(0.9, NRING_BOTTOM, WIDTH - 0.9, VDD_BOTTOM - 0.06 + RING_WIDTH)
    draw_on.ring(nring, "n")
    # A second n-tap row under the array keeps every unit within the latch-up distance of a tap.
    draw_on.taps([box(nring.left, STRAP_Y, nring.right, STRAP_Y + RING_WIDTH)], "n")
    draw_on.ring(box(*PRING), "p")
    for x in (PRING[0], PRING[2] - RING_WIDTH):
        draw_on.rect("m1", box(x + 0.06, VSS_TOP - 0.1, x + RING_WIDTH - 0.06, PRING[1] + 0.1))

    if labels:
        kit.pins(cell, ports)
    return cell, ports


def main():
    kit = Kit("taildac_top")
    cell, _ = draw(kit)
    kit.layout.delete_cell(kit.top.cell_index())
    kit.write(OUTPUT)
    print(f"wrote {OUTPUT}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
