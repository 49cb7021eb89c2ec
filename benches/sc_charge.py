# Phase-edge charge on the second integrator

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from leitho import blocks, kit, sc_charge  # noqa: E402
import sensor  # noqa: E402

SCHEMATIC = ROOT / "circuit" / "sc_network.spice"
PHASE_GENERATOR = ROOT / "circuit" / "phase_generator.spice"
PERIOD = sensor.PERIOD

# vg2 steps by SHIFT in the middle of phi2 of clock 4, outside every window, to read C2s
SHIFT = 10e-3
SHIFT_AT = 4.75 * PERIOD
HELD_CLOCKS = (2, 3)
SHIFTED_CLOCKS = (5, 6)
STOP = 7.3 * PERIOD

# two clocks in a row must agree within 0.025 mV of OTA2 offset on the 240 fF of C2s
# At reltol 1e-4 one clock in several reads up to 5e-18 C off its neighbours, at every setting tried.
SETTLE = 6e-18

# ideal integrator on vg2; any capacitance serves, since the charge is read back through it
INTEGRATOR = 1e-12
GAIN = 1e6

INPUT_PORTS = ("ve1", "ve8", "cal_p", "cal_n")
HELD_PORTS = ("vcm", "x1", "x2", "vg1")
PHASE_PORTS = ("phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b ptat_1 ptat_1_b ptat_2 ptat_2_b "
               "vbe_1 vbe_1_b vbe_2 vbe_2_b swap0 swap0_b swap1 swap1_b rst rst_b")


def env(name):
    return kit.signoff_env("sc_charge", name)


def setting(name, default):
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        sys.exit(f"sc_charge: {name}={text!r} is not a number")
    if not value > 0:
        sys.exit(f"sc_charge: {name}={text!r} must be positive")
    return value


def cell_library():
    library = kit.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        sys.exit(f"sc_charge: the standard cells' netlist {library} is missing")
    return library


def deck(header, network, vdd, reltol, max_step):
    vcm = blocks.PORT_LEVELS["vcm"]
    probes = " ".join(f"v({node})" for node in sc_charge.NODES + sc_charge.PHASE_LINES)
    lines = [
        "* second integrator charge per clock",
        f".include {header}",
        f".include {network}",
        f".include {cell_library()}",
        f".include {PHASE_GENERATOR}",
        "",
        "* supply through its pin",
        *blocks.supply(vdd),
        "",
        "* clock as the sensor drives it, reset released and chop low",
        sensor.pulse_train("clk", "clk", vdd).rstrip(),
        f"vrst rst_src 0 {vdd:g}",
        "rrst rst_src reset_n 100",
        "vchop chop_src 0 0",
        "rchop chop_src chop 100",
        "",
        "* hold the decision, so that BS and the branch lines repeat every clock",
        "vq q 0 0",
        f"voutp outp 0 {vdd:g}",
        f"voutn outn 0 {vdd:g}",
        f"xphase vdd 0 clk chop reset_n outp outn q latch_clk s_n r_n {PHASE_PORTS} bs swap swap_b phase_generator",
        "",
        "* drive the input ports through their source impedance",
    ]
    for port in INPUT_PORTS:
        lines += [f"v{port} {port}_src 0 {blocks.PORT_LEVELS[port]:g}", f"r{port} {port}_src {port} 1k"]
    lines += [
        "",
        "* hold x1, x2, vg1 and vcm with ideal sources",
        *[f"v{port} {port} 0 {vcm:g}" for port in HELD_PORTS],
        "",
        "* hold vg2 with an ideal integrator, whose reference steps as an OTA2 offset would",
        "* The charge is read from the capacitor's voltage, which the simulator keeps exact. The trapezoid",
        "* sum of a plain source's current read 0.2 mV more at reltol 1e-4 than at 2.5e-5.",
        f"vvg2 vg2_ref 0 pwl(0 {vcm:g} {SHIFT_AT:.6e} {vcm:g} {SHIFT_AT + 10e-9:.6e} {vcm + SHIFT:g})",
        f"evg2 out2 0 vg2_ref vg2 {GAIN:g}",
        f"cint2 vg2 out2 {INTEGRATOR:g}",
        "",
        "* start vg2 at vcm, since the capacitor leaves it to the network's leakage at DC",
        f".ic v(vg2)={vcm:g}",
        "",
        f"xsc vdd 0 ve1 ve8 cal_p cal_n vcm vg1 x1 vg2 x2 sum ref {PHASE_PORTS} sc_network",
        "",
        f".option method=gear reltol={reltol:g}",
        "",
        ".control",
        "set num_threads=1",
        f"save {probes}",
        f"tran 2n {STOP:.6e} 0 {max_step:.6e}",
        "",
        "* print times to 15 digits, since a step at an edge can be shorter than 10 digits resolve",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sc_charge.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_network(folder, name, header, network, vdd, reltol, max_step):
    """Equivalent OTA2 offset (V) and C2s (F) of one network's run."""
    work = folder / name
    work.mkdir(exist_ok=True)
    (work / "sc_charge.sp").write_text(deck(header, network, vdd, reltol, max_step))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        kit.run_ngspice(work, "sc_charge.sp")
    except kit.SimulationError as problem:
        sys.exit(f"sc_charge: {problem}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    try:
        offset, c2s, held, shifted = sc_charge.offset_from_run(
            work / "sc_charge.txt", INTEGRATOR, vdd, blocks.PORT_LEVELS["vcm"], PERIOD,
            HELD_CLOCKS, SHIFTED_CLOCKS, SHIFT, SETTLE)
    except ValueError as problem:
        sys.exit(f"sc_charge: the {name} network: {problem}")
    print(f"{name}: {held * 1e18:.2f} aC a clock into vg2, {shifted * 1e18:.2f} aC with vg2 {SHIFT * 1e3:g} mV up, "
          f"C2s {c2s * 1e15:.2f} fF, {cpu:.1f} s of CPU")
    return offset, c2s


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    reltol = setting("LEITHO_RELTOL", sensor.RELTOL)
    max_step = setting("LEITHO_MAX_STEP", sensor.MAX_STEP)

    offsets = {}
    for name, network in (("extracted", netlist), ("schematic", str(SCHEMATIC))):
        print(f"running the {name} network for {STOP / PERIOD:g} clocks at {env('SIGNOFF_CORNER')}, "
              f"reltol {reltol:g}, {max_step * 1e9:g} ns step limit")
        offsets[name], _ = measure_network(folder, name, header, network, vdd, reltol, max_step)

    # a positive figure is the OTA2 offset, vg2 above vcm, that moves the same charge
    print(f"extracted_offset_mv = {offsets['extracted'] * 1e3:.4f}")
    print(f"schematic_offset_mv = {offsets['schematic'] * 1e3:.4f}")
    print(f"drawn_offset_mv = {(offsets['extracted'] - offsets['schematic']) * 1e3:.4f}")


if __name__ == "__main__":
    main()
