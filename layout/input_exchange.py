# Input exchange layout

import sys
from pathlib import Path

import gdstk

from parts import SD, Drawing, save

# transmission gates as in sc_network: nfet below, LVT pfet above, columns joined on metal1
N_WIDTH, N_LENGTH = 1, 0.15
P_WIDTH, P_LENGTH = 2, 0.35
P_BOTTOM = 2.9

# gates left to right: name, left column, right column, nfet gate, pfet gate
# The n side mirrors the p side, so p and n have the same gate nets beside them at mirrored places.
GATES = [
    ("ap", "a", "p", "swap_b", "swap"),
    ("bp", "p", "b", "swap", "swap_b"),
    ("an", "a", "n", "swap", "swap_b"),
    ("bn", "n", "b", "swap_b", "swap"),
]
CENTRES = [0.0, 1.5, 4.0, 5.5]

# a and b tracks on metal2 across every column, p and n bridged on metal1 between them
# Run b over the pfets, as far below the upper swap track as a is above the lower one, so both
# take the same charge from the swap lines. Beside the bridge, b took 0.023 fF less from swap
# than a did, which left 0.16 mV on p less n at every exchange.
A_TRACK = 1.25
BRIDGE = 1.8
B_TRACK = 3.25
TRACK = 0.4

# swap lines: nfet tracks below the p-tap, pfet tracks above the n-tap, joined at both edges
LOWER = {"swap": -2.0, "swap_b": -2.6}
UPPER = {"swap": 1.6, "swap_b": 2.2}
EDGE = {"swap": 1.6, "swap_b": 2.4}
SPINE = 0.5


def draw_gate(drawing, xc, nfet_gate, pfet_gate, lower_y, upper_y):
    n_half = N_LENGTH / 2 + SD
    p_half = P_LENGTH / 2 + SD
    n_top = N_WIDTH
    p_top = P_BOTTOM + P_WIDTH

    # draw the diffusion and contacts
    drawing.box("diff", xc - n_half, 0, xc + n_half, n_top)
    drawing.box("diff", xc - p_half, P_BOTTOM, xc + p_half, p_top)
    for side in (-1, 1):
        n_centre = xc + side * (N_LENGTH / 2 + SD / 2)
        p_centre = xc + side * (P_LENGTH / 2 + SD / 2)
        drawing.diff_column(n_centre - SD / 2, n_centre + SD / 2, 0, n_top)
        drawing.diff_column(p_centre - SD / 2, p_centre + SD / 2, P_BOTTOM, p_top)
    drawing.box("met1", xc - 0.45, -0.06, xc - 0.09, p_top + 0.06)
    drawing.box("met1", xc + 0.09, -0.06, xc + 0.45, p_top + 0.06)

    # contact the nfet gate below and drop it to its track
    drawing.box("poly", xc - N_LENGTH / 2, -0.52, xc + N_LENGTH / 2, n_top + 0.13)
    drawing.box("poly", xc - 0.165, -0.52, xc + 0.165, -0.19)
    drawing.box("licon", xc - 0.085, -0.44, xc + 0.085, -0.27)
    drawing.box("npc", xc - 0.185, -0.54, xc + 0.185, -0.17)
    drawing.box("li", xc - 0.085, -0.52, xc + 0.085, -0.19)
    drawing.box("mcon", xc - 0.085, -0.44, xc + 0.085, -0.27)
    y = lower_y[nfet_gate]
    drawing.box("met1", xc - 0.16, y, xc + 0.16, -0.21)
    drawing.via1(xc - 0.16, y, xc + 0.16, y + TRACK)

    # contact the pfet gate above and lift it to its track
    drawing.box("poly", xc - P_LENGTH / 2, P_BOTTOM - 0.13, xc + P_LENGTH / 2, p_top + 0.55)
    drawing.box("licon", xc - 0.085, p_top + 0.3, xc + 0.085, p_top + 0.47)
    drawing.box("npc", xc - 0.195, p_top + 0.2, xc + 0.195, p_top + 0.57)
    drawing.box("li", xc - 0.085, p_top + 0.22, xc + 0.085, p_top + 0.55)
    drawing.box("mcon", xc - 0.085, p_top + 0.3, xc + 0.085, p_top + 0.47)
    y = upper_y[pfet_gate]
    drawing.box("met1", xc - 0.16, p_top + 0.24, xc + 0.16, y + TRACK)
    drawing.via1(xc - 0.16, y, xc + 0.16, y + TRACK)


def tap_strip(drawing, kind, x0, x1, y, pad):
    # contacted tap on li, with metal1 only on the end pads clear of the gate lines
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.box("tap", x0, y, x1, y + 0.4)
    drawing.box(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.525)
    drawing.box("li", x0 + 0.05, y + 0.05, x1 - 0.05, y + 0.35)
    drawing.cuts("licon", x0 + 0.15, y + 0.115, x1 - 0.15, y + 0.285, 0.17, 0.17)
    for left, right in ((x0, x0 + pad), (x1 - pad, x1)):
        drawing.cuts("mcon", left + 0.1, y + 0.115, right - 0.1, y + 0.285, 0.17, 0.19)
        drawing.box("met1", left, y - 0.05, right, y + 0.45)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/input_exchange.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    drawing = Drawing(library.new_cell("input_exchange"))

    # place the gates with the swap tracks below and above them
    p_top = P_BOTTOM + P_WIDTH
    lower_y = dict(LOWER)
    upper_y = {net: p_top + offset for net, offset in UPPER.items()}
    print(f"drawing {len(GATES)} transmission gates, the n side mirroring the p side")
    columns = []
    for (name, left, right, nfet_gate, pfet_gate), xc in zip(GATES, CENTRES):
        draw_gate(drawing, xc, nfet_gate, pfet_gate, lower_y, upper_y)
        columns += [(left, xc - 0.27), (right, xc + 0.27)]
    first, last = CENTRES[0] - 0.45, CENTRES[-1] + 0.45

    # cover the rows with implants and the pfets with their well
    drawing.box("nsdm", first - 0.2, -0.125, last + 0.2, N_WIDTH + 0.125)
    drawing.box("psdm", first - 0.2, P_BOTTOM - 0.125, last + 0.2, p_top + 0.125)
    drawing.box("lvtn", first - 0.4, P_BOTTOM - 0.4, last + 0.4, p_top + 0.6)

    # tap both wells, long enough for a metal1 pad beyond the gate lines at each end
    row_left, row_right = first - 1.6, last + 1.6
    ntap = p_top + 0.9
    tap_strip(drawing, "n", row_left, row_right, ntap, 1.0)
    drawing.box("nwell", row_left - 0.3, P_BOTTOM - 0.6, row_right + 0.3, ntap + 0.58)
    ptap = -1.25
    tap_strip(drawing, "p", row_left, row_right, ptap, 1.0)
    drawing.label("met1", "vdd", row_left + 0.5, ntap + 0.2)
    drawing.label("met1", "vss", row_left + 0.5, ptap + 0.2)

    # run a and b on metal2 over every column, so p and n see both alike
    print("routing a and b across both sides, p and n on metal1 bridges")
    for net, y in (("a", A_TRACK), ("b", B_TRACK)):
        drawing.box("met2", first, y, last, y + TRACK)
        for column_net, x in columns:
            if column_net == net:
                drawing.via1(x - 0.18, y, x + 0.18, y + TRACK)
        drawing.label("met2", net, (first + last) / 2, y + TRACK / 2)

    # bridge each output between its two gates
    for net in ("p", "n"):
        xs = [x for column_net, x in columns if column_net == net]
        drawing.box("met1", min(xs), BRIDGE, max(xs), BRIDGE + TRACK)
        drawing.label("met1", net, sum(xs) / 2, BRIDGE + TRACK / 2)

    # join the swap tracks on metal3 spines at both edges, swap inside swap_b on each side
    print("joining the swap lines at both edges")
    for net in ("swap", "swap_b"):
        left_spine = row_left - EDGE[net]
        right_spine = row_right + EDGE[net] - SPINE
        for y in (lower_y[net], upper_y[net]):
            drawing.box("met2", left_spine, y, right_spine + SPINE, y + TRACK)
            for spine in (left_spine, right_spine):
                drawing.via2(spine, y, spine + SPINE, y + TRACK)
        for spine in (left_spine, right_spine):
            drawing.box("met3", spine, lower_y[net], spine + SPINE, upper_y[net] + TRACK)
        drawing.label("met2", net, (first + last) / 2, lower_y[net] + TRACK / 2)

    width = row_right - row_left + 2 * EDGE["swap_b"]
    height = upper_y["swap_b"] + TRACK - lower_y["swap_b"]
    save(library, output, width, height)


if __name__ == "__main__":
    main()
