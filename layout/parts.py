# SKY130 layout parts

import math
import sys
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "poly": (66, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "polyres": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_GDS = "libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/" + PNP + ".gds"

# pnp unit: 6.7 um cell, emitter metal from 1.825 to 4.875 um
PNP_PITCH = 6.44   # outer collector rings abut, and the base wells keep 1.27 um apart
EMITTER = (1.825, 4.875)

# MOS geometry
SD = 0.29          # contacted source or drain, gate to gate
ISLAND_GAP = 0.5
GATE_CONTACT = 0.25   # poly contact above the diffusion, clear of p+ by 0.235
STRIP = 0.26       # metal1 over a source or drain column

# res_high_po head, a 2 um slotted contact with 0.08 um of poly beyond it
HEAD = 2.08


def read_pnp(pdk_root):
    # read the kit's pnp unit
    if not pdk_root:
        sys.exit("error: PDK_ROOT is not set")
    kit_path = Path(pdk_root) / "sky130A" / PNP_GDS
    if not kit_path.is_file():
        sys.exit(f"error: no kit pnp cell at {kit_path}")
    print(f"reading {kit_path}")
    kit = gdstk.read_gds(str(kit_path))
    units = [cell for cell in kit.cells if cell.name == PNP]
    if not units:
        sys.exit(f"error: {kit_path} has no cell {PNP}")
    return units[0]


def save(library, output, width, height):
    # write the block and report its size
    print(f"block is {width:.2f} x {height:.2f} um")
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"wrote {output}")


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell, x=0, y=0):
        self.cell = cell
        self.x = x
        self.y = y

    def moved(self, x, y):
        # draw into the same cell with the origin at (x, y)
        return Drawing(self.cell, self.x + x, self.y + y)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(self.x + x0), snap(self.y + y0)),
                                      (snap(self.x + x1), snap(self.y + y1)),
                                      layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(self.x + x), snap(self.y + y)),
                                  layer=number, texttype=texttype))

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(self.x + x), snap(self.y + y))))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        # fill a region with a centred grid of square cuts
        pitch = size + space
        columns = max(1, math.floor((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, math.floor((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x0, y0, x1, y1):
        self.cuts("via1", x0 + 0.055, y0 + 0.085, x1 - 0.055, y1 - 0.085, 0.15, 0.17)

    def via2(self, x0, y0, x1, y1):
        self.cuts("via2", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.2, 0.2)

    def diff_column(self, x0, x1, y0, y1, met1_bottom=None, met1_top=None):
        # contact one source or drain up to metal1
        centre = (x0 + x1) / 2
        self.cuts("licon", centre - 0.085, y0 + 0.06, centre + 0.085, y1 - 0.06, 0.17, 0.17)
        self.box("li", centre - 0.085, y0 - 0.02, centre + 0.085, y1 + 0.02)
        self.cuts("mcon", centre - 0.085, y0 + 0.04, centre + 0.085, y1 - 0.04, 0.17, 0.19)
        bottom = y0 - 0.06 if met1_bottom is None else met1_bottom
        top = y1 + 0.06 if met1_top is None else met1_top
        self.box("met1", centre - STRIP / 2, bottom, centre + STRIP / 2, top)

    def res_high_po(self, x, y, width, length):
        # draw one res_high_po with its heads contacted to li and metal1
        height = length + 2 * HEAD
        self.box("poly", x, y, x + width, y + height)
        self.box("polyres", x, y + HEAD, x + width, y + HEAD + length)

        # slotted contacts that meet the body and keep 0.08 um of poly at the far end
        for bottom, top in ((0.08, HEAD), (HEAD + length, height - 0.08)):
            self.box("licon", x + width / 2 - 0.095, y + bottom, x + width / 2 + 0.095, y + top)
        self.box("li", x, y, x + width, y + HEAD + 0.08)
        self.box("li", x, y + HEAD + length - 0.08, x + width, y + height)
        for bottom, top in ((0.095, 2.065), (HEAD + length + 0.015, height - 0.095)):
            self.cuts("mcon", x + 0.08, y + bottom, x + width - 0.08, y + top, 0.17, 0.19)
        self.box("met1", x + 0.05, y + 0.03, x + width - 0.05, y + HEAD + 0.055)
        self.box("met1", x + 0.05, y + HEAD + length - 0.055, x + width - 0.05, y + height - 0.03)

    def tap_ring(self, kind, x0, y0, x1, y1, width=0.5):
        # draw a contacted tap ring on li and metal1
        implant = "nsdm" if kind == "n" else "psdm"
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
        for left, bottom, right, top in sides:
            self.box("tap", left, bottom, right, top)
            self.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
            self.box("li", left + 0.05, bottom + 0.05, right - 0.05, top - 0.05)
            self.box("met1", left, bottom, right, top)
        inset = width + 0.1
        horizontal = [(x0 + inset, y0 + 0.165, x1 - inset, y0 + width - 0.165),
                      (x0 + inset, y1 - width + 0.165, x1 - inset, y1 - 0.165)]
        vertical = [(x0 + 0.165, y0 + inset, x0 + width - 0.165, y1 - inset),
                    (x1 - width + 0.165, y0 + inset, x1 - 0.165, y1 - inset)]
        for left, bottom, right, top in horizontal + vertical:
            self.cuts("licon", left, bottom, right, top, 0.17, 0.17)
            self.cuts("mcon", left, bottom, right, top, 0.17, 0.19)


def mos_row(drawing, x, y, width, length, islands, dummy="vdd"):
    """Draw a row of MOS islands with gate contacts above it.

    Each island is (diffusion nets, gate nets), or (diffusion nets, gate nets,
    width, length) for an island of its own size, left to right. Islands share
    their top edge at y + width. Gates on the dummy net are tied to a free
    column of that net beside them. Returns the source and drain columns as
    (net, centre) and the gates as (net, x0, x1).
    """
    columns = []
    gates = []
    top = y + width
    for nets, gate_nets, island_width, island_length in island_sizes(islands, width, length):
        island_x = x
        for position, net in enumerate(nets):
            left = x + position * (SD + island_length)
            columns.append((net, left + SD / 2))
            if position < len(gate_nets):
                gates.append((gate_nets[position], left + SD, left + SD + island_length))
        x = island_x + len(nets) * SD + len(gate_nets) * island_length
        bottom = top - island_width
        drawing.box("diff", island_x, bottom, x, top)

        # contact the sources and drains
        for net, centre in columns[len(columns) - len(nets):]:
            drawing.diff_column(centre - SD / 2, centre + SD / 2, bottom, top)

        # draw the gates down past the diffusion
        for net, left, right in gates[len(gates) - len(gate_nets):]:
            drawing.box("poly", left, bottom - 0.13, right, top + GATE_CONTACT + 0.25)
        x += ISLAND_GAP

    # gate contact row above the diffusion
    contact_bottom = top + GATE_CONTACT
    contact_top = contact_bottom + 0.17
    for net, left, right in gates:
        drawing.cuts("licon", left + 0.18, contact_bottom, right - 0.18, contact_top, 0.17, 0.17)
        drawing.box("li", left + 0.08, contact_bottom, right - 0.08, contact_top)
        if net != dummy:
            drawing.cuts("mcon", left + 0.1, contact_bottom, right - 0.1, contact_top, 0.17, 0.19)
    drawing.box("npc", columns[0][1] - SD / 2, contact_bottom - 0.1,
                columns[-1][1] + SD / 2, contact_top + 0.1)

    # tie each dummy gate to its outer column
    for net, left, right in gates:
        if net != dummy:
            continue
        for column_net, centre in columns:
            beside = abs(centre - (left - SD / 2)) < 1e-6 or abs(centre - (right + SD / 2)) < 1e-6
            shared = any(other != (net, left, right)
                         and (abs(other[2] - (centre - SD / 2)) < 1e-6
                              or abs(other[1] - (centre + SD / 2)) < 1e-6)
                         for other in gates)
            if column_net == dummy and beside and not shared:
                drawing.box("li", centre - 0.085, top, centre + 0.085, contact_top)
                drawing.box("li", min(centre - 0.085, left + 0.08), contact_bottom,
                            max(centre + 0.085, right - 0.08), contact_top)
                break
        else:
            sys.exit(f"error: a dummy gate has no free {dummy} column beside it")
    return columns, gates


def island_sizes(islands, width, length):
    # give every island its own width and length
    for island in islands:
        if len(island) == 4:
            yield island
        else:
            yield island[0], island[1], width, length


def row_length(islands, length, width=0):
    return sum(len(nets) * SD + len(gate_nets) * island_length
               for nets, gate_nets, _, island_length in island_sizes(islands, width, length)) \
        + (len(islands) - 1) * ISLAND_GAP


def bus(drawing, columns, net, y0, y1, x0=None, x1=None):
    # run a metal2 bus across the columns and drop vias onto the net's own
    centres = [centre for column_net, centre in columns if column_net == net]
    left = min(centres) - STRIP / 2 if x0 is None else x0
    right = max(centres) + STRIP / 2 if x1 is None else x1
    drawing.box("met2", left, y0, right, y1)
    for centre in centres:
        drawing.via1(centre - STRIP / 2, y0, centre + STRIP / 2, y1)


def draw_pnp_array(drawing, kit_cell, centre_net, ring_net):
    # place the nine units, the centre one alone
    print(f"placing 9 pnp units as a 3x3 common centroid, {centre_net} in the centre")
    emitters = {}
    for row in range(3):
        for column in range(3):
            x = column * PNP_PITCH
            y = row * PNP_PITCH
            drawing.place(kit_cell, x, y)
            net = centre_net if (row, column) == (1, 1) else ring_net
            emitters[(row, column)] = (net, x, y)

            # tie the base ring to the collector ring on all four sides
            for left, bottom in [(0.5, 3.1), (5.7, 3.1), (3.1, 0.5), (3.1, 5.7)]:
                drawing.box("li", x + left, y + bottom, x + left + 0.5, y + bottom + 0.5)

    # lift every emitter to metal2
    low, high = EMITTER
    for net, x, y in emitters.values():
        drawing.via1(x + low, y + low, x + high, y + high)
        drawing.box("met2", x + low, y + low, x + high, y + high)

    # join the eight ring emitters in a metal2 frame around the centre
    far = 2 * PNP_PITCH
    drawing.box("met2", low, low, far + high, high)
    drawing.box("met2", low, far + low, far + high, far + high)
    drawing.box("met2", low, low, high, far + high)
    drawing.box("met2", far + low, low, far + high, far + high)

    # take the centre emitter up to metal3
    centre = PNP_PITCH
    drawing.via2(centre + low, centre + low, centre + high, centre + high)
    drawing.box("met3", centre + low, centre + low, centre + high, centre + high)

    # strap the outer collector ring on metal1
    size = 2 * PNP_PITCH + 6.7
    for left, bottom, right, top in [(0.13, 0.13, size - 0.13, 0.625),
                                     (0.13, size - 0.625, size - 0.13, size - 0.13)]:
        drawing.box("met1", left, bottom, right, top)
        drawing.cuts("mcon", left + 0.08, bottom + 0.08, right - 0.08, top - 0.08, 0.17, 0.19)
    for left, right in [(0.13, 0.625), (size - 0.625, size - 0.13)]:
        drawing.box("met1", left, 0.13, right, size - 0.13)
        drawing.cuts("mcon", left + 0.08, 0.8, right - 0.08, size - 0.8, 0.17, 0.19)
    return size


