"""Datasheet"""

import argparse
import csv
import fnmatch
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from leitho import curves, fit, reader_fit

CONFIGS = ("signoff/leitho.toml", "signoff/core.toml", "signoff/sc_network.toml", "signoff/folded_cascode.toml",
           "signoff/ptat_bias.toml", "signoff/trim_ladder.toml", "signoff/strongarm_latch.toml",
           "signoff/input_exchange.toml", "signoff/sr_latch.toml")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")
PARENTHESES = re.compile(r"\(([^()]*)\)")
STATISTIC = re.compile(r"^(\w+) of (\d+) samples$")
SAMPLE = re.compile(r"^sample \d+$")
UNITS = {"degC": "C", "deg": "deg"}
LARGEST_PLOT = 100_000
# each drawn block's picture and its caption
DRAWN_PLOTS = (("doc/plots/bipolar_core.png", "drawn core"),
               ("doc/plots/sc_network.png", "drawn switched-capacitor network"),
               ("doc/plots/folded_cascode.png", "drawn OTA"),
               ("doc/plots/ptat_bias.png", "drawn PTAT bias"),
               ("doc/plots/trim_ladder.png", "drawn trim ladder"),
               ("doc/plots/strongarm_latch.png", "drawn StrongARM latch"),
               ("doc/plots/input_exchange.png", "drawn input exchange"),
               ("doc/plots/sr_latch.png", "drawn SR latch"))

INTRO = """\
leitho is a trimmed BJT temperature sensor for a SKY130 radio transceiver. It is specified to read the
die temperature from -40 to 105 C within +-3.0 C after one trim at 30 C, from 1.62 to 1.98 V with a
1 MHz clock. A PTAT bias drives a 1:8 pnp_05v5 core, and a second-order single-bit CIFF switched-capacitor
modulator balances the charge of alpha·dVBE against that of VBE + V_CAL, so the mean mu of the
bitstream BS gives the temperature as T = A·mu + B. V_CAL comes from a binary-weighted res_high_po
ladder fed by a copy of the PTAT current, and the trim word sets it with its sign.

The sensor logic sits beside the macro. During production trim its trim controller drives RESET_N,
CHOP and TRIM from the bitstream, runs an eight-step search of 8,192-clock counts toward the code that
the tester writes for its known temperature, and leaves the best word on its fuse pins. In use, its
temperature reader reads the bitstream in a precise or a fast mode into a temperature word and an
over-temperature flag for the radio.
"""

MACRO_PINS = (
    ("VDD, VSS", "supply", "1.62 to 1.98 V"),
    ("CLK", "in", "1 MHz clock, phi1 while high and phi2 while low"),
    ("RESET_N", "in", "held low for one clock to clear both integrators before a reading"),
    ("CHOP", "in", "toggled at the middle of a reading"),
    ("TRIM[6:0]", "in", "trim magnitude"),
    ("TRIM[7]", "in", "trim sign, which exchanges the calibration nodes"),
    ("BS", "out", "bitstream, 1 when the VBE and calibration branch is selected"),
)

LOGIC_PINS = (
    ("clk", "in", "the macro's 1 MHz clock"),
    ("rst_n", "in", "asynchronous reset, active low"),
    ("select", "in", "0 gives the macro's pins to the trim controller, 1 to the reader; they move only while no trim runs"),
    ("fused[7:0]", "in", "the trim word from the fuses, on TRIM except during a trim"),
    ("start", "in", "starts a trim while select is 0"),
    ("target[13:0]", "in", "count that the tester writes for its known temperature, round(8192·(T - B)/A)"),
    ("fuse[7:0]", "out", "the tested word whose count came nearest the target"),
    ("done", "out", "asserted when the search has ended"),
    ("error", "out", "asserted when the target is above 8192, with the trim word left at zero"),
    ("fast", "in", "1 for fast readings, 0 for precise ones, taken at the start of each reading"),
    ("threshold[15:0]", "in", "signed, in 1/16 C, the word at or above which hot is set"),
    ("hysteresis[7:0]", "in", "in 1/16 C, how far below threshold a word must fall to clear hot"),
    ("temp[15:0]", "out", "signed temperature word in 1/16 C, zero after reset"),
    ("temp_fast", "out", "1 when the word on temp came from a fast reading"),
    ("valid", "out", "high for one clock with each new word"),
    ("hot", "out", "the over-temperature flag, low after reset"),
    ("bs", "in", "the macro's BS"),
    ("chop, reset_n, trim[7:0]", "out", "drive the macro's CHOP, RESET_N and TRIM"),
)

# rows that give each mode's accuracy
MODE_ROWS = {"precise": "trim_error_corrected", "fast": "fast_reading_error"}
FAST_RECORD = "fast_mode.txt"


def load_config(path, root):
    """Corners, rows, benches and laid-out cells of a configuration and the files that it includes."""
    path = Path(path)
    config = {"name": None, "corners": [], "rows": [], "benches": {}, "layout_cells": set()}

    def read(file, top):
        full = Path(root) / file
        try:
            data = tomllib.loads(full.read_text())
        except (OSError, tomllib.TOMLDecodeError) as problem:
            raise ValueError(f"can't read the configuration {file}: {problem}") from None
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(included, False)
        if top:
            config["name"] = data.get("name", Path(file).stem)
        config["corners"] += data.get("corner", [])
        config["rows"] += data.get("spec", [])
        for bench in data.get("bench", []):
            config["benches"][bench["name"]] = bench
        library = data.get("library", {})
        if "layout" in library:
            config["layout_cells"].update(library.get("cells", []))
        config["layout_cells"].update(cell["name"] for cell in data.get("cell", []) if "layout" in cell)

    read(path, True)
    if not config["corners"]:
        raise ValueError(f"{path} names no corner")
    return config


def read_table(path):
    """Lines of a spec/table.md, as dictionaries by column."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise ValueError(f"{path}: {line!r} is not a table line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or tuple(cells(lines[0])) != TABLE_COLUMNS:
        raise ValueError(f"{path}: the header is not | {' | '.join(TABLE_COLUMNS)} |")
    if any(set(cell) - set("-:") for cell in cells(lines[1])):
        raise ValueError(f"{path}: the second line is not the header's rule")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = cells(line)
        if len(fields) != len(TABLE_COLUMNS):
            raise ValueError(f"{path}: line {number} has {len(fields)} cells, not {len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, fields)))
    return rows


def read_values(path):
    """Lines of a spec/values.csv, with the value as a number."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != VALUE_COLUMNS:
            raise ValueError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
        values = []
        for number, line in enumerate(reader, start=2):
            if None in line or None in line.values():
                raise ValueError(f"{path}: line {number} does not have {len(VALUE_COLUMNS)} fields")
            try:
                line["value"] = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: line {number}, value {line['value']!r} is not a number") from None
            values.append(line)
    return values


def read_commit(folder, table):
    """The commit recorded beside a run's tables, which must be newer than them."""
    record = Path(folder) / "commit"
    if not Path(table).is_file():
        raise ValueError(f"{table} does not exist; make signoff and make layout leave the tables")
    if not record.is_file():
        raise ValueError(f"{record} does not exist, so the run that left {folder} is unknown")
    commit = record.read_text().strip()
    if not COMMIT.match(commit):
        raise ValueError(f"{record} holds {commit!r}, not a commit hash")
    if record.stat().st_mtime < Path(table).stat().st_mtime:
        raise ValueError(f"{record} is older than {table}, so it names an earlier run")
    return commit


def check_inputs(report, commit, show):
    """Match the run's tracked inputs against the recorded commit; show(commit, path) gives its bytes."""
    report = Path(report)
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise ValueError(f"can't read the inputs of {report}: {problem}") from None
    checked = 0
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        content = show(commit, path)
        if content is None:
            raise ValueError(f"{report}: input {path} is not in commit {commit}")
        if hashlib.sha256(content).hexdigest() != digest:
            raise ValueError(f"{report}: input {path} differs from commit {commit}, so the record names another tree")
        checked += 1
    return checked


def git_show(root):
    def show(commit, path):
        result = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{path}"], capture_output=True)
        return result.stdout if result.returncode == 0 else None
    return show


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def is_pending(keys, config, row):
    return any(fnmatch.fnmatchcase(f"{config}:spec:{row}", key) for key in keys)


def spice_lines(path):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    logical = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            logical.append(line.strip())
    return logical


def instances(path, root, top, definitions):
    """Subcircuits instantiated at the top of a deck and in each definition, through its includes."""
    current = None
    for line in spice_lines(path):
        words = line.split()
        head = words[0].lower()
        if head in (".include", ".inc") and len(words) > 1:
            name = words[1].strip("'\"")
            candidates = [Path(root) / name, Path(path).parent / name]
            found = next((candidate for candidate in candidates if candidate.is_file()), None)
            if found is None:
                raise ValueError(f"{path} includes {name}, which is not in the project")
            instances(found, root, top, definitions)
        elif head == ".subckt" and len(words) > 1:
            current = words[1]
            definitions.setdefault(current, set())
        elif head == ".ends":
            current = None
        elif head[0] == "x":
            target = [word for word in words[1:] if "=" not in word][-1:]
            (definitions[current] if current else top).update(target)


def deck_cells(path, names, root):
    """Cells of a list that a deck instantiates, directly or inside the parents that it includes."""
    top, definitions = set(), {}
    instances(path, root, top, definitions)
    used, stack = set(), list(top)
    while stack:
        name = stack.pop()
        if name not in used:
            used.add(name)
            stack += definitions.get(name, ())
    return used & set(names)


def row_cells(row, config, root):
    """Laid-out cells that a row's figure is simulated with."""
    laid_out = config["layout_cells"]
    used = {row["cell"]} & laid_out if "cell" in row else set()
    bench = config["benches"].get(row["figure"].split(".")[0])
    if bench:
        if "deck" in bench:
            deck = Path(root) / bench["deck"]
            if not deck.is_file():
                raise ValueError(f"bench {bench['name']} has no deck at {bench['deck']}")
            used |= deck_cells(deck, laid_out, root)
        cells = bench.get("cell", [])
        used |= set([cells] if isinstance(cells, str) else cells) & laid_out
    return used


def source(row, netlists, laid_out):
    """Model, schematic or extracted layout, from the about text or else from the tables."""
    base = None
    for words in reversed(PARENTHESES.findall(row.get("about", ""))):
        words = words.lower()
        if "model" in words:
            base = "model"
        elif "extracted" in words:
            base = "extracted layout"
        elif "schematic" in words or "transistors" in words:
            base = "schematic"
        if base:
            break
    if base is None:
        kinds = sorted({"extracted layout" if netlist == "layout" else netlist for netlist in netlists})
        base = ", ".join(kinds) if kinds else "no figure yet"
    if base == "schematic" and laid_out:
        base += ", with the extracted " + ", ".join(sorted(laid_out))
    return base


def number(value):
    return f"{value:.4g}"


def figure_cell(values):
    """One corner's figure, its statistic, or the span of its samples."""
    if len(values) == 1:
        value, qualifier = values[0]
        match = STATISTIC.match(qualifier)
        if match:
            return f"{number(value)} ({match.group(1)} of {match.group(2)})"
        return f"{number(value)} ({qualifier})" if qualifier else number(value)
    least = min(value for value, _ in values)
    greatest = max(value for value, _ in values)
    kind = "samples" if all(SAMPLE.match(qualifier) for _, qualifier in values) else "runs"
    return f"{number(least)} to {number(greatest)} ({len(values)} {kind})"


def limit(row):
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    suffix = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {row['min']:g}{suffix}"
        return f"{row['min']:g} to {row['max']:g}{suffix}"
    if "min" in row:
        return f"at least {row['min']:g}{suffix}"
    if "max" in row:
        return f"at most {row['max']:g}{suffix}"
    return "none"


def status(line, pending):
    """Pass, fail or pending from the table's own word."""
    word = line["Status"]
    stretch = "(stretch)" in word
    if word.startswith("met"):
        result = "pass"
    elif word.startswith("missed"):
        result = "fail, listed as pending" if pending else "fail"
    elif word.startswith("not measured"):
        result = "pending" if pending or stretch else "fail, not measured"
    elif word.startswith("measured"):
        result = "printed"
    else:
        raise ValueError(f"the status {word!r} is not one that the datasheet knows")
    return result + (" (stretch)" if stretch else "")


def results(config, folder, pending, root):
    """Every row of a configuration with its figures, status and source."""
    table_path = Path(folder) / "spec" / "table.md"
    table = read_table(table_path)
    values = read_values(Path(folder) / "spec" / "values.csv")
    rows = config["rows"]
    if len(table) != len(rows):
        raise ValueError(f"{table_path} has {len(table)} rows and {config['name']} has {len(rows)}, "
                         "so the tables come from another version of the configuration")
    corners = [corner["name"] for corner in config["corners"]]
    names = {row["name"] for row in rows}
    for line in values:
        if line["row"] not in names:
            raise ValueError(f"{folder}/spec/values.csv holds row {line['row']}, which {config['name']} lacks")

    result = []
    for row, line in zip(rows, table):
        if line["Row"] != row.get("about", row["name"]):
            raise ValueError(f"{table_path} reads {line['Row']!r} where row {row['name']} is expected")
        figures = {corner: [] for corner in corners}
        netlists = set()
        for value in values:
            if value["row"] != row["name"]:
                continue
            where = value["where"]
            corner = re.split(r"[ ,]", where, maxsplit=1)[0]
            if corner not in figures:
                raise ValueError(f"{folder}/spec/values.csv puts row {row['name']} at {where}, not a corner")
            figures[corner].append((value["value"], where[len(corner):].lstrip(" ,")))
            netlists.add(value["netlist"])
        state = status(line, is_pending(pending, config["name"], row["name"]))
        cells = {}
        for corner in corners:
            if figures[corner]:
                cells[corner] = figure_cell(figures[corner])
            else:
                judged = corner in row.get("corners", corners)
                cells[corner] = "pending" if state.startswith("pending") and judged else "not judged"
        result.append({
            "name": row["name"],
            "about": row.get("about", ""),
            "limit": limit(row),
            "figures": cells,
            "status": state,
            "source": source(row, netlists, row_cells(row, config, root)),
        })
    return result


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text) + "\n"


def corner_table(corners):
    lines = []
    for corner in corners:
        passives = corner.get("res", "nominal")
        lines.append((corner["name"], corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                      passives if corner.get("cap", "nominal") == passives else f"{passives} R, {corner['cap']} C"))
    return markdown_table(("corner", "process", "supply", "temperature", "resistors and capacitors"), lines)


def results_table(config, rows, commit):
    corners = [corner["name"] for corner in config["corners"]]
    header = ("row", "limit", *corners, "status", "source", "run")
    lines = [(f"`{row['name']}`: {row['about']}" if row["about"] else f"`{row['name']}`", row["limit"],
              *[row["figures"][corner] for corner in corners], row["status"], row["source"], commit)
              for row in rows]
    return markdown_table(header, lines)


def plot_trim(sweeps, corners, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = dict(zip(corners, ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange")))
    figure, axes = plt.subplots(1, 3, figsize=(11.0, 3.4), sharex=True)
    panels = ((axes[0], "error_after_c", "after trim"), (axes[1], "error_after_corrected_c", "after trim, corrected reading"),
              (axes[2], "error_before_c", "before trim"))
    for axis, key, title in panels:
        for corner in corners:
            chosen = [sweep for (name, _), sweep in sorted(sweeps.items()) if name == corner]
            for index, sweep in enumerate(chosen):
                axis.plot(sweep["temp_c"], sweep[key], color=colours.get(corner, "grey"), linewidth=0.6,
                          label=corner if index == 0 else None)
        axis.set_title(f"error {title}", fontsize=9)
        axis.set_xlabel("die temperature (C)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    for bound in (-3.0, 3.0):
        axes[0].axhline(bound, color="black", linestyle="--", linewidth=0.8)
        axes[1].axhline(bound, color="black", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("reading less temperature (C)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle(run.replace("`", ""), fontsize=8)
    # 60 curves a panel, so a lower resolution keeps the picture small
    return save(figure, plt, path, dpi=64)


def plot_loop(loops, corners, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = dict(zip(corners, ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange")))
    styles = {"phi1": "-", "phi2": "--"}
    figure, axes = plt.subplots(2, 1, figsize=(7.0, 5.0), sharex=True)
    for corner, setup in [(corner, setup) for corner in corners for setup in curves.LOOP_SETUPS]:
        curve = loops[(corner, setup)]
        options = {"color": colours.get(corner, "grey"), "linestyle": styles[setup], "linewidth": 0.9}
        axes[0].semilogx(curve["frequency_hz"], curve["magnitude_db"], label=f"{corner}, {setup}", **options)
        axes[1].semilogx(curve["frequency_hz"], curve["phase_deg"], **options)
    axes[0].axhline(0, color="black", linewidth=0.6)
    axes[1].axhline(-180, color="black", linewidth=0.6)
    axes[0].set_ylabel("loop gain (dB)", fontsize=8)
    axes[1].set_ylabel("phase (deg)", fontsize=8)
    axes[1].set_xlabel("frequency (Hz)", fontsize=8)
    axes[0].legend(fontsize=7, ncol=3)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
        axis.tick_params(labelsize=7)
    figure.suptitle(run.replace("`", ""), fontsize=8)
    return save(figure, plt, path)


def save(figure, plt, path, dpi=90):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=dpi)
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_PLOT:
        raise ValueError(f"{path} is {size // 1000} kB, above the {LARGEST_PLOT // 1000} kB allowed")
    return size


def last_commit(root, path):
    result = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h", "--", path],
                            capture_output=True, text=True)
    commit = result.stdout.strip()
    if result.returncode != 0 or not commit:
        raise ValueError(f"{path} has no commit, so the run that rendered it is unknown")
    return commit


def gather(root, tables, runs, configs, show):
    """Read every recorded input, failing on the first that is missing or garbled."""
    pending = read_pending(Path(root) / "signoff" / "pending")
    sections = []
    for path in configs:
        config = load_config(path, root)
        folder = Path(tables) / config["name"]
        print(f"reading {path} and its tables in {folder}")
        commit = read_commit(folder, folder / "spec" / "table.md")
        checked = check_inputs(folder / "report.json", commit, show)
        print(f"  run of commit {commit}, {checked} inputs match it")
        verdict = read_verdict(folder / "report.json")
        sections.append((path, config, results(config, folder, pending, root), commit, verdict))

    for name, target in (("model_trim.csv", "model-curves"), ("ota1_loopgain.csv", "loopgain")):
        if not (Path(runs) / name).is_file():
            raise ValueError(f"{Path(runs) / name} does not exist; make {target} records it")
    print(f"reading {Path(runs) / 'model_trim.csv'}")
    trim_run, sweeps = curves.trim_curves(Path(runs) / "model_trim.csv")
    print(f"reading {Path(runs) / 'ota1_loopgain.csv'}")
    loop_run, loops = curves.loop_curves(Path(runs) / "ota1_loopgain.csv")
    names = [corner["name"] for corner in sections[0][1]["corners"]]
    summary = curves.trim_summary(sweeps, names)
    for corner in names:
        for setup in curves.LOOP_SETUPS:
            if (corner, setup) not in loops:
                raise ValueError(f"{Path(runs) / 'ota1_loopgain.csv'} has no {setup} curve at {corner}")
    drawn = []
    for plot, caption in DRAWN_PLOTS:
        if not (Path(root) / plot).is_file():
            raise ValueError(f"{Path(root) / plot} does not exist; make layout-plot renders it")
        drawn.append((plot, caption, f"`make layout-plot` of commit {last_commit(root, plot)}"))
    return sections, (trim_run, sweeps, summary), (loop_run, loops), drawn


def read_verdict(report):
    try:
        return json.loads(Path(report).read_text())["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise ValueError(f"can't read the verdict of {report}: {problem}") from None


def read_record(path):
    """Run line and figures of a recorded study: a '# ... of commit X ...' line, then 'name = value' lines."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ValueError(f"{path} does not begin with the line that names its run")
    match = re.search(r"^# (.*) of commit ([0-9a-f]{7,40})\b", lines[0])
    if not match:
        raise ValueError(f"{path}: the first line names no commit")
    values = {}
    for line in lines[1:]:
        if not line.strip():
            break
        name, equals, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}: unreadable line {line!r}") from None
        if not equals:
            raise ValueError(f"{path}: unreadable line {line!r}")
    return f"`{match.group(1)}` of commit {match.group(2)}", values


def mode_row(sections, name):
    """A row and the commit of its run, from whichever configuration holds it."""
    for _, config, rows, commit, _ in sections:
        for row in rows:
            if row["name"] == name:
                return row, config, commit
    raise ValueError(f"no configuration holds the row {name}, which the datasheet's modes section reads")


def modes_section(sections, modes):
    """Conversion time, resolution and accuracy of each mode, and the flag."""
    record_run, record, found, a_c = modes["record"], modes["values"], modes["found"], modes["a_c"]
    for name in ("fast_lsb_c", "fast_less_long_counts", "fast_less_long_c", "fast_drop_counts", "precise_less_long_c"):
        if name not in record:
            raise ValueError(f"the fast-mode record has no {name}")
    lines = []
    for mode, clocks in (("precise", reader_fit.PRECISE_CLOCKS), ("fast", reader_fit.FAST_CLOCKS)):
        row, config, commit = mode_row(sections, modes["rows"][mode])
        corners = [corner["name"] for corner in config["corners"]]
        judged = ", ".join(f"{row['figures'][corner]} at {corner}" for corner in corners
                           if row["figures"][corner] != "not judged")
        count = a_c / (clocks // 2) ** 2
        lines.append((mode, f"{clocks} clocks", f"{clocks + 1} clocks ({clocks + 1} us)",
                      f"{reader_fit.WORD_LATENCY} clocks", f"{count:.3f} C",
                      f"`{row['name']}` {row['limit']}: {judged} ({row['source']}, run {commit})"))
    band = found.hysteresis_min / reader_fit.WORD_STEP
    return [
        "## Reading modes", "",
        "The reader runs readings back to back while select gives it the macro's pins. Each reading is one "
        "reset clock and a window read through the triangular window, with CHOP raised at its middle. The "
        "word on temp is the curvature-corrected reading in 1/16 C, and valid marks each new word a fixed "
        "time after the window's last clock. The mode is taken at the start of a reading, so a change takes "
        "effect with the next one. The accuracy of the precise mode is the error after the 30 C trim over "
        "-40 to 105 C, and that of the fast mode the error of one untrimmed 64-clock reading at 27 C.", "",
        markdown_table(("mode", "window", "a word every", "word after the window", "one count", "accuracy"), lines),
        f"On the typical corner's model ({record_run}), 64-clock readings from -40 to 105 C lay within "
        f"{abs(record['fast_less_long_counts']):.2f} counts ({abs(record['fast_less_long_c']):.2f} C) of "
        f"8,192-clock readings at the same temperature, and 256-clock readings within "
        f"{abs(record['precise_less_long_c']):.3f} C. The fast reading fell by up to "
        f"{record['fast_drop_counts']:.0f} counts while the temperature rose.", "",
        f"The flag hot is judged on every word of either mode. A word at or above threshold sets it, and a word "
        f"below threshold less the hysteresis clears it. A hysteresis below {found.hysteresis_min} "
        f"({band:.2f} C) is raised to {found.hysteresis_min}, three counts of the fast window, so the flag "
        f"does not chatter on a fast reading that sits at the threshold.", "",
    ]


def document(sections, trim, loop, drawn, plots, modes):
    corners = sections[0][1]["corners"]
    names = [corner["name"] for corner in corners]
    trim_run, _, summary = trim
    loop_run, _ = loop

    text = ["# leitho datasheet", "", INTRO, "## Pins", "",
            "The macro has these pins.", "", markdown_table(("pin", "direction", "function"), MACRO_PINS),
            "The sensor logic has these pins.", "", markdown_table(("pin", "direction", "function"), LOGIC_PINS),
            *modes_section(sections, modes),
            "## Operating conditions", "",
            "Every row is judged at these corners unless its table entry says otherwise.", "", corner_table(corners), "## Results", ""]
    text.append("Every figure below is taken from the tables that `signoff run` left for each configuration. "
                "The run column names the commit that the run was made on. The source column says whether the "
                "figure comes from the model, the schematic or the extracted layout. \"Pending\" marks a row "
                "that is listed in signoff/pending, and \"not judged\" a corner that the row does not judge.\n")
    for path, config, rows, commit, verdict in sections:
        text += [f"### {config['name']}", "",
                 f"`signoff run {path}` of commit {commit} ended SIGNOFF {verdict}.", "",
                 results_table(config, rows, commit)]

    text += ["## Curves", "", "### Error after trim", "",
             f"The error after trim is drawn against die temperature at every corner and mismatch seed, read "
             f"with the linear reading and with the curvature-corrected one, and the error before trim is drawn "
             f"beside them. The correction is zero at the 30 C trim point, so both readings share the tester's "
             f"target count. The curves come from {trim_run}. The limit of +-3.0 C after trim is dashed.", "",
             f"![error after and before trim]({plots['trim']})", "",
             markdown_table(("corner", "runs", "worst error before trim (C)", "worst error after trim (C)",
                             "worst error after trim, corrected (C)"),
                            [(corner, summary[corner]["runs"], f"{summary[corner]['error_before_c']:+.3f}",
                              f"{summary[corner]['error_after_c']:+.3f}",
                              f"{summary[corner]['error_after_corrected_c']:+.3f}") for corner in names]),
             "### First integrator's loop gain", "",
             f"The loop gain of the first integrator is drawn in both phase setups at every corner, from "
             f"{loop_run}. The phase margin is 180 deg plus the phase where the gain passes 0 dB.", "",
             f"![first integrator loop gain]({plots['loop']})", "",
             "### Drawn blocks", ""]
    for plot, caption, run in drawn:
        text += [f"The {caption.removeprefix('drawn ')} as drawn, from {run}.", "",
                 f"![{caption}]({plots[plot]})", ""]
    return "\n".join(text)


def gather_modes(root, runs, mode_rows):
    """The fast-mode record and the reader's coefficients from the reading fit."""
    path = Path(runs) / FAST_RECORD
    if not path.is_file():
        raise ValueError(f"{path} does not exist; make fast-mode records it")
    print(f"reading {path}")
    run, values = read_record(path)
    reading = fit.load_reading(Path(root) / "leitho" / "reading_fit.toml")
    return {"record": run, "values": values, "found": reader_fit.coefficients(reading), "a_c": reading.a,
            "rows": dict(mode_rows)}


def build(root, tables, runs, output, plots, configs, show=None, mode_rows=None):
    root = Path(root)
    sections, trim, loop, drawn = gather(root, tables, runs, configs, show or git_show(root))
    modes = gather_modes(root, runs, mode_rows or MODE_ROWS)
    names = [corner["name"] for corner in sections[0][1]["corners"]]
    plots = Path(plots)
    output = Path(output)

    # compose the text first, so a missing row stops the build before any plot is written
    links = {key: relative(output, plots / name) for key, name in (("trim", "trim_error.png"), ("loop", "ota1_loopgain.png"))}
    links.update({plot: relative(output, root / plot) for plot, _, _ in drawn})
    text = document(sections, trim, loop, drawn, links, modes)
    for name, draw, data in (("trim_error.png", plot_trim, trim), ("ota1_loopgain.png", plot_loop, loop)):
        size = draw(data[1], names, data[0], plots / name)
        print(f"plotted {plots / name} ({size // 1000} kB)")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    count = sum(len(rows) for _, _, rows, _, _ in sections)
    print(f"wrote {output}: {count} rows, 3 plots")


def relative(output, target):
    return Path(os.path.relpath(Path(target).resolve(), Path(output).resolve().parent)).as_posix()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.datasheet")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root")
    parser.add_argument("--tables", type=Path, default=None, help="default: ROOT/build/signoff")
    parser.add_argument("--runs", type=Path, default=None, help="default: ROOT/runs")
    parser.add_argument("--output", type=Path, default=None, help="default: ROOT/doc/datasheet.md")
    parser.add_argument("--plots", type=Path, default=None, help="default: ROOT/doc/plots")
    parser.add_argument("--config", action="append", default=None, help="default: " + " and ".join(CONFIGS))
    args = parser.parse_args(argv)
    root = args.root
    try:
        build(root, args.tables or root / "build/signoff", args.runs or root / "runs",
              args.output or root / "doc/datasheet.md", args.plots or root / "doc/plots", args.config or list(CONFIGS))
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        print("make datasheet: no datasheet written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
