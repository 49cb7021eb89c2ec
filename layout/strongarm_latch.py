# StrongARM latch layout

import sys
from pathlib import Path

import gdstk

from parts import STRIP, Drawing, save

# contacted source or drain beside a gate
SD_LONG = 0.29
SD_SHORT = 0.39    # beside a 0.15 um gate, so that neighbouring poly pads keep 0.21 apart
GAP = 0.5
PAD = 0.33         # poly pad around a gate contact

# metal2 tracks and metal3 verticals
TRACK = 0.5
ROW_TRACK = 0.4
VERTICAL = 0.4

# Every row is centred on x = 0, and its right half mirrors its left half with x1, outn and inp
# exchanged for x2, outp and inn. Each island is (nets, gate nets, length).
NMOS = [
    (["vss", "vss"], ["vss"], 0.3),
    (["x1", "vss", "outn"], ["clk", "clk"], 0.3),
    (["vss", "outn", "vss", "outp", "vss"], ["outp", "outp", "outn", "outn"], 0.5),
    (["outp", "vss", "x2"], ["clk", "clk"], 0.3),
    (["vss", "vss"], ["vss"], 0.3),
]
# Each cross-coupled PMOS is two fingers on one drain, with its source outside, because the
# outputs' own capacitance raises the share of xm3 and xm4 in the offset.
PMOS = [
    (["vdd", "vdd"], ["vdd"], 0.7),
    (["x1", "outn", "x1"], ["outp", "outp"], 0.7),
    (["vdd", "tail", "vdd"], ["clk", "clk"], 0.15),
    (["x2", "outp", "x2"], ["outn", "outn"], 0.7),
    (["vdd", "vdd"], ["vdd"], 0.7),
]
# input pair: eight fingers of w=4 as A A B B B B A A, each pair of fingers on one drain
PAIR = [
    (["vdd", "vdd"], ["vdd"], 0.7),
    (["tail", "x1", "tail", "x2", "tail", "x2", "tail", "x1", "tail"],
     ["inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp"], 0.7),
    (["vdd", "vdd"], ["vdd"], 0.7),
]

# rows and metal2 tracks, bottom to top
NMOS_Y, NMOS_W = 4.0, 1.0
PMOS_Y, PMOS_W = 13.9, 2.0
PAIR_Y, PAIR_W = 19.25, 4.0
NMOS_GATE_TRACKS = {"clk": 1.1, "outp": 1.9, "outn": 1.9}   # outp left of the axis, outn right
# drain tracks under the PMOS row, with x1 and x2 at one height (x1 left of the axis, x2 right)
LOW_TRACKS = {"vss": 5.6, "outn": 6.4, "x1": 7.2, "x2": 7.2, "outp": 8.0, "shield": 8.8}
HIGH_TRACKS = {"outn": 9.6, "x1": 10.4, "x2": 10.4, "outp": 11.2, "shield": 12.0}
PMOS_TRACKS = {"tail": PMOS_Y + 0.25, "vdd": PMOS_Y + 1.25}
PMOS_GATE_TRACKS = {"clk": 16.7, "gate": 17.5}
# Put x2's track at the bottom of the pair, next to the tail track, and x1's near the top, as far
# from the inp bus as x2's is from the inn bus. The outer x1 drains couple more to the dummies, and
# these heights bring the extracted latch's systematic offset within 0.2 mV of zero at slow_cold.
PAIR_TRACKS = {"x2": PAIR_Y + 0.1, "tail": PAIR_Y + 0.64, "x1": PAIR_Y + 3.45}

# metal3 verticals left of the axis, mirrored on the right
VERTICALS = {"outp": -4.4, "clk": -3.6, "x1": -5.2}

# wells and rings
NTAP = (6.5, 12.8, 24.2)      # inner half width, bottom bar, top side
PTAP = (7.7, 0.0, 25.4)       # inner half width, bottom, top side
RING = 0.5


def sd_for(length):
    return SD_SHORT if length < 0.25 else SD_LONG


def row_width(islands):
    return sum(len(nets) * sd_for(length) + len(gate_nets) * length
               for nets, gate_nets, length in islands) + (len(islands) - 1) * GAP


def draw_row(drawing, y, width, islands, kind, below=(), lvt=(), flipped=()):
    """Draw a row of MOS islands centred on x = 0.

    Gates whose net is in below are contacted under the row, the rest above
    it, and every gate of an island whose index is in flipped goes to the other
    side. A dummy gate (on vdd or vss) is tied on local interconnect to both
    columns of its island. Islands whose index is in lvt get the lvtn implant.
    Returns the columns as (net, centre) and the gates as (net, centre, contact y).
    """
    dummy = "vss" if kind == "n" else "vdd"
    columns, gates = [], []
    x = -row_width(islands) / 2
    top = y + width
    for index, (nets, gate_nets, length) in enumerate(islands):
        sd = sd_for(length)
        island_x = x
        island_columns = []
        for position, net in enumerate(nets):
            left = x + position * (sd + length)
            island_columns.append((net, left + sd / 2))
            if position < len(gate_nets):
                net_below = (gate_nets[position] in below) != (index in flipped)
                contact = y - 0.25 - 0.17 if net_below else top + 0.25
                gates.append((gate_nets[position], left + sd + length / 2, contact, length))
        x = island_x + len(nets) * sd + len(gate_nets) * length
        drawing.box("diff", island_x, y, x, top)
        if index in lvt:
            drawing.box("lvtn", island_x - 0.4, y - 0.75, x + 0.4, top + 0.75)

        # contact the sources and drains
        for net, centre in island_columns:
            drawing.diff_column(centre - sd / 2, centre + sd / 2, y, top)

        # tie a dummy island's gate and columns together
        if gate_nets == [dummy]:
            contact = y - 0.42 if (dummy in below) != (index in flipped) else top + 0.25
            left, right = island_columns[0][1], island_columns[-1][1]
            drawing.box("li", left - 0.085, contact, right + 0.085, contact + 0.17)
            for _, centre in island_columns:
                if contact > y:
                    drawing.box("li", centre - 0.085, top, centre + 0.085, contact + 0.17)
                else:
                    drawing.box("li", centre - 0.085, contact, centre + 0.085, y)
        columns += island_columns
        x += GAP
    left_edge, right_edge = -row_width(islands) / 2, row_width(islands) / 2

    # cover the row with its implant
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.box(implant, left_edge - 0.125, y - 0.125, right_edge + 0.125, top + 0.125)

    # draw the gates with their poly pads and contacts
    for net, centre, contact, length in gates:
        half = length / 2
        pad = max(length, PAD) / 2
        if contact > y:
            drawing.box("poly", centre - half, y - 0.13, centre + half, contact + 0.25)
        else:
            drawing.box("poly", centre - half, contact - 0.08, centre + half, top + 0.13)
        drawing.box("poly", centre - pad, contact - 0.08, centre + pad, contact + 0.25)
        drawing.box("licon", centre - 0.085, contact, centre + 0.085, contact + 0.17)
        drawing.box("li", centre - 0.165, contact, centre + 0.165, contact + 0.17)
        if net != dummy:
            drawing.box("mcon", centre - 0.085, contact, centre + 0.085, contact + 0.17)
            drawing.box("met1", centre - 0.145, contact - 0.03, centre + 0.145, contact + 0.2)
    for contact in {gate[2] for gate in gates}:
        drawing.box("npc", left_edge, contact - 0.1, right_edge, contact + 0.27)
    return columns, [(net, centre, contact) for net, centre, contact, _ in gates]


def drop(drawing, centre, y0, y1, track_y, height=TRACK):
    # run a metal1 strip between y0 and y1 and land it on the metal2 track at track_y
    drawing.box("met1", centre - STRIP / 2, min(y0, y1, track_y), centre + STRIP / 2, max(y0, y1, track_y + height))
    drawing.via1(centre - STRIP / 2, track_y, centre + STRIP / 2, track_y + height)


def track(drawing, y, xs, height=TRACK):
    # run a metal2 track over the given points, each widened by half a strip
    drawing.box("met2", min(xs) - STRIP / 2, y, max(xs) + STRIP / 2, y + height)


def vertical(drawing, x, landings, span=()):
    # run a metal3 strip centred on x with a via2 onto each metal2 track (y, height), at least over span
    low = min([y for y, _ in landings] + list(span[:1]))
    high = max([y + height for y, height in landings] + list(span[1:]))
    drawing.box("met3", x - VERTICAL / 2, low, x + VERTICAL / 2, high)
    for y, height in landings:
        drawing.via2(x - VERTICAL / 2, y, x + VERTICAL / 2, y + height)


def swap(net):
    pairs = {"x1": "x2", "x2": "x1", "outn": "outp", "outp": "outn", "inp": "inn", "inn": "inp"}
    return pairs.get(net, net)


def ntap_ring(drawing):
    """Draw the n-well's taps: sides and top on metal1, the bottom bar on li alone.

    The bar has no metal1 because the PMOS columns cross it on their way down.
    """
    inner, bottom, top = NTAP
    outer = inner + RING
    sides = [(-outer, bottom, -inner, top + RING), (inner, bottom, outer, top + RING),
             (-outer, top, outer, top + RING), (-outer, bottom, outer, bottom + RING)]
    for index, (x0, y0, x1, y1) in enumerate(sides):
        drawing.box("tap", x0, y0, x1, y1)
        drawing.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        drawing.box("li", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
        if index < 3:
            drawing.box("met1", x0, y0, x1, y1)
    cut_regions = [(-outer + 0.165, bottom + 0.6, -inner - 0.165, top + RING - 0.6),
                   (inner + 0.165, bottom + 0.6, outer - 0.165, top + RING - 0.6),
                   (-inner + 0.1, top + 0.165, inner - 0.1, top + RING - 0.165)]
    for x0, y0, x1, y1 in cut_regions:
        drawing.cuts("licon", x0, y0, x1, y1, 0.17, 0.17)
        drawing.cuts("mcon", x0, y0, x1, y1, 0.17, 0.19)
    drawing.cuts("licon", -inner + 0.1, bottom + 0.165, inner - 0.1, bottom + RING - 0.165, 0.17, 0.17)
    drawing.box("nwell", -outer - 0.3, bottom - 0.3, outer + 0.3, top + RING + 0.3)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/strongarm_latch.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    drawing = Drawing(library.new_cell("strongarm_latch"))

    # draw the resets either side of the cross-coupled NMOS, gates contacted below
    print("drawing the NMOS row: resets and the cross-coupled pair")
    nmos_columns, nmos_gates = draw_row(drawing, NMOS_Y, NMOS_W, NMOS, "n",
                                        below=("clk", "outp", "outn", "vss"), lvt=(2,))
    for net, centre, contact in nmos_gates:
        if net in NMOS_GATE_TRACKS:
            drop(drawing, centre, NMOS_GATE_TRACKS[net], contact + 0.2, NMOS_GATE_TRACKS[net])

    # Run every drain strip over all the drain tracks, so that each crosses the others' tracks alike.
    drains_top = max(LOW_TRACKS[net] for net in ("x1", "x2", "outp", "outn")) + TRACK
    for net, centre in nmos_columns:
        end = LOW_TRACKS[net] if net == "vss" else drains_top
        drop(drawing, centre, end, NMOS_Y + NMOS_W, LOW_TRACKS[net])

    # draw the cross-coupled PMOS either side of the tail switch, gates contacted above
    print("drawing the PMOS row: cross-coupled pair and tail switch")
    pmos_columns, pmos_gates = draw_row(drawing, PMOS_Y, PMOS_W, PMOS, "p", lvt=(0, 1, 3, 4))
    for net, centre in pmos_columns:
        if net in HIGH_TRACKS:
            drop(drawing, centre, min(HIGH_TRACKS.values()), PMOS_Y, HIGH_TRACKS[net])
        else:
            drawing.via1(centre - STRIP / 2, PMOS_TRACKS[net], centre + STRIP / 2, PMOS_TRACKS[net] + TRACK)
    for net, centre, contact in pmos_gates:
        if net == "clk":
            drop(drawing, centre, contact - 0.03, PMOS_GATE_TRACKS["clk"] + TRACK, PMOS_GATE_TRACKS["clk"])
        elif net in ("outp", "outn"):
            drop(drawing, centre, contact - 0.03, PMOS_GATE_TRACKS["gate"] + TRACK, PMOS_GATE_TRACKS["gate"])

    # draw the input pair with inp contacted above and inn below
    # Tie the left dummy above the row, next to x1's track, and the right one below, next to x2's.
    print("drawing the input pair as a common centroid, A A B B B B A A")
    pair_columns, pair_gates = draw_row(drawing, PAIR_Y, PAIR_W, PAIR, "p", below=("inn",), lvt=(0, 1, 2),
                                        flipped=(2,))
    for net, centre in pair_columns:
        if net in PAIR_TRACKS:
            drawing.via1(centre - STRIP / 2, PAIR_TRACKS[net], centre + STRIP / 2, PAIR_TRACKS[net] + ROW_TRACK)

    # Run both gate buses along the whole pair, so that x1 beside inp sees as much bus as x2 beside inn.
    buses = {}
    span = [centre for gate_net, centre, _ in pair_gates if gate_net in ("inp", "inn")]
    for net in ("inp", "inn"):
        contact = next(contact for gate_net, _, contact in pair_gates if gate_net == net)
        low = contact - 0.03 if net == "inp" else contact + 0.2 - 0.4
        drawing.box("met1", min(span) - 0.145, low, max(span) + 0.145, low + 0.4)
        buses[net] = low + 0.2

    # shield both gate buses from outside with vdd on metal2, so that x1 and x2 see the same surroundings
    for y in (PAIR_Y - 0.9, PAIR_Y + PAIR_W + 0.4):
        track(drawing, y, [-NTAP[0] - RING + STRIP / 2, NTAP[0] + RING - STRIP / 2])
        for sign in (-1, 1):
            drawing.via1(sign * (NTAP[0] + RING / 2) - 0.25, y, sign * (NTAP[0] + RING / 2) + 0.25, y + TRACK)

    # tie the pair's dummies to the n-well ring on metal1
    inner = NTAP[0]
    outer_dummy = pair_columns[-1][1]
    for sign in (-1, 1):
        drawing.box("met1", sign * (outer_dummy - STRIP / 2), PAIR_Y + 0.3, sign * inner, PAIR_Y + 1.7)

    # run the channel tracks, each as wide as its landings
    print("routing the channels and the verticals")
    mirrored = {swap(net): -x for net, x in VERTICALS.items()}
    reach = {**VERTICALS, **mirrored}

    def around(x):
        # cover the whole vertical that lands on a track
        return [x - (VERTICAL - STRIP) / 2, x + (VERTICAL - STRIP) / 2]

    def spread(points, net):
        if net == "clk":
            return points + around(reach[net]) + around(-reach[net])
        return points + (around(reach[net]) if net in reach else [])

    gate_points = {}
    for net, centre, _ in nmos_gates:
        gate_points.setdefault(net, []).append(centre)
    for net, y in NMOS_GATE_TRACKS.items():
        track(drawing, y, spread(gate_points[net], net))
    # tie a vss track under and over each group of drain tracks to the substrate ring
    for y in (LOW_TRACKS["vss"], LOW_TRACKS["shield"], HIGH_TRACKS["shield"]):
        track(drawing, y, [-PTAP[0] - RING + STRIP / 2, PTAP[0] + RING - STRIP / 2])
        for sign in (-1, 1):
            drawing.via1(sign * (PTAP[0] + RING / 2) - 0.25, y, sign * (PTAP[0] + RING / 2) + 0.25, y + TRACK)
    for net, y in LOW_TRACKS.items():
        if net not in ("vss", "shield"):
            track(drawing, y, spread([c for n, c in nmos_columns if n == net], net))
    for net, y in HIGH_TRACKS.items():
        if net != "shield":
            track(drawing, y, spread([c for n, c in pmos_columns if n == net], net))

    # run the tail over the PMOS row at the axis, and vdd out to both sides of the ring
    track(drawing, PMOS_TRACKS["tail"], [-0.1, 0.1])
    track(drawing, PMOS_TRACKS["vdd"], [-inner - RING + STRIP / 2, inner + RING - STRIP / 2])
    for sign in (-1, 1):
        drawing.via1(sign * (inner + RING / 2) - 0.25, PMOS_TRACKS["vdd"],
                     sign * (inner + RING / 2) + 0.25, PMOS_TRACKS["vdd"] + TRACK)

    # run clk across above the PMOS row, and each cross-coupled gate out to its vertical
    clk_gates = [centre for net, centre, _ in pmos_gates if net == "clk"]
    track(drawing, PMOS_GATE_TRACKS["clk"], spread(clk_gates, "clk"))
    for net, centre, _ in pmos_gates:
        if net in ("outp", "outn"):
            track(drawing, PMOS_GATE_TRACKS["gate"], spread([centre], net))

    # run the tracks over the pair
    for net, y in PAIR_TRACKS.items():
        points = [c for n, c in pair_columns if n == net]
        if net == "tail":
            track(drawing, y, points, ROW_TRACK)
        else:
            track(drawing, y, spread(points, net), ROW_TRACK)

    # join the tracks on metal3, in mirrored pairs and with the tail on the axis
    # Run both verticals of a pair over the same span, so that each side carries as much metal3.
    output_span = (min(NMOS_GATE_TRACKS.values()), PMOS_GATE_TRACKS["gate"] + TRACK)
    for net in ("outp", "outn"):
        vertical(drawing, reach[net], [(NMOS_GATE_TRACKS[net], TRACK), (LOW_TRACKS[net], TRACK),
                                       (HIGH_TRACKS[net], TRACK), (PMOS_GATE_TRACKS["gate"], TRACK)], output_span)
    for x in (reach["clk"], -reach["clk"]):
        vertical(drawing, x, [(NMOS_GATE_TRACKS["clk"], TRACK), (PMOS_GATE_TRACKS["clk"], TRACK)])
    drain_span = (min(LOW_TRACKS["x1"], LOW_TRACKS["x2"]), max(PAIR_TRACKS.values()) + ROW_TRACK)
    for net in ("x1", "x2"):
        vertical(drawing, reach[net], [(LOW_TRACKS[net], TRACK), (HIGH_TRACKS[net], TRACK),
                                       (PAIR_TRACKS[net], ROW_TRACK)], drain_span)
    vertical(drawing, 0, [(PMOS_TRACKS["tail"], TRACK), (PAIR_TRACKS["tail"], ROW_TRACK)])

    # draw the wells and taps
    ntap_ring(drawing)
    ptap_outer = PTAP[0] + RING
    drawing.tap_ring("p", -ptap_outer, PTAP[1], ptap_outer, PTAP[2] + RING)

    # label the ports
    drawing.label("met1", "vdd", 0, NTAP[2] + RING / 2)
    drawing.label("met1", "vss", 0, RING / 2)
    drawing.label("met2", "clk", 0, NMOS_GATE_TRACKS["clk"] + TRACK / 2)
    drawing.label("met1", "inp", 0, buses["inp"])
    drawing.label("met1", "inn", 0, buses["inn"])
    for net in ("outp", "outn"):
        drawing.label("met2", net, reach[net] / 2, LOW_TRACKS[net] + TRACK / 2)
    width, height = 2 * ptap_outer, PTAP[2] + RING
    save(library, output, width, height)


if __name__ == "__main__":
    main()
