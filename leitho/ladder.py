"""Trim ladder netlist writer."""

import sys

from leitho.netlist import junction, write

UNIT = "sky130_fd_pr__res_high_po w=1 l=4"
BITS = 7


def mos(name, d, g, s, b, kind, w, l, note=""):
    line = f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={w} l={l} {junction(w)}"
    return line + (f"   ; {note}" if note else "")


def netlist():
    lines = ["* Trim ladder", "", "* written by leitho/ladder.py, do not edit by hand", "",
             ".subckt trim_ladder vdd vss pbias pcasc trim0 trim1 trim2 trim3 trim4 trim5 trim6 sign cal_p cal_n", ""]

    lines.append("* PTAT copy")
    lines.append(mos("xsrc", "src", "pbias", "vdd", "vdd", "pfet_01v8", 1.25, 16, "0.2 uA on four-square units gives a 0.4 mV LSB"))
    lines.append(mos("xcas", "top", "pcasc", "src", "vdd", "pfet_01v8_lvt", 0.42, 1, "narrowest LVT cascode"))
    lines.append("")

    # segment k sits between node n{k+1} and n{k}; n7 is the top and n0 is vss
    lines.append("* binary segments of unit resistors, MSB at the top")
    for k in reversed(range(BITS)):
        upper = "top" if k == BITS - 1 else f"n{k + 1}"
        lower = "vss" if k == 0 else f"n{k}"
        count = 2 ** k
        for unit in range(count):
            a = upper if unit == 0 else f"u{k}_{unit}"
            b = lower if unit == count - 1 else f"u{k}_{unit + 1}"
            note = "four squares, about 1.6 kOhm" if k == 0 else ""
            lines.append(f"xr{k}_{unit} {a} {b} vss {UNIT}" + (f"   ; {note}" if note else ""))
    lines.append("")

    lines.append("* segment switches, on when the bit is 0")
    for k in range(BITS):
        upper = "top" if k == BITS - 1 else f"n{k + 1}"
        lower = "vss" if k == 0 else f"n{k}"
        note = "60 Ohm on, its spread stays under half an LSB" if k == 0 else ""
        lines.append(mos(f"xsw{k}", upper, f"trim{k}_b", lower, "vss", "nfet_01v8", 10, 0.15, note))
    lines.append("")

    lines.append("* bit inverters")
    for name in [f"trim{k}" for k in range(BITS)] + ["sign"]:
        lines.append(mos(f"xip_{name}", f"{name}_b", name, "vdd", "vdd", "pfet_01v8", 1, 0.15))
        lines.append(mos(f"xin_{name}", f"{name}_b", name, "vss", "vss", "nfet_01v8", 0.5, 0.15))
    lines.append("")

    lines.append("* polarity switch")
    lines.append(mos("xpp", "cal_p", "sign_b", "top", "vss", "nfet_01v8", 2, 0.15, "ladder levels stay under 70 mV, NMOS passes them"))
    lines.append(mos("xpn", "cal_n", "sign_b", "vss", "vss", "nfet_01v8", 2, 0.15))
    lines.append(mos("xnp", "cal_p", "sign", "vss", "vss", "nfet_01v8", 2, 0.15))
    lines.append(mos("xnn", "cal_n", "sign", "top", "vss", "nfet_01v8", 2, 0.15))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv):
    write(argv, "ladder", netlist)


if __name__ == "__main__":
    main(sys.argv)
