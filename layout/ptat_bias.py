# PTAT bias layout

import os
import sys
from pathlib import Path

import gdstk

from parts import EMITTER, HEAD, PNP_PITCH, STRIP, Drawing, draw_pnp_array, island_sizes, mos_row, \
    read_pnp, row_length, snap

PORTS = ["vdd", "vss", "pbias", "pcasc", "nbias", "ncasc", "vcm", "loop_o", "loop_i"]

# metal2 tracks and metal3 spines
TRACK = 0.5
TRACK_PITCH = 0.8
SPINE = 0.8
SPINE_PITCH = 1.6

# res_high_po segments, each as long as one sixth (R) or one tenth (Rz) of the schematic's
# resistance, because every segment brings its own head
R_WIDTH, R_LENGTH, R_SEGMENTS = 1.0, 10.025, 6
RZ_WIDTH, RZ_LENGTH, RZ_SEGMENTS = 0.5, 24.05, 10
RESISTOR_GAP = 1.0

# vcm capacitor
MIM_SIDE = 40.0

# MOS rows, bottom to top: (name, kind, width, length, islands)
ROWS = [
    ("nmos", "n", 8, 4, [
        (["vss", "vss"], ["vss"], 4, 8),
        (["am", "vss", "loop_o"], ["am", "am"], 4, 8),
        (["vss", "vss"], ["vss"], 4, 8),
        (["pbias", "vss"], ["loop_i"], 8, 4),
        (["pcasc", "vss", "nbias"], ["nbias", "nbias"], 1, 4),
        (["sg", "vss"], ["nbias"], 1, 4),
        (["ncasc", "vss"], ["ncasc"], 0.42, 8),
        (["vdd", "loop_o"], ["sg"], 0.42, 1),
    ]),
    ("pmos_lvt", "p", 20, 4, [
        (["vdd", "vdd"], ["vdd"], 2, 1),
        (["sa", "ea"], ["pcasc"], 2, 1),
        (["sb", "eb"], ["pcasc"], 2, 1),
        (["eb", "sb"], ["pcasc"], 2, 1),
        (["ea", "sa"], ["pcasc"], 2, 1),
        (["vdd", "vdd"], ["vdd"], 2, 1),
        (["pcasc", "vdd"], ["pcasc"], 0.6, 16),
        (["vdd", "vdd"], ["vdd"], 20, 4),
        (["tail", "loop_o", "tail", "am", "tail", "am", "tail", "loop_o", "tail"],
         ["eb", "eb", "ea", "ea", "ea", "ea", "eb", "eb"], 20, 4),
        (["vdd", "vdd"], ["vdd"], 20, 4),
    ]),
    ("pmos_pbias", "p", 8, 16, [
        (["vdd", "vdd", "sa"], ["vdd", "pbias"]),
        (["sb", "vdd", "sb"], ["pbias", "pbias"]),
        (["sa", "vdd", "tail"], ["pbias", "pbias"]),
        (["pbias", "vdd", "pbias"], ["pbias", "pbias"]),
        (["vcm", "vdd", "vcm"], ["pbias", "pbias"]),
        (["nbias", "vdd", "ncasc"], ["pbias", "pbias"], 4, 16),
        (["vdd", "vdd"], ["vdd"], 4, 16),
    ]),
    ("pmos_cap", "p", 20, 20, [
        (["vdd", "vdd", "vdd", "vdd"], ["lz", "lz", "lz"]),
        (["vdd", "sm", "sg"], ["vss", "vss"], 0.42, 20),
    ]),
]

# The mirror node am is kept first and the loop's own nets last in every channel, because
# a track of am beside loop_o or loop_i couples the two ends of the amplifier and costs
# phase margin.
TRACK_ORDER = {"am": 0, "vss": 1, "vdd": 1, "loop_o": 3, "loop_i": 3, "lz": 3}

# the vcm diode is LVT and sits apart at the end of the NMOS row
VCM_DIODE = [(["vcm", "vss"], ["vcm"], 4, 4)]
LVT_GAP = 2.0


def row_nets(islands, width, length, dummy):
    # source and drain nets, and gate nets without the dummies
    diffusion, gate = [], []
    for nets, gate_nets, _, _ in island_sizes(islands, width, length):
        diffusion += nets
        gate += [net for net in gate_nets if net != dummy]
    return diffusion, gate


def column_bottoms(islands, width, length, top):
    # the bottom edge of the island under each column, in column order
    bottoms = []
    for nets, _, island_width, _ in island_sizes(islands, width, length):
        bottoms += [top - island_width] * len(nets)
    return bottoms


class Layout:
    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = []      # (net, y, x0, x1) on metal2
        self.stubs = []       # (net, y, x1) from a spine to the right
        self.spine_x = {}

    def track(self, net, y, points):
        self.tracks.append((net, y, min(points) - STRIP / 2, max(points) + STRIP / 2))

    def busy(self, y):
        # a metal2 stub at y would touch a track
        return any(y < track_y + TRACK + 0.3 and track_y < y + TRACK + 0.3
                   for _, track_y, _, _ in self.tracks)


def draw_rows(layout, x):
    drawing = layout.drawing
    print("drawing the MOS rows")
    nets_at = {}
    for name, kind, width, length, islands in ROWS:
        dummy = "vss" if kind == "n" else "vdd"
        diffusion, gate = row_nets(islands + (VCM_DIODE if kind == "n" else []), width, length, dummy)
        nets_at[name] = (diffusion, gate)

    # nets that leave a row go to a spine
    places = {}
    for name, (diffusion, gate) in nets_at.items():
        for net in diffusion:
            places.setdefault(net, set()).add((name, "diffusion"))
        for net in gate:
            places.setdefault(net, set()).add((name, "gate"))
    outside = {"ea", "eb", "e8", "loop_o", "lz", "vcm", "vss"}
    spined = {net for net, where in places.items() if len(where) > 1} | set(PORTS) | outside

    def tracked(nets):
        chosen = [net for net in dict.fromkeys(nets) if net in spined or nets.count(net) > 1]
        return sorted(chosen, key=lambda net: TRACK_ORDER.get(net, 2))

    y = 1.3
    rows = {}
    ring = {}
    stripes = []
    for name, kind, width, length, islands in ROWS:
        dummy = "vss" if kind == "n" else "vdd"
        diffusion, gate = nets_at[name]

        # n-well and its tap ring start below the first PMOS row
        if kind == "p" and "bottom" not in ring:
            ring["bottom"] = y + 0.5
            y += 1.6

        # source and drain tracks below the row
        below = tracked(diffusion)
        track_y = {net: y + TRACK_PITCH * index for index, net in enumerate(below)}
        bottom = y + TRACK_PITCH * len(below) + 1.6
        top = bottom + width
        stripes.append(("p" if kind == "n" else "n", bottom - 1.1))
        stripes.append(("p" if kind == "n" else "n", top + 0.9))
        columns, gates = mos_row(drawing, x, bottom, width, length, islands, dummy)
        bottoms = column_bottoms(islands, width, length, top)
        right = x + row_length(islands, length, width)
        implant = "nsdm" if kind == "n" else "psdm"
        drawing.box(implant, x - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        if name == "pmos_lvt":
            drawing.box("lvtn", x - 0.4, bottom - 0.4, right + 0.4, top + 0.75)
        if kind == "n":
            diode_x = right + LVT_GAP
            diode_columns, diode_gates = mos_row(drawing, diode_x, bottom, width, length, VCM_DIODE, dummy)
            diode_right = diode_x + row_length(VCM_DIODE, length, width)
            diode_bottom = top - VCM_DIODE[0][2]
            drawing.box("nsdm", diode_x - 0.125, diode_bottom - 0.125, diode_right + 0.125, top + 0.125)
            drawing.box("lvtn", diode_x - 0.4, diode_bottom - 0.4, diode_right + 0.4, top + 0.75)
            columns += diode_columns
            gates += diode_gates
            bottoms += column_bottoms(VCM_DIODE, width, length, top)
            right = diode_right

        # drop the source and drain columns to their tracks
        for (net, centre), column_bottom in zip(columns, bottoms):
            if net not in track_y:
                continue
            drawing.box("met1", centre - STRIP / 2, track_y[net], centre + STRIP / 2, column_bottom)
            drawing.via1(centre - STRIP / 2, track_y[net], centre + STRIP / 2, track_y[net] + TRACK)
        for net in below:
            layout.track(net, track_y[net], [centre for column_net, centre in columns if column_net == net])

        # lift the gates to their tracks above the row
        above = tracked(gate)
        gate_track_y = {net: top + 1.9 + TRACK_PITCH * index for index, net in enumerate(above)}
        for net, left, right_edge in gates:
            if net == dummy:
                continue
            centre = (left + right_edge) / 2
            drawing.box("met1", left + 0.04, top + 0.22, right_edge - 0.04, top + 0.62)
            if net in gate_track_y:
                drawing.box("met1", centre - STRIP / 2, top + 0.22, centre + STRIP / 2,
                            gate_track_y[net] + TRACK)
                drawing.via1(centre - STRIP / 2, gate_track_y[net], centre + STRIP / 2,
                             gate_track_y[net] + TRACK)
        for net in above:
            layout.track(net, gate_track_y[net],
                         [(left + right_edge) / 2 for gate_net, left, right_edge in gates if gate_net == net])
        rows[name] = (bottom, top, right)
        y = top + 1.9 + TRACK_PITCH * len(above) + 0.4
    ring["top"] = y
    ring["stripes"] = stripes
    return rows, ring, spined


def draw_rings(layout, x, rows, ring):
    drawing = layout.drawing
    right = max(row_right for _, _, row_right in rows.values()) + 0.6

    # n-well with its tap ring around the PMOS rows
    ntap = (x - 1.1, ring["bottom"], right + 0.5, ring["top"] + 0.5)
    drawing.tap_ring("n", *ntap)
    drawing.box("nwell", ntap[0] - 0.3, ntap[1] - 0.3, ntap[2] + 0.3, ntap[3] + 0.3)

    # substrate tap ring around everything
    ptap = (x - 2.4, 0.13, ntap[2] + 1.3, ntap[3] + 1.3)
    drawing.tap_ring("p", *ptap)

    # tap stripes above and below every row, joined to the rings on local interconnect
    for kind, y in ring["stripes"]:
        outer = ntap if kind == "n" else ptap
        stripe(drawing, kind, outer[0], y, outer[2], y + 0.5)
    return ntap, ptap


def stripe(drawing, kind, x0, y0, x1, y1):
    # keep every diffusion within 15 um of a tap
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.box("tap", x0, y0, x1, y1)
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    drawing.box("li", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    drawing.cuts("licon", x0 + 0.6, y0 + 0.165, x1 - 0.6, y1 - 0.165, 0.17, 0.17)


def draw_resistor(drawing, width, length, segments, first, last):
    """Draw res_high_po segments in series with a dummy at each end.

    Returns the bottom head centres of the first and last segments, and the
    dummies' centres.
    """
    pitch = width + RESISTOR_GAP
    height = length + 2 * HEAD
    count = segments + 2
    print(f"drawing {segments} res_high_po segments of w={width} l={length} between {first} and {last}")
    for index in range(count):
        x = index * pitch
        drawing.res_high_po(x, 0, width, length)

    # implants over the whole array
    right = (count - 1) * pitch + width
    drawing.box("rpm", -0.29, -0.2, right + 0.29, height + 0.2)
    drawing.box("psdm", -0.11, -0.11, right + 0.11, height + 0.11)
    drawing.box("npc", -0.095, -0.095, right + 0.095, height + 0.095)

    # join the segments head to head, top and bottom in turn
    for index in range(1, segments):
        x = index * pitch
        if index % 2:
            drawing.box("li", x, HEAD + length - 0.08, x + pitch + width, height)
        else:
            drawing.box("li", x, 0, x + pitch + width, HEAD + 0.08)

    # short each dummy along its length
    dummies = [0, count - 1]
    for index in dummies:
        x = index * pitch
        drawing.box("met1", x + 0.05, 0.03, x + width - 0.05, height - 0.03)
    last_index = segments
    if segments % 2 == 0:
        ends = (pitch + width / 2, last_index * pitch + width / 2)
    else:
        sys.exit("error: an odd count of segments ends at the top")
    return ends, [index * pitch + width / 2 for index in dummies], right, height


def draw_mim(drawing):
    # cap_mim_m3_1 with its top plate on metal4
    side = MIM_SIDE
    drawing.box("met3", -0.2, -0.2, side + 0.2, side + 0.2)
    drawing.box("capm", 0, 0, side, side)
    drawing.cuts("via3", 0.3, 0.3, side - 0.3, side - 0.3, 0.2, 0.8)
    drawing.box("met4", 0.2, 0.2, side - 0.2, side - 0.2)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ptat_bias.gds")
    unit = read_pnp(os.environ.get("PDK_ROOT"))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(unit)
    top = library.new_cell("ptat_bias")
    drawing = Drawing(top)
    layout = Layout(drawing)

    # MOS rows inside the tap rings
    rows_x = 2.4
    rows, ring, spined = draw_rows(layout, rows_x)
    ntap, ptap = draw_rings(layout, rows_x, rows, ring)

    # spines: the nets of the pnp array, resistors and capacitor go rightmost
    outside = ["vss", "vcm", "loop_o", "lz", "eb", "e8", "ea"]
    inside = sorted(net for net in spined if net not in outside and net not in ("am", "vdd", "loop_i"))
    order = ["vdd"] + inside + ["loop_i"] + outside
    spine_left = ptap[2] + 1.5
    for index, net in enumerate(order):
        layout.spine_x[net] = spine_left + index * SPINE_PITCH

    # the mirror node rises between its devices, to keep its pole high
    centres = [(x0 + x1) / 2 for net, _, x0, x1 in layout.tracks if net == "am"]
    layout.spine_x["am"] = snap(sum(centres) / len(centres))
    objects_x = spine_left + len(order) * SPINE_PITCH + 2.0

    # pnp array, resistors and capacitor stacked right of the spines
    def place(stub_offsets, start):
        for step in range(2000):
            base = start + 0.1 * step
            if not any(layout.busy(base + offset) for offset in stub_offsets):
                return base
        sys.exit("error: no free place for the stubs of an object")

    print("placing the pnp array, the resistors and the capacitor")
    low, high = EMITTER
    array = 2 * PNP_PITCH + 6.7
    pnp_stubs = {"e8": 4.0, "ea": PNP_PITCH + 2.6, "vss": 14.0}
    pnp_y = place(list(pnp_stubs.values()), 0.13)
    pnp = drawing.moved(objects_x, pnp_y)
    draw_pnp_array(pnp, unit, "ea", "e8")
    stub(layout, "e8", pnp_y + pnp_stubs["e8"], objects_x + high)
    drawing.via1(objects_x + 0.13, pnp_y + pnp_stubs["vss"], objects_x + 0.625, pnp_y + pnp_stubs["vss"] + TRACK)
    stub(layout, "vss", pnp_y + pnp_stubs["vss"], objects_x + 0.625)

    # centre emitter out over the frame on metal3
    ea_y = pnp_y + pnp_stubs["ea"]
    ea_x = objects_x - 1.6
    drawing.box("met3", ea_x, ea_y - 0.25, objects_x + PNP_PITCH + high, ea_y + 1.25)
    drawing.via2(ea_x, ea_y, ea_x + SPINE, ea_y + TRACK)
    stub(layout, "ea", ea_y, ea_x + SPINE)

    # resistors, terminals dropped below them
    y = pnp_y + array + 4.0
    for width, length, segments, first, last in ((R_WIDTH, R_LENGTH, R_SEGMENTS, "eb", "e8"),
                                                (RZ_WIDTH, RZ_LENGTH, RZ_SEGMENTS, "loop_o", "lz")):
        base = place([-1.6, -2.6, 0.8], y)
        resistor = drawing.moved(objects_x, base)
        ends, dummies, right, height = draw_resistor(resistor, width, length, segments, first, last)
        for (net, end), drop in zip(((first, ends[0]), (last, ends[1])), (1.6, 2.6)):
            half = width / 2 - 0.05
            resistor.box("met1", end - half, -drop, end + half, 0.1)
            resistor.via1(end - STRIP / 2, -drop, end + STRIP / 2, -drop + TRACK)
            stub(layout, net, base - drop, objects_x + end + STRIP / 2)
        for centre in dummies:
            resistor.via1(centre - STRIP / 2, 0.8, centre + STRIP / 2, 0.8 + TRACK)
        stub(layout, "vss", base + 0.8, objects_x + dummies[-1] + STRIP / 2)
        y = base + height + 4.0

    # vcm capacitor, top plate out on metal4 to a metal3 pad
    mim_y = place([4.0, MIM_SIDE - 6.0], y)
    mim = drawing.moved(objects_x + 4.0, mim_y)
    print("drawing the 40 x 40 um vcm capacitor")
    draw_mim(mim)
    mim.box("met3", -1.2, 3.7, 0, 5.1)
    mim.via2(-1.2, 4.0, -0.2, 4.0 + TRACK)
    stub(layout, "vss", mim_y + 4.0, objects_x + 4.0 - 0.2)
    pad = MIM_SIDE - 6.0
    mim.box("met4", -3.6, pad - 0.3, 1.0, pad + 1.5)
    mim.box("met3", -3.6, pad - 0.3, -2.3, pad + 1.5)
    mim.cuts("via3", -3.5, pad - 0.2, -2.4, pad + 1.4, 0.2, 0.2)
    mim.via2(-3.6, pad, -2.8, pad + TRACK)
    stub(layout, "vcm", mim_y + pad, objects_x + 4.0 - 2.8)

    # tracks out to their spines
    print("running tracks to the spines")
    ranges = {}
    for net, y, x0, x1 in layout.tracks:
        if net not in layout.spine_x:
            drawing.box("met2", x0, y, x1, y + TRACK)
            continue
        spine = layout.spine_x[net]
        drawing.box("met2", min(x0, spine), y, max(x1, spine + SPINE), y + TRACK)
        drawing.via2(spine, y, spine + SPINE, y + TRACK)
        ranges.setdefault(net, []).append(y)

        # tie the tap rings where their own nets cross
        for ring_net, ring_x in (("vdd", ntap[2] - 0.5), ("vss", ptap[2] - 0.5)):
            in_ring = ntap[1] < y < ntap[3] if ring_net == "vdd" else True
            if net == ring_net and in_ring:
                drawing.via1(ring_x, y, ring_x + 0.5, y + TRACK)
    for net, y, x1 in layout.stubs:
        spine = layout.spine_x[net]
        drawing.box("met2", spine, y, x1, y + TRACK)
        drawing.via2(spine, y, spine + SPINE, y + TRACK)
        ranges.setdefault(net, []).append(y)

    # spines with the port labels
    for net, spine in layout.spine_x.items():
        if net not in ranges:
            sys.exit(f"error: the spine of {net} joins nothing")
        bottom, top_y = min(ranges[net]), max(ranges[net]) + TRACK
        drawing.box("met3", spine, bottom, spine + SPINE, top_y)
        if net in PORTS:
            drawing.label("met3", net, spine + SPINE / 2, (bottom + top_y) / 2)

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"wrote {output}")


def stub(layout, net, y, x1):
    if layout.busy(y):
        sys.exit(f"error: the {net} stub at y={y:.2f} crosses a track")
    layout.stubs.append((net, snap(y), x1))


if __name__ == "__main__":
    main()
