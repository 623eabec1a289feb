"""The summing node: preamp, pole network and tail DAC placed in a row and wired together."""

import argparse
import os

import klayout.db as db

from layout import preamp, taildac, tailpole
from layout.kit import Kit

GDS = os.path.join("build", "layout", "sumnode.gds")
PNG = os.path.join("doc", "figures", "sumnode_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

GAP = 12.0          # routing channel between blocks
SIGNAL = 0.6        # width of the summing-node and pole wires
RAIL = 6.0          # supply bus width
RAIL_SPACE = 4.0    # from the blocks to the buses

# Block ports renamed at the top level; all others keep their names.
TOP_NAMES = {
    "preamp": {"ibias": "ib_preamp"},
    "taildac": {"ibias": "ib_taildac"},
    "tailpole": {"ibias": "ib_tailpole"},
}


class Placed:
    """A block in the top cell, with its ports in the top cell's frame."""

    def __init__(self, name, cell, ports, trans):
        self.name = name
        self.trans = trans
        self.ports = {key: (layer, box.transformed(trans)) for key, (layer, box) in ports.items()}
        self.box = cell.dbbox().transformed(trans)


def build():
    kit = Kit("sumnode")
    top = kit.top

    # BLOCKS
    # Left to right in signal order: the preamp drives outp/outn, the pole network's Gm pair
    # adds into them, and the DAC drives the pole nodes from the right.
    blocks = []
    x = 0.0
    for module in (preamp, tailpole, taildac):
        name = module.__name__.split(".")[-1]
        cell, ports = module.draw(kit, labels=False)
        trans = kit.place(top, cell, x, 0.0)
        placed = Placed(name, cell, ports, trans)
        blocks.append(placed)
        x = placed.box.right + GAP
    amp, pole, dac = blocks

    # SUMMING NODE AND POLE NODES
    # Horizontal runs on m3 and the jog across the channel on m4, so the two halves of a pair
    # never share a layer where they cross.
    for net in ("outp", "outn"):
        jog(kit, top, amp.ports[net], pole.ports[net], channel(amp, pole, net))
    for net in ("polep", "polen"):
        jog(kit, top, pole.ports[net], dac.ports[net], channel(pole, dac, net))
        centre = dac.ports[net][1].center()
        kit.label(top, "m3", (centre.x, centre.y), net)

    # PROBED INNER NETS
    # Labelled with their schematic path, which the extracted netlist keeps (x1/n), so a bench's
    # probe still finds them when a fault breaks the match.
    for net, (layer, point) in taildac.PROBES.items():
        at = dac.trans * db.DPoint(*point)
        kit.label(top, layer, (at.x, at.y), f"xtaildac/{net}")

    # SUPPLIES
    top_edge = max(block.box.top for block in blocks)
    vdd_y = top_edge + RAIL_SPACE
    vss_y = -RAIL_SPACE - RAIL
    left, right = blocks[0].box.left, blocks[-1].box.right
    kit.rect(top, "m3", left, vdd_y, right, vdd_y + RAIL)
    kit.rect(top, "m3", left, vss_y, right, vss_y + RAIL)
    for block in blocks:
        strap(kit, top, block.ports["vdd"], vdd_y, vdd_y + RAIL)
        strap(kit, top, block.ports["vss"], vss_y, vss_y + RAIL)
    kit.pin(top, "m3", (left, vdd_y, left + RAIL, vdd_y + RAIL), "vdd")
    kit.pin(top, "m3", (left, vss_y, left + RAIL, vss_y + RAIL), "vss")

    # PORTS
    # Nets joined above are labelled once, on the first block's pad.
    labelled = {"vdd", "vss"}
    for block in blocks:
        for key, (layer, box) in block.ports.items():
            name = TOP_NAMES[block.name].get(key, key)
            if name in labelled:
                continue
            kit.pin(top, layer, box, name)
            labelled.add(name)
    return kit


def channel(left_block, right_block, net):
    """x of the net's jog: the upper net of a pair jogs nearer the right block, so the pair never crosses."""
    middle = (left_block.box.right + right_block.box.left) / 2
    offset = GAP / 4
    return middle + offset if net.endswith("p") else middle - offset


def jog(kit, cell, start, end, x):
    (layer_a, box_a), (layer_b, box_b) = start, end
    ya, yb = box_a.center().y, box_b.center().y
    half = SIGNAL / 2
    kit.via(cell, _pad(box_a), layer_a, "m3")
    kit.via(cell, _pad(box_b), layer_b, "m3")
    kit.rect(cell, "m3", box_a.center().x, ya - half, x + half, ya + half)
    kit.rect(cell, "m3", x - half, yb - half, box_b.center().x, yb + half)
    kit.via(cell, (x - 0.4, ya - 0.4, x + 0.4, ya + 0.4), "m3", "m4")
    kit.via(cell, (x - 0.4, yb - 0.4, x + 0.4, yb + 0.4), "m3", "m4")
    kit.rect(cell, "m4", x - half, min(ya, yb) - half, x + half, max(ya, yb) + half)


def strap(kit, cell, port, y1, y2):
    """A supply pad's stub, on the pad's own layer, out to the bus, with the cuts to m3 on the bus only."""
    layer, box = port
    kit.rect(cell, layer, box.left, min(box.bottom, y1), box.right, max(box.top, y2))
    kit.via(cell, (box.left, y1, box.right, y2), layer, "m3")


def _pad(box):
    return (box.left, box.bottom, box.right, box.top)


def draw_png(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(4, 4)
    width = 1600
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", action="store_true", help="also draw doc/figures/sumnode_layout.png")
    args = parser.parse_args()
    kit = build()
    kit.write(GDS)
    print(f"wrote {GDS}")
    if args.png:
        draw_png(GDS, PNG)
        print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
