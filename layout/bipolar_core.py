# Bipolar core layout

import os
import sys
from pathlib import Path

import gdstk

from parts import EMITTER, GATE_CONTACT, PNP_PITCH, STRIP, Drawing, bus, draw_pnp_array, mos_row, \
    read_pnp, row_length, snap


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
    unit = read_pnp(os.environ.get("PDK_ROOT"))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(unit)
    top = library.new_cell("bipolar_core")
    drawing = Drawing(top)

    size = draw_pnp_array(drawing, unit, "ve1", "ve8")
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
