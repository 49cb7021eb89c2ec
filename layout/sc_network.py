# Switched-capacitor network layout

import sys
from pathlib import Path

import gdstk

from parts import LAYERS, TEXT, Drawing

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leitho.scnet import PORTS  # noqa: E402

PORTS = set(PORTS.split())
LAYERS.update({"via3": (70, 44), "met4": (71, 20), "capm": (89, 44)})
TEXT.update({"met4": (71, 5)})

# MIM unit: 4.3 um capm, bottom plates 1.2 um apart, with a 0.45 um tab below for via2
UNIT = 4.3
MARGIN = 0.14
TAB = 0.45
PITCH_X = 5.78
PITCH_Y = 6.09
ROWS = 3

# top-plate strap and contacts, well away from the bottom-plate drops on the left of each column
STRAP = (2.95, 3.95)
TOP_CUT_X = 3.35
DROP_X = 0.1       # first drop, then one every 0.6 um for each row
DUMMY_CUT_X = 0.9

# transmission gates
SD = 0.29
N_LENGTH = 0.15
P_LENGTH = 0.35
P_BOTTOM = 2.9
P_TOP_MAX = P_BOTTOM + 4
SLOTS = (2.4, 4.74)    # gate centres within a column, the second clear of the first's shields

# pfet gate lane and its vss shields, left of the gate centre
LANE = 1.1
SHIELD_NEAR = (0.75, 0.59)
SHIELD_FAR = (1.62, 1.46)

# substrate tap below the gate row
PTAP_BELOW = 1.25

# channel tracks
TRACK_U = 0.7
TRACK_U_WIDTH = 0.4
TRACK_L = 0.6
TRACK_L_WIDTH = 0.3

# bands of columns, left to right, each with its top-plate net and its units by row (row 0 at the bottom).
# A unit is (name, bottom net, height); None is a spare site, drawn as a dummy.
FULL = UNIT
P = ("ptat", "bp", FULL)
BANDS = [
    ("a1", "down", [[("int1", "b1", FULL)] * 3] * 3),
    ("top1", "up", [
        [P, P, None],
        [P, ("ptat", "bp", 3.225), P],
        [P, ("vbe", "bv", FULL), P],
        [P, ("cal", "bc", FULL), P],
        [None, P, P],
    ]),
    ("top2", "down", [[("smp2", "bs2", FULL)] * 3] * 2),
    ("a2", "down", [[("int2", "b2", FULL)] * 3] * 8),
    ("sum", "down", [[("sum2", "ba2", FULL), ("sum1", "ba1", FULL), ("sum2", "ba2", FULL)],
                     [("sum1", "ba1", 2.15), ("sum2", "ba2", FULL), None]]),
    ("ref", "down", [[None, ("ref2", "bb2", FULL), ("ref1", "bb1", 2.15)],
                     [("ref2", "bb2", FULL), ("ref1", "bb1", FULL), ("ref2", "bb2", FULL)]]),
]

# transmission gates: name, a, b, on gate, off gate, nfet width, array column
# The pfet's gate lane runs beside a, so a is the driven side wherever one side is a floating plate.
GATES = [
    ("t1s", "vcm", "top1", "phi1a", "phi1a_b", 2, -1),
    ("t1i", "vg1", "top1", "phi2a", "phi2a_b", 2, -1),
    ("s1a0", "a1", "vg1", "swap0", "swap0_b", 1, 0),
    ("s1b1", "b1", "vg1", "swap1", "swap1_b", 1, 0),
    ("s1a1", "a1", "x1", "swap1", "swap1_b", 1, 1),
    ("s1b0", "b1", "x1", "swap0", "swap0_b", 1, 1),
    ("r1", "a1", "b1", "rst", "rst_b", 1, 2),
    ("bp1", "ve8", "bp", "ptat_1", "ptat_1_b", 2, 4),
    ("bp2", "ve1", "bp", "ptat_2", "ptat_2_b", 2, 4),
    ("bv1", "ve1", "bv", "vbe_1", "vbe_1_b", 1, 5),
    ("bv2", "vss", "bv", "vbe_2", "vbe_2_b", 1, 5),
    ("bc1", "cal_p", "bc", "vbe_1", "vbe_1_b", 1, 6),
    ("bc2", "cal_n", "bc", "vbe_2", "vbe_2_b", 1, 6),
    ("bs2s", "x1", "bs2", "phi1", "phi1_b", 1, 8),
    ("bs2i", "vcm", "bs2", "phi2", "phi2_b", 1, 8),
    ("t2s", "vcm", "top2", "phi1a", "phi1a_b", 1, 9),
    ("t2i", "vg2", "top2", "phi2a", "phi2a_b", 1, 9),
    ("s2a0", "a2", "vg2", "swap0", "swap0_b", 1, 10),
    ("s2b1", "b2", "vg2", "swap1", "swap1_b", 1, 10),
    ("s2a1", "a2", "x2", "swap1", "swap1_b", 1, 11),
    ("s2b0", "b2", "x2", "swap0", "swap0_b", 1, 11),
    ("r2", "a2", "b2", "rst", "rst_b", 1, 12),
    ("ba1r", "vcm", "ba1", "phi1", "phi1_b", 1, 18),
    ("ba1x", "x1", "ba1", "phi2", "phi2_b", 1, 18),
    ("ba2r", "vcm", "ba2", "phi1", "phi1_b", 1, 19),
    ("ba2x", "x2", "ba2", "phi2", "phi2_b", 1, 19),
    ("sumr", "vcm", "sum", "phi1a", "phi1a_b", 1, 20),
    ("refr", "vcm", "ref", "phi1a", "phi1a_b", 1, 20),
    ("bb1r", "vcm", "bb1", "phi1", "phi1_b", 1, 21),
    ("bb1x", "vcm", "bb1", "phi2", "phi2_b", 1, 21),
    ("bb2r", "vcm", "bb2", "phi1", "phi1_b", 1, 22),
    ("bb2x", "vcm", "bb2", "phi2", "phi2_b", 1, 22),
]

# pfet widths other than twice the nfet's
NARROW_P = {"t2s": 1, "t2i": 1}

# channel above the gates, top to bottom: the input plates first, so that their drops cross
# no other track, and the virtual grounds apart from them
TRACKS_U = ["bp", "bv", "bc", "b1", "a1", "top1", "vg1", "bs2", "top2", "vg2", "b2", "a2", "ba1", "ba2",
            "sum", "bb1", "bb2", "ref", "ve8", "ve1", "cal_p", "cal_n", "vss", "x1", "x2", "vcm"]
TRACKS_L = ["phi1", "phi1_b", "phi1a", "phi1a_b", "phi2", "phi2_b", "phi2a", "phi2a_b",
            "ptat_1", "ptat_1_b", "ptat_2", "ptat_2_b", "vbe_1", "vbe_1_b", "vbe_2", "vbe_2_b",
            "swap0", "swap0_b", "swap1", "swap1_b", "rst", "rst_b"]


class Channel:
    """Horizontal tracks with vertical stubs; each track spans the stubs that reach it."""

    def __init__(self, names, top, pitch, width):
        self.y = {name: top - width - k * pitch for k, name in enumerate(names)}
        self.width = width
        self.span = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def bottom(self):
        return min(self.y.values())


def column_x(column):
    return column * PITCH_X


def row_y(row):
    return row * PITCH_Y


def draw_unit(drawing, x, y, height, contact_top=True):
    """One MIM unit: capm, its met3 plate with the via2 tab, and top contacts under the strap."""
    drawing.box("capm", x, y, x + UNIT, y + height)
    drawing.box("met3", x - MARGIN, y - TAB, x + UNIT + MARGIN, y + height + MARGIN)
    if contact_top:
        cut = y + 0.5
        while cut + 0.2 <= y + height - 0.5 + 1e-6:
            drawing.box("via3", x + TOP_CUT_X, cut, x + TOP_CUT_X + 0.2, cut + 0.2)
            cut += 0.6


def short_dummy(drawing, x, y):
    # tie the dummy's top plate to its own bottom plate through the tab
    left = x + DUMMY_CUT_X
    drawing.box("via3", left, y + 0.3, left + 0.2, y + 0.5)
    drawing.box("via3", left, y - 0.35, left + 0.2, y - 0.15)
    drawing.box("met4", left - 0.065, y - 0.415, left + 0.265, y + 0.565)


def drop_via(drawing, x, y):
    # via2 in the tab; Magic measures from the via's metal, so the cut stays 0.15 um from the capm
    drawing.box("via2", x + 0.05, y - 0.35, x + 0.25, y - 0.15)


def draw_array(drawing):
    """Every band with its dummy ring; returns the bottom-plate drops and top-plate straps to route."""
    print("placing the capacitor array")
    columns = []
    for net, direction, band in BANDS:
        for units in band:
            columns.append((net, direction, units))
    count = len(columns)
    drops = []        # (net, x, top y)
    straps = []       # (net, x0, x1, top y)
    up_straps = []

    for column, (top_net, direction, units) in enumerate(columns):
        x = column_x(column)
        for row, unit in enumerate(units):
            y = row_y(row)
            drop = x + DROP_X + 0.6 * row
            drop_via(drawing, drop, y)
            if unit is None:
                draw_unit(drawing, x, y, UNIT, contact_top=False)
                short_dummy(drawing, x, y)
                drops.append(("vss", drop, y - 0.065))
                continue
            _, bottom, height = unit
            draw_unit(drawing, x, y, height)
            drops.append((bottom, drop, y - 0.065))

        # top-plate strap over the column
        if direction == "up":
            up_straps.append((x + STRAP[0], x + STRAP[1]))
        else:
            top = row_y(ROWS - 1) + max(unit[2] if unit else UNIT for unit in units) + MARGIN + 0.15
            straps.append((top_net, x + STRAP[0], x + STRAP[1], top))

    # dummy ring, its plates joined on met3
    print("drawing the dummy ring")
    ring = [(row, column) for column in range(-1, count + 1) for row in (-1, ROWS)]
    ring += [(row, column) for row in range(ROWS) for column in (-1, count)]
    for row, column in ring:
        x, y = column_x(column), row_y(row)
        draw_unit(drawing, x, y, UNIT, contact_top=False)
        short_dummy(drawing, x, y)
    for row in (-1, ROWS):
        y = row_y(row)
        for column in range(-1, count):
            x = column_x(column)
            drawing.box("met3", x + UNIT + MARGIN, y - TAB, x + PITCH_X - MARGIN, y + UNIT + MARGIN)
    for column in (-1, count):
        x = column_x(column)
        for row in range(-1, ROWS):
            y = row_y(row)
            drawing.box("met3", x - MARGIN, y + UNIT + MARGIN, x + UNIT + MARGIN, y + PITCH_Y - TAB)

    # tie the ring to vss at both lower corners
    for column in (-1, count):
        x = column_x(column) + 3.2
        drop_via(drawing, x, row_y(-1))
        drops.append(("vss", x, row_y(-1) - 0.065))

    # the top1 straps rise to a bus above the ring and come down at the left
    bus_bottom = row_y(ROWS) + UNIT + 0.6
    bus_top = bus_bottom + 1.0
    for left, right in up_straps:
        drawing.box("met4", left, -TAB - 0.15, right, bus_top)
    descent = (column_x(-1) - 2.0, column_x(-1) - 1.0)
    drawing.box("met4", descent[0], bus_bottom, up_straps[-1][1], bus_top)
    straps.append(("top1", descent[0], descent[1], bus_top))
    return drops, straps


def draw_gate(drawing, xc, y0, wn, wp, tap_y):
    """nfet below, LVT pfet above, joined on metal1; returns the pin x positions and via1 height."""
    n_half = N_LENGTH / 2 + SD
    p_half = P_LENGTH / 2 + SD
    n_top = y0 + wn
    p_bottom = y0 + P_BOTTOM
    p_top = p_bottom + wp

    # diffusion, gates and contacts
    drawing.box("diff", xc - n_half, y0, xc + n_half, n_top)
    drawing.box("diff", xc - p_half, p_bottom, xc + p_half, p_top)
    for side in (-1, 1):
        drawing.diff_column(xc + side * (N_LENGTH / 2 + SD / 2) - SD / 2,
                            xc + side * (N_LENGTH / 2 + SD / 2) + SD / 2, y0, n_top)
        drawing.diff_column(xc + side * (P_LENGTH / 2 + SD / 2) - SD / 2,
                            xc + side * (P_LENGTH / 2 + SD / 2) + SD / 2, p_bottom, p_top)
    drawing.box("met1", xc - 0.45, y0 - 0.06, xc - 0.09, p_top + 0.06)
    drawing.box("met1", xc + 0.09, y0 - 0.06, xc + 0.45, p_top + 0.06)

    # nfet gate contact below the device
    drawing.box("poly", xc - N_LENGTH / 2, y0 - 0.52, xc + N_LENGTH / 2, n_top + 0.13)
    drawing.box("poly", xc - 0.165, y0 - 0.52, xc + 0.165, y0 - 0.19)
    drawing.box("licon", xc - 0.085, y0 - 0.44, xc + 0.085, y0 - 0.27)
    drawing.box("npc", xc - 0.185, y0 - 0.54, xc + 0.185, y0 - 0.17)
    drawing.box("li", xc - 0.085, y0 - 0.52, xc + 0.085, y0 - 0.19)
    drawing.box("mcon", xc - 0.085, y0 - 0.44, xc + 0.085, y0 - 0.27)

    # pfet gate contact above the device, carried on li to a lane at the left
    drawing.box("poly", xc - P_LENGTH / 2, p_bottom - 0.13, xc + P_LENGTH / 2, p_top + 0.55)
    drawing.box("licon", xc - 0.085, p_top + 0.3, xc + 0.085, p_top + 0.47)
    drawing.box("npc", xc - 0.195, p_top + 0.2, xc + 0.195, p_top + 0.57)
    lane = xc - LANE
    drawing.box("li", lane - 0.085, p_top + 0.22, xc + 0.085, p_top + 0.55)
    drawing.box("mcon", lane - 0.085, p_top + 0.3, lane + 0.085, p_top + 0.47)
    drawing.box("met1", lane - 0.16, p_top + 0.24, lane + 0.16, p_top + 0.53)

    # shield the lane on both sides, down to the substrate tap
    # Bare, 0.29 um from the a column over the gate's whole height, the lane put 0.55 fF of its
    # phase onto the plate, which leaves a charge on the integrator every clock.
    for outer, inner in (SHIELD_NEAR, SHIELD_FAR):
        drawing.box("met1", xc - outer, tap_y + 0.02, xc - inner, p_top + 0.2)
        middle = xc - (outer + inner) / 2
        drawing.box("met1", middle - 0.115, tap_y + 0.02, middle + 0.115, tap_y + 0.38)
        drawing.box("mcon", middle - 0.085, tap_y + 0.115, middle + 0.085, tap_y + 0.285)

    # lift a and b to metal2 over the pfet
    for left in (xc - 0.45, xc + 0.15):
        drawing.via1(left, p_top - 0.4, left + 0.3, p_top - 0.06)
    return {"a": xc - 0.3, "b": xc + 0.3, "on": xc, "off": lane, "via_top": p_top - 0.06}


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sc_network.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("sc_network")
    drawing = Drawing(top)

    drops, straps = draw_array(drawing)

    # channel of signal tracks below the array, then the gate row and the clock channel
    upper = Channel(TRACKS_U, row_y(-1) - 1.5, TRACK_U, TRACK_U_WIDTH)
    row_bottom = upper.bottom() - 1.0 - (P_TOP_MAX + 1.6)
    lower = Channel(TRACKS_L, row_bottom - 1.6, TRACK_L, TRACK_L_WIDTH)

    print(f"drawing {len(GATES)} transmission gates")
    stubs_u = []      # (net, x, bottom y)
    stubs_l = []      # (net, x, top y)
    used = {}
    for name, a, b, on, off, wn, column in GATES:
        slot = used.get(column, 0)
        used[column] = slot + 1
        xc = column_x(column) + SLOTS[slot]
        wp = NARROW_P.get(name, 2 * wn)
        pins = draw_gate(drawing, xc, row_bottom, wn, wp, row_bottom - PTAP_BELOW)
        stubs_u.append((a, pins["a"], pins["via_top"] - 0.34))
        stubs_u.append((b, pins["b"], pins["via_top"] - 0.34))
        stubs_l.append((on, pins["on"], row_bottom - 0.21))
        stubs_l.append((off, pins["off"], row_bottom + P_BOTTOM + wp + 0.53))
    xs = [column_x(column) + SLOTS[0] for *_, column in GATES] + [column_x(column) + SLOTS[1] for *_, column in GATES]
    row_left, row_right = min(xs) - 1.8, max(xs) + 1.2

    # implants, well and taps of the gate row
    drawing.box("nsdm", row_left + 0.4, row_bottom - 0.125, row_right - 0.4, row_bottom + 2.125)
    drawing.box("psdm", row_left + 0.4, row_bottom + P_BOTTOM - 0.125, row_right - 0.4, row_bottom + P_TOP_MAX + 0.125)
    drawing.box("lvtn", row_left + 0.2, row_bottom + P_BOTTOM - 0.4, row_right - 0.2, row_bottom + P_TOP_MAX + 0.6)
    ntap = row_bottom + P_TOP_MAX + 0.9
    drawing.box("nwell", row_left - 0.3, row_bottom + P_BOTTOM - 0.18, row_right + 0.3, ntap + 0.58)
    drawing.box("tap", row_left - 0.1, ntap, row_right + 0.1, ntap + 0.4)
    drawing.box("nsdm", row_left - 0.225, ntap - 0.125, row_right + 0.225, ntap + 0.525)
    drawing.box("li", row_left - 0.05, ntap + 0.05, row_right + 0.05, ntap + 0.35)
    drawing.cuts("licon", row_left, ntap + 0.115, row_right, ntap + 0.285, 0.17, 0.17)
    drawing.cuts("mcon", row_left, ntap + 0.115, row_right, ntap + 0.285, 0.17, 0.19)
    drawing.box("met1", row_left - 0.1, ntap - 0.05, row_right + 0.1, ntap + 0.45)
    drawing.label("met1", "vdd", row_left + 1.0, ntap + 0.2)

    ptap = row_bottom - PTAP_BELOW
    drawing.box("tap", row_left - 2.0, ptap, row_right + 0.1, ptap + 0.4)
    drawing.box("psdm", row_left - 2.125, ptap - 0.125, row_right + 0.225, ptap + 0.525)
    drawing.box("li", row_left - 1.95, ptap + 0.05, row_right + 0.05, ptap + 0.35)
    drawing.cuts("licon", row_left - 1.9, ptap + 0.115, row_right, ptap + 0.285, 0.17, 0.17)
    drawing.cuts("mcon", row_left - 1.9, ptap + 0.115, row_left - 0.9, ptap + 0.285, 0.17, 0.19)
    drawing.box("met1", row_left - 1.95, ptap - 0.05, row_left - 0.85, ptap + 0.45)
    drawing.label("met1", "vss", row_left - 1.4, ptap + 0.2)

    # vss from the substrate tap up to its track
    tie = row_left - 1.55
    drawing.via1(tie - 0.15, ptap, tie + 0.15, ptap + 0.4)
    stubs_u.append(("vss", tie, ptap))

    # signal channel: stubs rise from the gates, drops and straps come down from the array
    print("routing the signal channel")
    for net, x, bottom in stubs_u:
        y = upper.y[net]
        drawing.box("met2", x - 0.15, bottom, x + 0.15, y + upper.width)
        drawing.box("via2", x - 0.1, y + 0.1, x + 0.1, y + 0.3)
        upper.reach(net, x)
    for net, x, top in drops:
        y = upper.y[net]
        drawing.box("met2", x, y, x + 0.3, top)
        drawing.box("via2", x + 0.05, y + 0.1, x + 0.25, y + 0.3)
        upper.reach(net, x + 0.15)
    for net, left, right, top in straps:
        y = upper.y[net]
        drawing.box("met4", left, y, right, top)
        middle = (left + right) / 2
        drawing.box("via3", middle - 0.1, y + 0.1, middle + 0.1, y + 0.3)
        upper.reach(net, middle)
    for net, (low, high) in upper.span.items():
        y = upper.y[net]
        drawing.box("met3", low - 0.3, y, high + 0.3, y + upper.width)
        if net in PORTS and net != "vss":
            drawing.label("met3", net, low, y + upper.width / 2)

    # clock channel below the gate row
    print("routing the clock channel")
    for net, x, top in stubs_l:
        y = lower.y[net]
        drawing.box("met1", x - 0.16, y, x + 0.16, top)
        drawing.box("via1", x - 0.075, y + 0.075, x + 0.075, y + 0.225)
        lower.reach(net, x)
    for net, (low, high) in lower.span.items():
        y = lower.y[net]
        drawing.box("met2", low - 0.3, y, high + 0.3, y + lower.width)
        drawing.label("met2", net, low, y + lower.width / 2)

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
