# Bipolar core layout

import math
import os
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
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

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


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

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


def mos_row(drawing, x, y, width, length, islands):
    """Draw a row of PMOS islands with gate contacts above it.

    Each island is (diffusion nets, gate nets), left to right. Returns the
    source and drain columns as (net, centre) and the gates as (net, x0, x1).
    """
    columns = []
    gates = []
    for index, (nets, gate_nets) in enumerate(islands):
        island_x = x
        for position, net in enumerate(nets):
            left = x + position * (SD + length)
            columns.append((net, left + SD / 2))
            if position < len(gate_nets):
                gates.append((gate_nets[position], left + SD, left + SD + length))
        x = island_x + len(nets) * SD + len(gate_nets) * length
        drawing.box("diff", island_x, y, x, y + width)
        x += ISLAND_GAP

    # contact the sources and drains
    for net, centre in columns:
        drawing.diff_column(centre - SD / 2, centre + SD / 2, y, y + width)

    # draw the gates with a contact row above the diffusion
    contact_bottom = y + width + GATE_CONTACT
    contact_top = contact_bottom + 0.17
    for net, left, right in gates:
        drawing.box("poly", left, y - 0.13, right, contact_top + 0.08)
        drawing.cuts("licon", left + 0.18, contact_bottom, right - 0.18, contact_top, 0.17, 0.17)
        drawing.box("li", left + 0.08, contact_bottom, right - 0.08, contact_top)
        if net != "vdd":
            drawing.cuts("mcon", left + 0.1, contact_bottom, right - 0.1, contact_top, 0.17, 0.19)
    drawing.box("npc", columns[0][1] - SD / 2, contact_bottom - 0.1,
                columns[-1][1] + SD / 2, contact_top + 0.1)

    # tie each dummy gate to its outer source column
    for net, left, right in gates:
        if net != "vdd":
            continue
        for column_net, centre in columns:
            beside = abs(centre - (left - SD / 2)) < 1e-6 or abs(centre - (right + SD / 2)) < 1e-6
            shared = any(other != (net, left, right)
                         and (abs(other[2] - (centre - SD / 2)) < 1e-6
                              or abs(other[1] - (centre + SD / 2)) < 1e-6)
                         for other in gates)
            if column_net == "vdd" and beside and not shared:
                drawing.box("li", centre - 0.085, y + width, centre + 0.085, contact_top)
                drawing.box("li", min(centre - 0.085, left + 0.08), contact_bottom,
                            max(centre + 0.085, right - 0.08), contact_top)
                break
        else:
            sys.exit("error: a dummy gate has no free vdd column beside it")
    return columns, gates


def row_length(islands, length):
    return sum(len(nets) * SD + len(gate_nets) * length for nets, gate_nets in islands) \
        + (len(islands) - 1) * ISLAND_GAP


def bus(drawing, columns, net, y0, y1, x0=None, x1=None):
    # run a metal2 bus across the columns and drop vias onto the net's own
    centres = [centre for column_net, centre in columns if column_net == net]
    left = min(centres) - STRIP / 2 if x0 is None else x0
    right = max(centres) + STRIP / 2 if x1 is None else x1
    drawing.box("met2", left, y0, right, y1)
    for centre in centres:
        drawing.via1(centre - STRIP / 2, y0, centre + STRIP / 2, y1)


def draw_pnp_array(drawing, kit_cell):
    # place the nine units, ve1 in the centre
    print("placing 9 pnp units as a 3x3 common centroid")
    emitters = {}
    for row in range(3):
        for column in range(3):
            x = column * PNP_PITCH
            y = row * PNP_PITCH
            drawing.cell.add(gdstk.Reference(kit_cell, (x, y)))
            net = "ve1" if (row, column) == (1, 1) else "ve8"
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


def draw_mos(drawing, x, array_size):
    # place the rows inside one n-well with its tap ring
    print("drawing the source pair and cascodes with dummies")
    nwell_left = x + 1.0
    ntap_left = nwell_left + 0.3
    row_x = ntap_left + 0.5 + 0.6

    # metal2 channel under the cascodes, then the cascode and source rows
    channel = 2.5
    buses = ["ve1", "ve8", "vdd", "s8", "s1"]
    bus_y = {net: channel + 0.8 * slot for slot, net in enumerate(buses)}
    cascode_y = channel + 0.8 * len(buses) + 0.4
    source_y = cascode_y + 3.5   # keeps the source gates 0.75 um clear of lvtn

    # source pair: dummy, A | B, B | A, dummy, with l=16 gates of w=8
    source_islands = [
        (["vdd", "vdd", "s1"], ["vdd", "pbias"]),
        (["s8", "vdd", "s8"], ["pbias", "pbias"]),
        (["s1", "vdd", "vdd"], ["pbias", "vdd"]),
    ]
    source_columns, source_gates = mos_row(drawing, row_x, source_y, 8, 16, source_islands)
    source_width = row_length(source_islands, 16)
    source_right = row_x + source_width

    # cascodes: dummy | c1 | c8 | c8 | c1 | dummy, one l=1 gate of w=2 an island
    cascode_islands = [
        (["vdd", "vdd"], ["vdd"]),
        (["s1", "ve1"], ["pcasc"]),
        (["s8", "ve8"], ["pcasc"]),
        (["ve8", "s8"], ["pcasc"]),
        (["ve1", "s1"], ["pcasc"]),
        (["vdd", "vdd"], ["vdd"]),
    ]
    cascode_width = row_length(cascode_islands, 1)
    cascode_x = snap(row_x + (source_width - cascode_width) / 2)
    cascode_right = cascode_x + cascode_width
    cascode_columns, cascode_gates = mos_row(drawing, cascode_x, cascode_y, 2, 1, cascode_islands)

    # implants and well
    top = source_y + 8 + GATE_CONTACT + 0.17 + 0.08
    drawing.box("psdm", row_x - 0.125, source_y - 0.125, source_right + 0.125, source_y + 8.125)
    drawing.box("psdm", cascode_x - 0.125, cascode_y - 0.125, cascode_right + 0.125, cascode_y + 2.125)
    drawing.box("lvtn", cascode_x - 0.4, cascode_y - 0.4, cascode_right + 0.4, cascode_y + 2.75)
    ntap_right = source_right + 0.6 + 0.5
    ntap_top = top + 1.0
    drawing.tap_ring("n", ntap_left, 1.43, ntap_right, ntap_top)
    drawing.box("nwell", nwell_left, 1.13, ntap_right + 0.3, ntap_top + 0.3)
    drawing.tap_ring("p", x, 0.13, ntap_right + 0.8 + 0.5, ntap_top + 0.8 + 0.5)

    # join the substrate ring to the array's collector strap
    drawing.box("met1", array_size - 0.3, 0.13, x + 0.3, 0.625)

    # gate buses on metal1
    gate_bottom = source_y + 8 + GATE_CONTACT - 0.03
    active = [gate for gate in source_gates if gate[0] == "pbias"]
    drawing.box("met1", active[0][1], gate_bottom, active[-1][2], gate_bottom + 0.4)
    drawing.label("met1", "pbias", (active[0][1] + active[-1][2]) / 2, gate_bottom + 0.2)
    cascode_gate_bottom = cascode_y + 2 + GATE_CONTACT - 0.03
    active = [gate for gate in cascode_gates if gate[0] == "pcasc"]
    drawing.box("met1", active[0][1], cascode_gate_bottom, active[-1][2], cascode_gate_bottom + 0.4)
    drawing.label("met1", "pcasc", (active[0][1] + active[-1][2]) / 2, cascode_gate_bottom + 0.2)

    # run the source row buses the whole length to give every gate the same metal above it
    bus(drawing, source_columns, "s1", source_y + 0.5, source_y + 1.5, row_x, source_right)
    bus(drawing, source_columns, "s8", source_y + 2.0, source_y + 3.0, row_x, source_right)
    bus(drawing, source_columns, "vdd", source_y + 5.0, source_y + 7.0, ntap_left, ntap_right)
    for ring_x in (ntap_left, ntap_right - 0.5):
        drawing.via1(ring_x, source_y + 5.0, ring_x + 0.5, source_y + 7.0)

    # cascode columns run down into the channel to their buses
    for net, centre in cascode_columns:
        drawing.box("met1", centre - STRIP / 2, bus_y[net], centre + STRIP / 2, cascode_y)

    # drop s1 and s8 from the source row, mirrored about its centre
    drops = {"s1": row_x + 0.4 * source_width, "s8": row_x + 0.6 * source_width}
    for net, centre in drops.items():
        row_bus = source_y + (0.5 if net == "s1" else 2.0)
        drawing.box("met1", centre - STRIP / 2, bus_y[net], centre + STRIP / 2, row_bus + 1.0)
        drawing.via1(centre - STRIP / 2, row_bus, centre + STRIP / 2, row_bus + 1.0)
        cascode_columns.append((net, centre))

    # channel buses, ve1 and ve8 out to the array
    bus(drawing, cascode_columns, "s1", bus_y["s1"], bus_y["s1"] + 0.5)
    bus(drawing, cascode_columns, "s8", bus_y["s8"], bus_y["s8"] + 0.5)
    bus(drawing, cascode_columns, "vdd", bus_y["vdd"], bus_y["vdd"] + 0.5, ntap_left, ntap_right)
    for ring_x in (ntap_left, ntap_right - 0.5):
        drawing.via1(ring_x, bus_y["vdd"], ring_x + 0.5, bus_y["vdd"] + 0.5)
    bus(drawing, cascode_columns, "ve8", bus_y["ve8"], bus_y["ve8"] + 0.5, x0=array_size - 2.0)
    ve1_via = x - 1.2
    bus(drawing, cascode_columns, "ve1", bus_y["ve1"], bus_y["ve1"] + 0.5, x0=ve1_via)
    drawing.label("met1", "vdd", (ntap_left + ntap_right) / 2, ntap_top - 0.25)
    return ve1_via, bus_y["ve1"]


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bipolar_core.gds")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("error: PDK_ROOT is not set")
    kit_path = Path(pdk_root) / "sky130A" / PNP_GDS
    if not kit_path.is_file():
        sys.exit(f"error: no kit pnp cell at {kit_path}")

    # read the kit's pnp unit
    print(f"reading {kit_path}")
    kit = gdstk.read_gds(str(kit_path))
    units = [cell for cell in kit.cells if cell.name == PNP]
    if not units:
        sys.exit(f"error: {kit_path} has no cell {PNP}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(units[0])
    top = library.new_cell("bipolar_core")
    drawing = Drawing(top)

    size = draw_pnp_array(drawing, units[0])
    ve1_x, ve1_y = draw_mos(drawing, size + 1.0, size)

    # route ve1 from the centre emitter over the frame on metal3
    print("routing ve1 and ve8")
    low, high = EMITTER
    centre = PNP_PITCH
    strip_bottom = centre + 2.6
    drawing.box("met3", centre + low, strip_bottom, ve1_x + 1.0, strip_bottom + 1.5)
    drawing.box("met3", ve1_x, ve1_y, ve1_x + 1.0, strip_bottom + 1.5)
    drawing.via2(ve1_x, ve1_y, ve1_x + 1.0, ve1_y + 0.5)

    # label the ports
    drawing.label("met3", "ve1", centre + 3.35, centre + 3.35)
    drawing.label("met2", "ve8", 3.35, 3.35)
    drawing.label("met1", "vss", size / 2, 0.38)

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
