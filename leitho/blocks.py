"""Block simulations for the sensor model"""

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TEMPS = np.linspace(-40.0, 105.0, 11)
LADDER_TEMPS = np.linspace(-40.0, 105.0, 6)
BITS = 7
DRIVE = 5e-3           # OTA drive into the gain-of-10 amplifier, V
GAIN_RESISTORS = (1e9, 10e9)   # far above the OTA output resistance
LATCH_STEPS = 6

# sweeps: name, ladder word, OTA drive sign, temperatures
# The OTAs and the ladder are nearly linear in temperature, so those sweeps take every other point.
SETTINGS = [("zero_up", {}, 1, TEMPS), ("zero_down", {}, -1, LADDER_TEMPS), ("ladder_zero", {}, 0, LADDER_TEMPS)]
SETTINGS += [(f"bit{k}", {f"b{k}": 1}, 0, LADDER_TEMPS) for k in range(BITS)]
SETTINGS += [("negative", {**{f"b{k}": 1 for k in range(BITS)}, "polarity": 1}, 0, LADDER_TEMPS)]

# capacitor groups of sc_network, each read as the charge that it moves from a stepped port into a
# held node. Every plate is driven as in phi2 (BS = 0, swap0), so that no plate floats and passes
# on the charge of its neighbours.
PHASE_ON = ("phi2", "phi2a", "ptat_1", "vbe_1", "swap0")
CHARGE_SETUPS = {
    "ptat": ("ve8", "vg1"),
    "vbe": ("ve1", "vg1"),
    "cal": ("cal_p", "vg1"),
    "int1": ("x1", "vg1"),
    "smp2": ("vcm", "vg2"),
    "int2": ("x2", "vg2"),
    "sum1": ("x1", "sum"),
    "sum2": ("x2", "sum"),
}
SWITCH_PINS = ("phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b ptat_1 ptat_1_b ptat_2 ptat_2_b "
               "vbe_1 vbe_1_b vbe_2 vbe_2_b swap0 swap0_b swap1 swap1_b rst rst_b").split()
CHARGE_FREQUENCY = 100e3   # far below the switches' corner, so the reading is the settled charge
# port levels near their operating points, V
PORT_LEVELS = {"ve1": 0.70, "ve8": 0.64, "cal_p": 0.66, "cal_n": 0.64, "vcm": 0.6, "x1": 0.6, "x2": 0.6}
HELD = ("vg1", "vg2", "sum", "ref")


@dataclass
class Blocks:
    temp: np.ndarray        # C
    vbe: np.ndarray         # V at ve1
    dvbe: np.ndarray        # V, ve1 less ve8
    core_current: np.ndarray  # A, both core branches
    ladder_temp: np.ndarray  # C, the coarser sweep of the ladder and the OTAs
    vcal_zero: np.ndarray   # V, cal_p less cal_n at trim word zero
    vcal_bits: np.ndarray   # V, (BITS, temps): V_CAL with one magnitude bit set, less vcal_zero
    vcal_negative: np.ndarray  # V, the word -127, for the polarity switch
    ota_gain: np.ndarray    # (2, ladder temps), V/V
    ota_offset: np.ndarray  # (2, ladder temps), V, input-referred
    node_conductance: tuple  # S at ve1 and ve8, at the corner's temperature
    node_capacitance: tuple  # F at ve1 and ve8
    capacitors: dict        # F, each group's moved charge for a 1 V step
    comparator_offset: float  # V, at vcm
    corner_temp: float


def ladder_sources(vdd):
    lines = [f"vt{k} t{k} 0 {{b{k}*{vdd}}}" for k in range(BITS)]
    lines.append(f"vsgn sgn 0 {{polarity*{vdd}}}")
    return lines


def supply(vdd):
    return [f"vsup vsup 0 {vdd}", "rsup vsup vdd 1", "csup vdd 0 100p"]


def sweep_deck(header, netlist, vdd, name):
    """DC temperature sweeps of bias, core, ladder and both OTAs, and the core's node impedance."""
    rin, rf = GAIN_RESISTORS
    params = " ".join(f"b{k}=0" for k in range(BITS))
    lines = [
        "* model block sweeps",
        f".include {header}",
        f".include {netlist}",
        f".param {params} polarity=0 drive=0",
        "",
        "* tighten the tolerance, because dVBE is the difference of two 0.7 V nodes",
        ".option reltol=1e-6 vntol=1e-9",
        "",
        "* supply through its pin",
        *supply(vdd),
        "",
        "* bias, core through a current probe, and the ladder",
        "xbias vdd 0 pbias pcasc nbias ncasc vcm loop loop ptat_bias",
        "vcore vdd core_vdd 0",
        "xcore core_vdd 0 pbias pcasc ve1 ve8 bipolar_core",
        "iac1 0 ve1 dc 0 ac 0",
        "iac8 0 ve8 dc 0 ac 0",
        *ladder_sources(vdd),
        "xtrim vdd 0 pbias pcasc t0 t1 t2 t3 t4 t5 t6 sgn cal_p cal_n trim_ladder",
        "",
        "* both OTAs as inverting amplifiers of gain 10 about vcm",
    ]
    for k in (1, 2):
        lines += [
            f"vd{k} d{k} vcm dc {{drive}}",
            f"rin{k} d{k} n{k} {rin:g}",
            f"rf{k} n{k} o{k} {rf:g}",
            f"xota{k} vdd 0 vcm n{k} o{k} nbias ncasc pbias pcasc folded_cascode",
            f"cl{k} o{k} 0 400f",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ve1) v(ve8) i(vcore) v(cal_p) v(cal_n) v(vcm) v(o1) v(o2)",
        "",
        "* sweep the temperature at word zero, each bit alone and -127, the OTAs driven both ways",
    ]
    for setting, bits, drive, temps in SETTINGS:
        for k in range(BITS):
            lines.append(f"alterparam b{k} = {bits.get(f'b{k}', 0)}")
        lines.append(f"alterparam polarity = {bits.get('polarity', 0)}")
        lines.append(f"alterparam drive = {drive * DRIVE:g}")
        lines += [
            "reset",
            f"dc temp {temps[0]:g} {temps[-1]:g} {temps[1] - temps[0]:g}",
            f"wrdata {name}_sweep_{setting}.txt v(ve1) v(ve8) i(vcore) v(cal_p) v(cal_n) v(vcm) v(o1) v(o2)",
            "destroy all",
        ]
    lines += [
        "",
        "* read the core's node impedance at the corner's temperature",
        "alterparam polarity = 0",
        *[f"alterparam b{k} = 0" for k in range(BITS)],
        "alterparam drive = 0",
        "reset",
        "alter @iac1[acmag] = 1",
        "ac lin 2 1k 10meg",
        f"wrdata {name}_node_ve1.txt v(ve1)",
        "destroy all",
        "alter @iac1[acmag] = 0",
        "alter @iac8[acmag] = 1",
        "ac lin 2 1k 10meg",
        f"wrdata {name}_node_ve8.txt v(ve8)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitor_deck(header, netlist, vdd):
    """Charge that each capacitor group moves for a 1 V step on its port, with the switches as in phi2."""
    pins = " ".join(SWITCH_PINS)
    lines = [
        "* model capacitors as moved charge",
        f".include {header}",
        f".include {netlist}",
        "",
        *supply(vdd),
        "",
        "* ports through their source impedance, virtual grounds held at vcm",
    ]
    for port, level in PORT_LEVELS.items():
        lines += [f"v{port} {port}_src 0 dc {level} ac 0", f"r{port} {port}_src {port} 1k"]
    for node in HELD:
        lines.append(f"v{node} {node} 0 dc {PORT_LEVELS['vcm']}")
    lines += ["", "* switch gates as in phi2"]
    for pin in SWITCH_PINS:
        on = pin in PHASE_ON or (pin.endswith("_b") and pin[:-2] not in PHASE_ON)
        lines += [f"v{pin} {pin}_src 0 dc {vdd if on else 0:g}", f"r{pin} {pin}_src {pin} 1k"]
    lines += [
        "",
        f"xsc vdd 0 ve1 ve8 cal_p cal_n vcm vg1 x1 vg2 x2 sum ref {pins} sc_network",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]
    ports = dict.fromkeys(port for port, _ in CHARGE_SETUPS.values())
    for port in ports:
        lines += [
            f"* step {port}",
            f"alter @v{port}[acmag] = 1",
            f"ac lin 1 {CHARGE_FREQUENCY:g} {CHARGE_FREQUENCY:g}",
        ]
        for group, (stepped, held) in CHARGE_SETUPS.items():
            if stepped == port:
                lines += [f"let cap_{group} = imag(i(v{held})/v({port}))/(2*pi*{CHARGE_FREQUENCY:g})",
                          f"print cap_{group}"]
        lines += ["destroy all", f"alter @v{port}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_deck(header, netlist, vdd):
    """Offset of the StrongARM at the bias's vcm, bisected after a 1 (a) and after a 0 (b)."""
    lines = [
        "* model latch offset",
        f".include {header}",
        f".include {netlist}",
        ".param dva=0 dvb=0",
        "",
        *supply(vdd),
        "xbias vdd 0 pbias pcasc nbias ncasc vcm loop loop ptat_bias",
        "",
        "* clock as in the phase generator, evaluating from 0.1 us + k 0.2 us",
        f"vclk clk_src 0 pulse({vdd} 0 0.1u 0.5n 0.5n 0.1u 0.2u)",
        "xclkinv clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1",
        "xclknor clk_b 0 0 0 vdd vdd latch_clk sky130_fd_sc_hd__nor2_1",
        "",
        "* decide +250 mV, trial a, -250 mV, trial b, from equal 200 fF nodes",
        "vinp inp_src vcm pwl(0 0.25 0.22u 0.25 0.221u {dva/2} 0.42u {dva/2} 0.421u -0.25 0.62u -0.25 0.621u {dvb/2})",
        "vinn inn_src vcm pwl(0 -0.25 0.22u -0.25 0.221u {-dva/2} 0.42u {-dva/2} 0.421u 0.25 0.62u 0.25 0.621u {-dvb/2})",
        "rinp inp_src inp 10k",
        "cinp inp 0 200f",
        "rinn inn_src inn 10k",
        "cinn inn 0 200f",
        "xlatch vdd 0 latch_clk inp inn outp outn strongarm_latch",
        "xoutp outp 0 0 vdd vdd s_n sky130_fd_sc_hd__inv_1",
        "xoutn outn 0 0 vdd vdd r_n sky130_fd_sc_hd__inv_1",
        "xsr vdd 0 s_n r_n q qb sr_latch",
        "xbs q 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2",
        "",
        ".control",
        "set num_threads=1",
        "save v(q) v(vdd)",
        "set lo_a = -50e-3",
        "set hi_a = 50e-3",
        "set lo_b = -50e-3",
        "set hi_b = 50e-3",
        "let step = 0",
        f"while step < {LATCH_STEPS}",
        "  let mid = ($lo_a + $hi_a)/2",
        "  set dv_a = \"$&mid\"",
        "  let mid = ($lo_b + $hi_b)/2",
        "  set dv_b = \"$&mid\"",
        "  alterparam dva = $dv_a",
        "  alterparam dvb = $dv_b",
        "  reset",
        "  tran 5n 0.8u",
        "  let half = mean(v(vdd))/2",
        "  meas tran q_one find v(q) at=0.29u",
        "  meas tran q_a find v(q) at=0.39u",
        "  meas tran q_zero find v(q) at=0.69u",
        "  meas tran q_b find v(q) at=0.79u",
        "  if q_one < half or q_zero > half",
        "    echo \"latch_error = 1\"",
        "  end",
        "  if q_a > half",
        "    set hi_a = $dv_a",
        "  else",
        "    set lo_a = $dv_a",
        "  end",
        "  if q_b > half",
        "    set hi_b = $dv_b",
        "  else",
        "    set lo_b = $dv_b",
        "  end",
        "  destroy all",
        "  let step = step + 1",
        "end",
        "let offset = ($lo_a + $hi_a + $lo_b + $hi_b)/4",
        "echo \"latch_offset_v = $&offset\"",
        "echo \"latch_bracket = $lo_a $hi_a $lo_b $hi_b\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(path, names):
    """Columns of a wrdata file with a header of vector names."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    text = path.read_text().split("\n")
    header = text[0].split()
    try:
        data = np.loadtxt(text[1:], ndmin=2)
    except ValueError as problem:
        raise ValueError(f"{path} has a line that is not numbers: {problem}") from None
    columns = {}
    for name in names:
        if name not in header:
            raise ValueError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def read_capacitors(log):
    """Each capacitor group's moved charge per volt from the charge deck's log."""
    capacitors = {}
    for line in log.splitlines():
        text = line.strip()
        if not text.startswith("cap_"):
            continue
        name, _, value = text.partition("=")
        group = name.strip()[4:]
        if group not in CHARGE_SETUPS:
            raise ValueError(f"unknown capacitor line {line!r}")
        try:
            capacitors[group] = float(value)
        except ValueError:
            raise ValueError(f"capacitor line {line!r} has no number") from None
        if not capacitors[group] > 0:
            raise ValueError(f"capacitor group {group} moved {capacitors[group]} F, not a positive charge")
    short = [group for group in CHARGE_SETUPS if group not in capacitors]
    if short:
        raise ValueError(f"the log lacks capacitors of {', '.join(short)}")
    return capacitors


def alpha_error(extracted, schematic):
    """C_PTAT/Cu of the drawn network less that of the schematic, from two capacitor readings."""
    ratios = []
    for reading in (extracted, schematic):
        if not (reading.get("ptat", 0) > 0 and reading.get("vbe", 0) > 0):
            raise ValueError(f"a reading lacks a positive ptat or vbe charge: {reading}")
        ratios.append(reading["ptat"] / reading["vbe"])
    return ratios[0], ratios[1], ratios[0] - ratios[1]


def read_latch(log):
    """The latch offset and its brackets from the bisection's log."""
    offset = None
    bracket = None
    for line in log.splitlines():
        text = line.strip()
        if text.startswith("latch_offset_v ="):
            offset = float(text.split("=", 1)[1])
        elif text.startswith("latch_bracket ="):
            bracket = [float(value) for value in text.split("=", 1)[1].split()]
        elif text.startswith("latch_error"):
            raise ValueError("the latch's decisions at +-250 mV are wrong")
    if offset is None or bracket is None or len(bracket) != 4:
        raise ValueError("the log has no latch offset")
    if min(bracket) <= -0.05 + 1e-9 or max(bracket) >= 0.05 - 1e-9:
        raise ValueError(f"the latch offset is outside +-50 mV ({bracket})")
    return offset


def node_admittance(path, node):
    """Conductance and capacitance at a node driven by a 1 A AC current, from its 1 kHz and 10 MHz points."""
    table = read_table(path, ["frequency", f"v({node})", ])
    # wrdata of a complex vector writes real and imaginary parts in two columns
    raw = np.loadtxt(Path(path).read_text().split("\n")[1:], ndmin=2)
    frequency = raw[:, 0]
    impedance = raw[:, 1] + 1j * raw[:, 2]
    admittance = 1.0 / impedance
    conductance = float(admittance[0].real)
    capacitance = float(admittance[-1].imag / (2 * np.pi * frequency[-1]))
    if not (conductance > 0 and capacitance > 0):
        raise ValueError(f"{path}: the node {node} has conductance {conductance} and capacitance {capacitance}")
    del table
    return conductance, capacitance


def collect(folder, name, capacitor_log, latch_log, corner_temp):
    folder = Path(folder)
    names = ["temp-sweep", "v(ve1)", "v(ve8)", "i(vcore)", "v(cal_p)", "v(cal_n)", "v(vcm)", "v(o1)", "v(o2)"]
    sweeps = {}
    for setting, _, _, temps in SETTINGS:
        sweeps[setting] = read_table(folder / f"{name}_sweep_{setting}.txt", names)
        found = sweeps[setting]["temp-sweep"]
        if found.shape != temps.shape or not np.allclose(found, temps):
            raise ValueError(f"{name}_sweep_{setting}.txt does not hold the sweep's {temps.size} temperatures")

    zero = sweeps["zero_up"]
    vcal = {setting: table["v(cal_p)"] - table["v(cal_n)"] for setting, table in sweeps.items()}
    vcal_zero = vcal["ladder_zero"]
    bits = np.array([vcal[f"bit{k}"] - vcal_zero for k in range(BITS)])

    # out - vcm = -(rf/rin)*(drive + offset)*A/(A + 1 + rf/rin), from both drives on the coarse points
    ratio = GAIN_RESISTORS[1] / GAIN_RESISTORS[0]
    up, down = sweeps["zero_up"], sweeps["zero_down"]
    gains, offsets = [], []
    for k in (1, 2):
        out_up = (up[f"v(o{k})"] - up["v(vcm)"])[::2]
        out_down = down[f"v(o{k})"] - down["v(vcm)"]
        closed = -(out_up - out_down) / (2 * DRIVE)
        if np.any(closed <= 0) or np.any(closed >= ratio):
            raise ValueError(f"OTA{k}'s closed-loop gain {closed} is outside 0 to {ratio:g}")
        gains.append(closed * (1 + ratio) / (ratio - closed))
        offsets.append(-(out_up + out_down) / 2 / closed)

    g1, c1 = node_admittance(folder / f"{name}_node_ve1.txt", "ve1")
    g8, c8 = node_admittance(folder / f"{name}_node_ve8.txt", "ve8")
    return Blocks(temp=TEMPS.copy(), vbe=zero["v(ve1)"], dvbe=zero["v(ve1)"] - zero["v(ve8)"],
                  core_current=zero["i(vcore)"], ladder_temp=LADDER_TEMPS.copy(), vcal_zero=vcal_zero,
                  vcal_bits=bits, vcal_negative=vcal["negative"], ota_gain=np.array(gains),
                  ota_offset=np.array(offsets), node_conductance=(g1, g8), node_capacitance=(c1, c8),
                  capacitors=read_capacitors(capacitor_log), comparator_offset=read_latch(latch_log),
                  corner_temp=corner_temp)


def run_session(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or "Error" in log or "error:" in log.lower():
        raise ValueError(f"the block simulation failed, see {folder / (name + '.log')}")
    return log


def simulate(folder, header, netlist, vdd, corner_temp, name="blocks", report=print):
    """Run the three block sessions in folder and read them back; raises ValueError when one fails."""
    folder = Path(folder)
    report(f"sweeping bias, core, ladder and OTAs at {vdd:g} V")
    run_session(folder, f"{name}_sweeps", sweep_deck(header, netlist, vdd, name))
    report("reading the sampling network's capacitors")
    capacitor_log = run_session(folder, f"{name}_capacitors", capacitor_deck(header, netlist, vdd))
    report("bisecting the latch offset")
    latch_log = run_session(folder, f"{name}_latch", latch_deck(header, netlist, vdd))
    return collect(folder, name, capacitor_log, latch_log, corner_temp)
