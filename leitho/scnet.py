"""Switched-capacitor network netlist writer."""

import sys

from leitho.netlist import junction, write

# unit capacitor and ratios, in um of cap_mim_m3_1
UNIT_SIDE = 4.3
PTAT_UNITS = 10.75
INT1_UNITS = 9
INT2_SAMPLE_UNITS = 6
INT2_UNITS = 24
SUM1_UNITS = 1.5
SUM2_UNITS = 3

PORTS = ("vdd vss ve1 ve8 cal_p cal_n vcm vg1 x1 vg2 x2 sum ref "
         "phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b "
         "ptat_1 ptat_1_b ptat_2 ptat_2_b vbe_1 vbe_1_b vbe_2 vbe_2_b "
         "swap0 swap0_b swap1 swap1_b rst rst_b")


def gate(name, a, b, on, off, wn=1, wp=2, note=""):
    n = f"xn_{name} {a} {on} {b} vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {junction(wn)}"
    p = f"xp_{name} {a} {off} {b} vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 {junction(wp)}"
    return [n + (f"   ; {note}" if note else ""), p]


def cap(name, top, bottom, units, note=""):
    """Capacitor of whole units, plus one part unit when units is fractional."""
    lines = []
    whole = int(units)
    for k in range(whole):
        text = f"xc_{name}{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={UNIT_SIDE} l={UNIT_SIDE}"
        if k == 0 and note:
            text += f"   ; {note}"
        lines.append(text)
    part = round(units - whole, 3)
    if part:
        lines.append(f"xc_{name}{whole} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 "
                     f"w={UNIT_SIDE} l={round(UNIT_SIDE * part, 3)}")
    return lines


def summing_node(node, bottom, sources, note=""):
    """Sum capacitors of 1.5 and 3 units, bottom plates on vcm in phi1 and on the sources in phi2."""
    out = cap(f"{node}1", node, f"{bottom}1", SUM1_UNITS, note)
    out += cap(f"{node}2", node, f"{bottom}2", SUM2_UNITS)
    for k, source in enumerate(sources, start=1):
        out += gate(f"{bottom}{k}r", f"{bottom}{k}", "vcm", "phi1", "phi1_b")
        out += gate(f"{bottom}{k}x", f"{bottom}{k}", source, "phi2", "phi2_b")
    return out + gate(f"{node}r", node, "vcm", "phi1a", "phi1a_b")


def netlist():
    """The network as drawn."""
    out = ["* Switched-capacitor network", "", "* written by leitho/scnet.py, do not edit by hand", "",
           f".subckt sc_network {PORTS}", ""]

    out.append("* Every transmission gate pairs nfet_01v8 with pfet_01v8_lvt, because a standard pfet leaves")
    out.append("* a dead zone near 0.9 V at ss, -40 C and 1.62 V, where the gate measured 0.8 MOhm.")
    out.append("")
    out.append("* input capacitors, top plates shared")
    out += cap("ptat", "top1", "bp", PTAT_UNITS, f"alpha = {PTAT_UNITS} units of 40 fF, from the trim-error sizing")
    out += cap("vbe", "top1", "bv", 1, "unit Cu, 40 fF keeps the core loading small")
    out += cap("cal", "top1", "bc", 1)
    out.append("")

    out.append("* bottom plates")
    out += gate("bp1", "bp", "ve8", "ptat_1", "ptat_1_b", 2, 4, "wider for the 430 fF plate")
    out += gate("bp2", "bp", "ve1", "ptat_2", "ptat_2_b", 2, 4)
    out += gate("bv1", "bv", "ve1", "vbe_1", "vbe_1_b")
    out += gate("bv2", "bv", "vss", "vbe_2", "vbe_2_b")
    out += gate("bc1", "bc", "cal_p", "vbe_1", "vbe_1_b")
    out += gate("bc2", "bc", "cal_n", "vbe_2", "vbe_2_b")
    out.append("")

    out.append("* top plates")
    out += gate("t1s", "top1", "vcm", "phi1a", "phi1a_b", 2, 4)
    out += gate("t1i", "top1", "vg1", "phi2a", "phi2a_b", 2, 4)
    out.append("")

    out.append("* first integrating capacitor with plate swap and reset")
    out += cap("int1", "a1", "b1", INT1_UNITS, "holds x1 within 0.15 V of vcm, where the OTA keeps its gain at 105 C")
    out += gate("s1a0", "a1", "vg1", "swap0", "swap0_b")
    out += gate("s1b0", "b1", "x1", "swap0", "swap0_b")
    out += gate("s1a1", "a1", "x1", "swap1", "swap1_b")
    out += gate("s1b1", "b1", "vg1", "swap1", "swap1_b")
    out += gate("r1", "a1", "b1", "rst", "rst_b")
    out.append("")

    out.append("* second integrator's sampling capacitor")
    out += cap("smp2", "top2", "bs2", INT2_SAMPLE_UNITS, "c2 = 0.25 holds x2 within 0.05 V of vcm; 6 units halve the switches' charge offset on OTA2 against 3")
    out += gate("bs2s", "bs2", "x1", "phi1", "phi1_b")
    out += gate("bs2i", "bs2", "vcm", "phi2", "phi2_b")
    out += gate("t2s", "top2", "vcm", "phi1a", "phi1a_b", 1, 1, "narrow pfet, whose gate line leaves its charge on the plate")
    out += gate("t2i", "top2", "vg2", "phi2a", "phi2a_b", 1, 1)
    out.append("")

    out.append("* second integrating capacitor with plate swap and reset")
    out += cap("int2", "a2", "b2", INT2_UNITS)
    out += gate("s2a0", "a2", "vg2", "swap0", "swap0_b")
    out += gate("s2b0", "b2", "x2", "swap0", "swap0_b")
    out += gate("s2a1", "a2", "x2", "swap1", "swap1_b")
    out += gate("s2b1", "b2", "vg2", "swap1", "swap1_b")
    out += gate("r2", "a2", "b2", "rst", "rst_b")
    out.append("")

    out.append("* passive feed-forward sum")
    out += summing_node("sum", "ba", ("x1", "x2"), "a2 = 2 a1, since the NTF needs a2*c2 = a1/2")
    out.append("")

    out.append("* comparator reference, a copy of the sum with its bottom plates on vcm")
    out.append("* The latch decides after phi2 has opened, while both nodes float. Their kickback and switch")
    out.append("* charge are then common mode, which the stiff vcm net alone left as up to 0.12 V of offset.")
    out += summing_node("ref", "bb", ("vcm", "vcm"))
    out.append(".ends")
    return "\n".join(out) + "\n"


def alpha(edge=0.15):
    """C_PTAT/Cu as drawn, with the kit's nominal edge growth of the MIM plates in um."""
    side = UNIT_SIDE + edge
    whole = int(PTAT_UNITS)
    part = PTAT_UNITS - whole
    partial = side * (UNIT_SIDE * part + edge) if part else 0.0
    return (whole * side * side + partial) / (side * side)


def main(argv):
    if argv[1:] == ["--alpha"]:
        print(f"{alpha():.3f}")
        return
    write(argv, "scnet", netlist)


if __name__ == "__main__":
    main(sys.argv)
