# Whole-sensor transient

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leitho import fast_mode, fit, kit, measure, model_run  # noqa: E402

PERIOD = 1e-6
EDGE = 2e-9

# Gear at reltol 1e-4, because at 3e-4 the slave latch of a kit flip-flop can flip in one time step
# while its clock holds, and a 1.3 ns pulse on rst then resets both integrators. The tighter
# tolerance adds time points only in the 12 ns after each clock edge, and the 20 ns step limit gives
# most of them back between the edges, where the circuit only settles.
RELTOL = 1e-4
MAX_STEP = 20e-9

# the registers of CHOP, RESET_N and the input exchange, and the SR latch, saved in every run
SEQUENCE = ("xdut.xmod.xphase.chop_r", "xdut.xmod.rst_b", "xdut.xmod.swap", "xdut.xmod.q")


def env(name):
    return kit.signoff_env("sensor", name)


def pulse_train(name, node, vdd):
    """Clock pin: 50% duty from the first clock, high in the first half (phi1)."""
    return (f"v{name} {name}_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})\n"
            f"r{name} {name}_src {node} 100\n")


def deck(header, netlist, vdd, clocks, probes=(), name="sensor", reltol=RELTOL, max_step=MAX_STEP, word=0):
    half = clocks // 2
    # reset clock 0, reading clocks 1..clocks; CHOP flips in the middle of phi2 of reading clock half-1
    chop_at = (1 + half - 1) * PERIOD + 0.75 * PERIOD
    reset_at = 0.75 * PERIOD
    stop = (clocks + 1) * PERIOD
    trims = " ".join(f"trim{k}" for k in range(8))
    lines = [
        "* whole sensor",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuit' / 'modulator.spice'}",
        f".include {ROOT / 'circuit' / 'leitho.spice'}",
        "",
        "* supply through its pin",
        f"vsup vsup 0 {vdd}",
        "rsup vsup vdd 1",
        "csup vdd 0 100p",
        "",
        "* clock, reset and chop pins",
        pulse_train("clk", "clk", vdd).rstrip(),
        f"vrst rst_src 0 pwl(0 0 {reset_at} 0 {reset_at + EDGE} {vdd})",
        "rrst rst_src reset_n 100",
        f"vchop chop_src 0 pwl(0 0 {chop_at} 0 {chop_at + EDGE} {vdd})",
        "rchop chop_src chop 100",
        "",
        f"* trim word {word}",
    ]
    for k in range(8):
        lines.append(f"rtrim{k} trim{k} {'vdd' if word >> k & 1 else 0} 100")
    lines += [
        "",
        f"xdut vdd 0 clk reset_n chop {trims} bs leitho",
        "cbs bs 0 50f",
        "",
        "* start the SR latch from a decision, not from its balance point",
        ".ic v(xdut.xmod.q)=0",
        "",
        f".option method=gear reltol={reltol:g}",
        "",
        ".control",
        "set num_threads=1",
        "save v(bs) i(vsup)" + "".join(f" v({node})" for node in SEQUENCE + tuple(probes)),
        f"tran 2n {stop:.6e} 0 {max_step:.6e}",
        "rusage tranpoints traniter",
        "",
        "* print times to 15 digits, since a step at an edge can be shorter than 10 digits resolve",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(bs) i(vsup)" + "".join(f" v({node})" for node in SEQUENCE + tuple(probes)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sequence_faults(t, columns, vdd, clocks):
    """Register and decision upsets in a run of deck(): columns are the SEQUENCE traces in order.

    RESET_N is registered in clock 1, CHOP in clock half + 1 and the exchange one clock later. The
    exchange register powers up in either state and is cleared in clock 1, so it is checked from
    the end of that clock's edges.
    """
    chop_r, rst_b, swap, q = columns
    half = clocks // 2
    start = 0.1 * PERIOD
    faults = measure.register_faults("rst_b", t, rst_b, vdd / 2, PERIOD, 1, start)
    faults += measure.register_faults("chop_r", t, chop_r, vdd / 2, PERIOD, half + 1, start)
    faults += measure.register_faults("swap", t, swap, vdd / 2, PERIOD, half + 2 if half + 2 <= clocks else None,
                                      1.1 * PERIOD)
    faults += measure.decision_faults(t, q, vdd / 2, PERIOD)
    return faults


def read_run(path, vdd, clocks, extra=0):
    """Time, BS, supply current and any extra probes of a run of deck(), with its sequence checked."""
    columns = measure.read_columns(path, 3 + len(SEQUENCE) + extra)
    faults = sequence_faults(columns[0], columns[3:3 + len(SEQUENCE)], vdd, clocks)
    if faults:
        raise ValueError(f"{path}: the run is void, because " + "; ".join(faults))
    return (*columns[:3], *columns[3 + len(SEQUENCE):])


def dc_deck(header, netlist, vdd):
    lines = [
        "* bias and core operating point",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vsup vsup 0 {vdd}",
        "rsup vsup vdd 1",
        "xbias vdd 0 pbias pcasc nbias ncasc vcm loop loop ptat_bias",
        "xcore vdd 0 pbias pcasc ve1 ve8 bipolar_core",
        "",
        ".control",
        "set num_threads=1",
        "save v(ve1) v(ve8)",
        "op",
        "let dvbe = v(ve1) - v(ve8)",
        "echo \"vbe_v = $&v(ve1)\"",
        "echo \"dvbe_v = $&dvbe\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dc_prediction(folder, header, netlist, vdd):
    """VBE and dVBE of the bias and core alone, solved at the bench's corner."""
    (folder / "sensor_dc.sp").write_text(dc_deck(header, netlist, vdd))
    run = subprocess.run(["ngspice", "-b", "sensor_dc.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "sensor_dc.log").write_text(log)
    values = {}
    for line in log.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) >= 2 and fields[0] in ("vbe_v", "dvbe_v"):
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                sys.exit(f"sensor: unreadable line in {folder / 'sensor_dc.log'}: {line!r}")
    if run.returncode != 0 or "Error" in log or set(values) != {"vbe_v", "dvbe_v"}:
        sys.exit(f"sensor: the operating point failed, see {folder / 'sensor_dc.log'}")
    return values["vbe_v"], values["dvbe_v"]


def model_reading(folder, header, netlist, vdd, temp, clocks, word=0):
    print(f"reading the model at {env('SIGNOFF_CORNER')}, {temp:g} C, word {word}")
    try:
        image, _ = model_run.prepare(folder, header, netlist, vdd, temp, "blocks",
                                     f"written by benches/sensor.py from the block simulations of {env('SIGNOFF_CORNER')}")
        _, readings = model_run.simulate(image, [f"+word={word}", f"+temp={temp}"], "model_reading.log")
    except ValueError as problem:
        sys.exit(f"sensor: {problem}")
    if len(readings) != 1 or len(readings[0].bits) != clocks:
        sys.exit(f"sensor: the model gave {len(readings)} readings, not one of {clocks} clocks")
    return readings[0]


def clock_count(text):
    try:
        clocks = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of clocks") from None
    if clocks < 4 or clocks % 2:
        raise argparse.ArgumentTypeError(f"a reading needs an even number of at least 4 clocks, not {clocks}")
    return clocks


def trim_word(text):
    try:
        word = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if not 0 <= word <= 255:
        raise argparse.ArgumentTypeError(f"a trim word is 0 to 255, not {word}")
    return word


def arguments(argv=None):
    """The bench's options; LEITHO_CLOCKS and LEITHO_WORD set a study run's clocks and trim word
    when --clocks and --word are not given."""
    parser = argparse.ArgumentParser(prog="python3 benches/sensor.py")
    parser.add_argument("--clocks", type=clock_count, help="reading clocks after the reset clock (default 256)")
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="transient step limit in s")
    parser.add_argument("--word", type=trim_word, help="trim word on TRIM[7:0] (default 0)")
    args = parser.parse_args(argv)
    if args.word is None:
        try:
            args.word = trim_word(os.environ.get("LEITHO_WORD", "0"))
        except argparse.ArgumentTypeError as problem:
            parser.error(f"LEITHO_WORD: {problem}")
    if args.clocks is None:
        try:
            args.clocks = clock_count(os.environ.get("LEITHO_CLOCKS", "256"))
        except argparse.ArgumentTypeError as problem:
            parser.error(f"LEITHO_CLOCKS: {problem}")
    if not (0 < args.reltol < 1e-2 and 0 < args.max_step <= PERIOD / 10):
        parser.error(f"reltol {args.reltol:g} or step limit {args.max_step:g} s is out of range")
    return args


def main(argv=None):
    args = arguments(argv)
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    clocks = args.clocks
    try:
        reading = fit.load_reading()
    except OSError as problem:
        sys.exit(f"sensor: the reading fit cannot be read: {problem}")
    except ValueError as problem:
        sys.exit(f"sensor: {problem}")

    print(f"solving the bias and core operating point at {env('SIGNOFF_CORNER')}")
    vbe, dvbe = dc_prediction(folder, header, netlist, vdd)
    print(f"vbe_v = {vbe:.6f}")
    print(f"dvbe_mv = {dvbe * 1e3:.5f}")

    # the model over the same window, from block simulations at this corner
    # Its testbench reads 256 clocks, so a shortened study run gets no agreement figure.
    model_readings = None
    if clocks != 256:
        print(f"no model reading for a {clocks}-clock run, since the model reads 256 clocks")
    else:
        model_readings = model_reading(folder, header, netlist, vdd, temp, clocks, args.word)

    print(f"writing the sensor deck for {clocks} clocks at {env('SIGNOFF_CORNER')}, word {args.word}, "
          f"reltol {args.reltol:g} with a {args.max_step * 1e9:g} ns step limit")
    (folder / "sensor.sp").write_text(deck(header, netlist, vdd, clocks, reltol=args.reltol, max_step=args.max_step,
                                           word=args.word))
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "sensor.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sensor.log").write_text(run.stdout + run.stderr)
    log = run.stdout + run.stderr
    if run.returncode != 0 or "Error" in log or "Transient op" in log or "interrupted" in log:
        sys.exit(f"sensor: ngspice failed, see {folder / 'sensor.log'}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime
    iterations = re.search(r"Transient iterations\s*=\s*(\d+)", log)
    print(f"ngspice took {time.time() - started:.0f} s, {cpu:.0f} s of CPU and "
          f"{iterations.group(1) if iterations else 'an unlogged number of'} Newton iterations")

    try:
        t, bs, isup = read_run(folder / "sensor.txt", vdd, clocks)
    except (OSError, ValueError) as problem:
        sys.exit(f"sensor: {problem}")

    # the decision used in phi2 of reading clock k is on BS in the middle of that phi2
    bits = measure.decisions(t, bs, PERIOD, 1, clocks, vdd / 2)
    mu = measure.sinc2_mean(bits)
    try:
        dc_mu = measure.dc_mu(vbe, dvbe, reading.alpha)
    except ValueError as problem:
        sys.exit(f"sensor: {problem}")
    value = reading.corrected(mu)
    linear = reading.linear(mu)
    predicted = reading.corrected(dc_mu)
    # supply current over the reading, after the reset clock
    idd = -measure.mean_current(t, isup, PERIOD, (clocks + 1) * PERIOD)

    print("bitstream: " + "".join(str(b) for b in bits))
    print(f"mu = {mu:.6f}")
    print(f"counts = {mu * fast_mode.counts_per_unit(clocks):.0f}")
    print(f"reading_c = {value:.4f}")
    print(f"reading_linear_c = {linear:.4f}")
    print(f"error_c = {value - temp:.4f}")
    print(f"error_linear_c = {linear - temp:.4f}")
    # The operating point holds no V_CAL, so it predicts the reading at word zero alone.
    if args.word == 0:
        print(f"dc_reading_c = {predicted:.4f}")
        print(f"transient_less_dc_c = {value - predicted:.4f}")
        print(f"transient_less_dc_linear_c = {linear - reading.linear(dc_mu):.4f}")
    else:
        print(f"no DC prediction at word {args.word}, since the operating point holds no V_CAL")
    if model_readings is not None:
        print(f"model_mu = {model_readings.mu:.6f}")
        print("model bitstream: " + model_readings.bits)
        print(f"agreement_c = {reading.corrected(model_readings.mu) - value:.4f}")
        print(f"agreement_linear_c = {reading.linear(model_readings.mu) - linear:.4f}")
    print(f"idd_ua = {idd * 1e6:.3f}")


if __name__ == "__main__":
    main()
