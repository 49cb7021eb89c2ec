# Folded-cascode OTA layout

import sys
from pathlib import Path

import gdstk

from parts import GATE_CONTACT, ISLAND_GAP, LAYERS, SD, STRIP, Drawing

LAYERS.update({"via3": (70, 44), "met4": (71, 20), "capm": (89, 44)})

ROW_X = 2.4
TRACK = 0.5
PITCH = 0.8
MIM = 13.2


def mos_row(drawing, x, y, width, length, islands, kind, dummy, below=(), lvt=False):
    """Draw a row of MOS islands and contact every gate above or below it.

    Each island is (diffusion nets, gate nets), left to right. Gates of the
    nets in below are contacted under the row, the rest above it, and gates on
    the dummy net are tied to their outer column. Returns the columns as
    (net, centre), the gates as (net, x0, x1, contact row) and the bottom of
    the contact rows above and below.
    """
    start = x
    columns = []
    gates = []
    top = y + width + GATE_CONTACT
    bottom = y - GATE_CONTACT - 0.17
    for nets, gate_nets in islands:
        island_x = x
        for position, net in enumerate(nets):
            left = x + position * (SD + length)
            columns.append((net, left + SD / 2))
            if position < len(gate_nets):
                gate_net = gate_nets[position]
                contact = bottom if gate_net in below else top
                gates.append((gate_net, left + SD, left + SD + length, contact))
        x = island_x + len(nets) * SD + len(gate_nets) * length
        drawing.box("diff", island_x, y, x, y + width)
        x += ISLAND_GAP
    right = x - ISLAND_GAP

    # implants
    implant = "psdm" if kind == "p" else "nsdm"
    drawing.box(implant, start - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    if lvt:
        drawing.box("lvtn", start - 0.4, y - 0.75, right + 0.4, y + width + 0.75)

    # contact the sources and drains
    for net, centre in columns:
        drawing.diff_column(centre - SD / 2, centre + SD / 2, y, y + width)

    # draw the gates with their contact rows
    for net, left, right_edge, contact in gates:
        if contact == bottom:
            drawing.box("poly", left, contact - 0.08, right_edge, y + width + 0.13)
        else:
            drawing.box("poly", left, y - 0.13, right_edge, contact + 0.25)
        drawing.cuts("licon", left + 0.18, contact, right_edge - 0.18, contact + 0.17, 0.17, 0.17)
        drawing.box("li", left + 0.08, contact, right_edge - 0.08, contact + 0.17)
        if net != dummy:
            drawing.cuts("mcon", left + 0.1, contact, right_edge - 0.1, contact + 0.17, 0.17, 0.19)
    for contact in {gate[3] for gate in gates}:
        drawing.box("npc", columns[0][1] - SD / 2, contact - 0.1, columns[-1][1] + SD / 2, contact + 0.27)

    # tie each dummy gate to the column on the row's outer side
    middle = (start + right) / 2
    for net, left, right_edge, contact in gates:
        if net != dummy:
            continue
        centre = left - SD / 2 if (left + right_edge) / 2 < middle else right_edge + SD / 2
        if not any(column_net == net and abs(c - centre) < 1e-6 for column_net, c in columns):
            sys.exit("error: a dummy gate has no column of its own net on its outer side")
        if contact == bottom:
            drawing.box("li", centre - 0.085, contact, centre + 0.085, y)
        else:
            drawing.box("li", centre - 0.085, y + width, centre + 0.085, contact + 0.17)
        drawing.box("li", min(centre - 0.085, left + 0.08), contact,
                    max(centre + 0.085, right_edge - 0.08), contact + 0.17)
    return columns, gates, right


def gate_bus(drawing, gates, net, label=True, x0=None, below=False):
    # join the gate contacts of one net on metal1, on the side away from the diffusion
    active = [gate for gate in gates if gate[0] == net]
    left = active[0][1] if x0 is None else x0
    right = active[-1][2]
    contact = active[0][3]
    low = contact + 0.2 - 0.4 if below else contact - 0.03
    drawing.box("met1", left, low, right, low + 0.4)
    if label:
        drawing.label("met1", net, (active[0][1] + right) / 2, low + 0.2)
    return low, low + 0.4


def bus(drawing, columns, net, y0, y1, x0=None, x1=None):
    # run a metal2 bus and drop vias onto the net's own columns
    centres = [centre for column_net, centre in columns if column_net == net]
    left = min([centre - STRIP / 2 for centre in centres] + ([x0] if x0 is not None else []))
    right = max([centre + STRIP / 2 for centre in centres] + ([x1] if x1 is not None else []))
    drawing.box("met2", left, y0, right, y1)
    for centre in centres:
        drawing.via1(centre - STRIP / 2, y0, centre + STRIP / 2, y1)


def track(drawing, y, drops, reach=()):
    """Run a metal2 track at y and bring metal1 strips down or up onto it.

    drops are (centre, row edge) of the columns on the track's net; reach
    lists further x that the track must cover.
    """
    for centre, edge in drops:
        drawing.box("met1", centre - STRIP / 2, min(edge, y), centre + STRIP / 2, max(edge, y + TRACK))
        drawing.via1(centre - STRIP / 2, y, centre + STRIP / 2, y + TRACK)
    xs = [centre - STRIP / 2 for centre, _ in drops] + [centre + STRIP / 2 for centre, _ in drops] + list(reach)
    drawing.box("met2", min(xs), y, max(xs), y + TRACK)


def vertical(drawing, x, y0, y1, width=0.5):
    # metal3 strip with via2 onto the metal2 at both ends
    drawing.box("met3", x, y0, x + width, y1)
    drawing.via2(x, y0, x + width, y0 + TRACK)
    drawing.via2(x, y1 - TRACK, x + width, y1)


def lift(drawing, x, y0, y1):
    # take a metal1 gate bus up to a metal3 strip at x + 0.5, via1 and via2 side by side
    drawing.via1(x, y0, x + 0.4, y1)
    drawing.box("met2", x, y0, x + 1.0, y1)
    drawing.via2(x + 0.6, y0, x + 1.0, y1)


def ring_vias(drawing, ring, y0, y1):
    # drop a metal2 bus onto both sides of a tap ring
    left, right = ring
    drawing.via1(left, y0, left + 0.5, y1)
    drawing.via1(right - 0.5, y0, right, y1)


def tap_bar(drawing, kind, x0, y0, x1, y1):
    # contacted tap strip on li and metal1, ends inside the ring it crosses
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.box("tap", x0, y0, x1, y1)
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    drawing.box("li", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    drawing.box("met1", x0, y0, x1, y1)
    drawing.cuts("licon", x0 + 0.6, y0 + 0.165, x1 - 0.6, y1 - 0.165, 0.17, 0.17)
    drawing.cuts("mcon", x0 + 0.6, y0 + 0.165, x1 - 0.6, y1 - 0.165, 0.17, 0.19)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/folded_cascode.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    drawing = Drawing(library.new_cell("folded_cascode"))

    # sinks: eight fingers of w=2.4 in two ABBA halves, gates contacted below
    print("drawing the NMOS mirror with dummies")
    sink_y = 2.0
    sink_islands = [
        (["vss", "vss"], ["vss"]),
        (["vss", "f1", "vss", "f2", "vss", "f2", "vss", "f1", "vss"], ["m"] * 8),
        (["vss", "vss"], ["vss"]),
    ]
    sink_columns, sink_gates, sink_right = mos_row(
        drawing, ROW_X, sink_y, 2.4, 6, sink_islands, "n", "vss", below=("m", "vss"))

    # NMOS cascodes: dummy | f1 c1 m | out c2 f2 | dummy
    print("drawing the NMOS cascodes")
    c2 = sink_y + 2.4 + 0.5
    c2_tracks = {net: c2 + PITCH * slot for slot, net in enumerate(["vss", "f1", "f2", "m", "out"])}
    ncasc_y = c2 + PITCH * 4 + TRACK + 0.5
    ncasc_islands = [
        (["vss", "vss"], ["vss"]),
        (["f1", "m"], ["ncasc"]),
        (["out", "f2"], ["ncasc"]),
        (["vss", "vss"], ["vss"]),
    ]
    ncasc_columns, ncasc_gates, _ = mos_row(drawing, 45.5, ncasc_y, 2, 2, ncasc_islands, "n", "vss")
    ncasc_bus = gate_bus(drawing, ncasc_gates, "ncasc")

    # tail well with the input pair: ABBA in pairs of w=20 fingers, inp above and inn below
    print("drawing the input pair as a common centroid")
    tail_well = (1.0, ncasc_bus[1] + 1.0)
    tail_ring = (tail_well[0] + 0.3, tail_well[1] + 0.3)
    pair_y = tail_ring[1] + 0.5 + 0.6 + 0.62
    pair_islands = [
        (["tail", "tail"], ["tail"]),
        (["tail", "f1", "tail", "f2", "tail", "f2", "tail", "f1", "tail"],
         ["inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp"]),
        (["tail", "tail"], ["tail"]),
    ]
    pair_columns, pair_gates, pair_right = mos_row(
        drawing, ROW_X, pair_y, 20, 4, pair_islands, "p", "tail", below=("inn",), lvt=True)
    inp_bus = gate_bus(drawing, pair_gates, "inp")
    inn_bus = gate_bus(drawing, pair_gates, "inn", below=True)
    ring_right = pair_right + 0.6 + 0.5
    ring_top = inp_bus[1] + 0.6 + 0.5
    drawing.tap_ring("n", tail_ring[0], tail_ring[1], ring_right, ring_top)
    drawing.box("nwell", tail_well[0], tail_well[1], ring_right + 0.3, ring_top + 0.3)
    pair_buses = {"f1": pair_y + 4.0, "tail": pair_y + 9.5, "f2": pair_y + 15.0}
    for net, low in pair_buses.items():
        if net == "tail":
            bus(drawing, pair_columns, net, low, low + 1.0, tail_ring[0], ring_right)
            ring_vias(drawing, (tail_ring[0], ring_right), low, low + 1.0)
        else:
            bus(drawing, pair_columns, net, low, low + 1.0, ROW_X, pair_right)

    # vdd well: tail, load sources and their LVT cascodes
    vdd_well = ring_top + 0.3 + 1.3
    vdd_ring = vdd_well + 0.3
    c1 = vdd_ring + 0.5 + 0.6
    c1_tracks = {net: c1 + PITCH * slot for slot, net in enumerate(["vdd", "s1", "s2", "m", "out"])}

    print("drawing the PMOS cascodes")
    pcasc_y = c1 + PITCH * 4 + TRACK + 0.5
    pcasc_islands = [
        (["vdd", "vdd"], ["vdd"]),
        (["s1", "m"], ["pcasc"]),
        (["out", "s2"], ["pcasc"]),
        (["vdd", "vdd"], ["vdd"]),
    ]
    pcasc_columns, pcasc_gates, _ = mos_row(
        drawing, 40.0, pcasc_y, 2, 1, pcasc_islands, "p", "vdd", lvt=True)
    gate_bus(drawing, pcasc_gates, "pcasc")

    # load sources share their vdd column, with dummies at both ends
    print("drawing the load sources and the tail")
    source_y = pcasc_y + 2 + 0.75 + 1.05
    source_islands = [
        (["vdd", "vdd"], ["vdd"]),
        (["s1", "vdd", "s2"], ["pbias", "pbias"]),
        (["vdd", "vdd"], ["vdd"]),
    ]
    source_columns, source_gates, row_right = mos_row(
        drawing, ROW_X, source_y, 8, 16, source_islands, "p", "vdd")
    source_bus = gate_bus(drawing, source_gates, "pbias", label=False)

    # a tap bar between the rows keeps the tail's diffusion within 15 um of an n-tap
    bar_y = source_bus[1] + 0.4
    tap_bar(drawing, "n", tail_ring[0], bar_y, row_right + 0.6 + 0.5, bar_y + 0.5)
    tail_y = bar_y + 0.5 + 0.6
    tail_islands = [
        (["vdd", "vdd"], ["vdd"]),
        (["tail", "vdd", "tail"], ["pbias", "pbias"]),
        (["vdd", "vdd"], ["vdd"]),
    ]
    tail_columns, tail_gates, _ = mos_row(drawing, ROW_X, tail_y, 20, 16, tail_islands, "p", "vdd")
    tail_bus = gate_bus(drawing, tail_gates, "pbias")

    # vdd well and its ring
    vdd_ring_right = row_right + 0.6 + 0.5
    vdd_ring_top = tail_bus[1] + 0.68 + 0.5
    drawing.tap_ring("n", tail_ring[0], vdd_ring, vdd_ring_right, vdd_ring_top)
    drawing.box("nwell", tail_well[0], vdd_well, vdd_ring_right + 0.3, vdd_ring_top + 0.3)
    vdd_sides = (tail_ring[0], vdd_ring_right)

    # buses over the source and tail rows
    bus(drawing, source_columns, "vdd", source_y + 3.0, source_y + 5.0, *vdd_sides)
    ring_vias(drawing, vdd_sides, source_y + 3.0, source_y + 5.0)
    bus(drawing, tail_columns, "vdd", tail_y + 13.0, tail_y + 15.0, *vdd_sides)
    ring_vias(drawing, vdd_sides, tail_y + 13.0, tail_y + 15.0)
    bus(drawing, tail_columns, "tail", tail_y + 3.0, tail_y + 4.0)

    # spine for m and out between the tail well and the capacitor
    spine = {"m": ring_right + 1.0, "out": ring_right + 2.1}

    def drops(columns, net, edge):
        return [(centre, edge) for column_net, centre in columns if column_net == net]

    # channel under the PMOS cascodes, with the source drains brought down to it
    print("routing the channels")
    track(drawing, c1_tracks["vdd"], drops(pcasc_columns, "vdd", pcasc_y), vdd_sides)
    ring_vias(drawing, vdd_sides, c1_tracks["vdd"], c1_tracks["vdd"] + TRACK)
    for net in ("s1", "s2"):
        track(drawing, c1_tracks[net], drops(pcasc_columns, net, pcasc_y) + drops(source_columns, net, source_y))
    for net in ("m", "out"):
        track(drawing, c1_tracks[net], drops(pcasc_columns, net, pcasc_y), (spine[net], spine[net] + 0.5))

    # channel between the sinks and the NMOS cascodes; the mirror gate rises at the left end
    mirror_x = 1.6
    sink_bus = gate_bus(drawing, sink_gates, "m", label=False, x0=mirror_x, below=True)
    sink_top = sink_y + 2.4
    verticals = {"f1": 22.0, "f2": 27.0}
    track(drawing, c2_tracks["f1"], drops(sink_columns, "f1", sink_top) + drops(ncasc_columns, "f1", ncasc_y),
          (verticals["f1"],))
    track(drawing, c2_tracks["f2"], drops(sink_columns, "f2", sink_top) + drops(ncasc_columns, "f2", ncasc_y),
          (verticals["f2"],))
    track(drawing, c2_tracks["m"], drops(ncasc_columns, "m", ncasc_y) + [(mirror_x + 0.15, sink_bus[0])],
          (spine["m"],))
    track(drawing, c2_tracks["out"], drops(ncasc_columns, "out", ncasc_y), (spine["out"],))

    # fold nodes down, tail up, m and out along the spine
    for net, x in verticals.items():
        vertical(drawing, x, c2_tracks[net], pair_buses[net] + 0.75)
    vertical(drawing, 24.535, pair_buses["tail"] + 0.25, tail_y + 3.75)
    for net, x in spine.items():
        vertical(drawing, x, c2_tracks[net], c1_tracks[net] + TRACK)

    # join the tail and source gates on metal3
    pbias_x = 27.0
    for low, high in (source_bus, tail_bus):
        lift(drawing, pbias_x, low, high)
    drawing.box("met3", pbias_x + 0.5, source_bus[0], pbias_x + 1.0, tail_bus[1])

    # output capacitor: bottom plate on vss, top plate on out through metal4
    print("drawing the output MIM capacitor")
    plate_x = spine["out"] + 0.5 + 2.0
    plate_y = pair_y + 3.0
    plate = MIM + 0.28
    drawing.box("met3", plate_x, plate_y, plate_x + plate, plate_y + plate)
    cap = (plate_x + 0.14, plate_y + 0.14, plate_x + 0.14 + MIM, plate_y + 0.14 + MIM)
    drawing.box("capm", *cap)
    drawing.cuts("via3", cap[0] + 0.2, cap[1] + 0.2, cap[2] - 0.2, cap[3] - 0.2, 0.2, 0.4)
    drawing.box("met4", *cap)
    drawing.box("met3", plate_x + 6.0, c2_tracks["vss"], plate_x + 7.0, plate_y)
    drawing.via2(plate_x + 6.0, c2_tracks["vss"], plate_x + 7.0, c2_tracks["vss"] + TRACK)
    tap_y = plate_y + 6.0
    drawing.cuts("via3", spine["out"] + 0.1, tap_y + 0.1, spine["out"] + 0.4, tap_y + 0.7, 0.2, 0.2)
    drawing.box("met4", spine["out"], tap_y, cap[0] + 1.0, tap_y + 0.8)

    # substrate ring around the block, joined to the vss track on both sides
    width = max(vdd_ring_right + 0.3, plate_x + plate + 0.5) + 1.0
    height = vdd_ring_top + 0.3 + 1.0
    drawing.tap_ring("p", 0.0, 0.0, width, height)
    track(drawing, c2_tracks["vss"], drops(sink_columns, "vss", sink_top) + drops(ncasc_columns, "vss", ncasc_y),
          (0.0, width))
    ring_vias(drawing, (0.0, width), c2_tracks["vss"], c2_tracks["vss"] + TRACK)

    # nbias is a port that the OTA does not use, so it is a labelled stub of metal1
    drawing.box("met1", 3.0, ncasc_y + 0.5, 6.0, ncasc_y + 0.9)

    # label the ports
    drawing.label("met1", "nbias", 4.5, ncasc_y + 0.7)
    drawing.label("met1", "vdd", (vdd_sides[0] + vdd_sides[1]) / 2, vdd_ring_top - 0.25)
    drawing.label("met1", "vss", width / 2, 0.25)
    drawing.label("met3", "out", spine["out"] + 0.25, tap_y - 2.0)
    print(f"block is {width:.2f} x {height:.2f} um")

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
