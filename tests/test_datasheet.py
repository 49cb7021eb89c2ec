"""Datasheet"""

import hashlib
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from leitho import datasheet

CASES = Path(__file__).parent / "cases"
SHEET = CASES / "sheet"
TABLES = SHEET / "tables" / "sheet"
PLOTS = Path(__file__).parent.parent / "doc" / "plots"


def sheet_rows():
    config = datasheet.load_config("signoff/sheet.toml", SHEET)
    pending = datasheet.read_pending(SHEET / "signoff" / "pending")
    return {row["name"]: row for row in datasheet.results(config, TABLES, pending, SHEET)}


def copy_tables(tmp_path):
    folder = tmp_path / "sheet"
    shutil.copytree(TABLES, folder)
    return folder


def test_configuration_with_its_include_in_order():
    config = datasheet.load_config("signoff/sheet.toml", SHEET)
    assert config["name"] == "sheet"
    assert [corner["name"] for corner in config["corners"]] == ["typical", "slow_cold", "fast_hot"]
    assert [row["name"] for row in config["rows"]] == [
        "trim_error", "amp_gain", "core_sigma", "logic_bench", "amp_margin", "whole_error", "whole_spread"]
    assert config["layout_cells"] == {"core"}
    with pytest.raises(ValueError, match="can't read the configuration"):
        datasheet.load_config("signoff/none.toml", SHEET)


def test_every_row_with_its_figures_status_and_source():
    rows = sheet_rows()
    assert rows["trim_error"]["status"] == "pending"
    assert rows["trim_error"]["figures"] == {"typical": "pending", "slow_cold": "pending", "fast_hot": "pending"}
    assert rows["trim_error"]["source"] == "model"
    assert rows["logic_bench"]["figures"] == {"typical": "pending", "slow_cold": "not judged", "fast_hot": "not judged"}
    assert rows["logic_bench"]["source"] == "no figure yet"
    assert rows["trim_error"]["limit"] == "-3 to 3 C"

    assert rows["amp_gain"]["status"] == "fail, listed as pending"
    assert rows["amp_gain"]["figures"] == {"typical": "not judged", "slow_cold": "58.2", "fast_hot": "not judged"}
    assert rows["amp_gain"]["source"] == "schematic, with the extracted core"
    assert rows["amp_gain"]["limit"] == "at least 60 dB"

    assert rows["core_sigma"]["figures"]["typical"] == "0.1119 (sigma of 30)"
    assert rows["core_sigma"]["source"] == "extracted layout"
    assert rows["core_sigma"]["status"] == "pass"

    assert rows["amp_margin"]["figures"] == {"typical": "64.33", "slow_cold": "63.16", "fast_hot": "64.42"}
    assert rows["whole_error"]["figures"]["slow_cold"] == "-0.0675"
    assert rows["whole_error"]["source"] == "schematic, with the extracted core"
    assert rows["whole_spread"]["figures"]["typical"] == "-1.087 to 1.178 (3 samples)"
    assert rows["whole_spread"]["status"] == "printed (stretch)"
    assert rows["whole_spread"]["limit"] == "none"


def test_source_from_the_about_text_then_the_tables():
    assert datasheet.source({"about": "sweep (+127 or -127) (model)"}, set(), set()) == "model"
    assert datasheet.source({"about": "dVBE (extracted core), per seed"}, {"schematic"}, set()) == "extracted layout"
    assert datasheet.source({"about": "run (transistors)"}, {"layout"}, {"core"}) == "schematic, with the extracted core"
    assert datasheet.source({"about": "no words"}, {"layout"}, set()) == "extracted layout"
    assert datasheet.source({"about": "no words"}, set(), set()) == "no figure yet"


def test_deck_cells_follow_continuations_includes_and_skip_comments(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("* title\nxa 1 2\n+ core\n* xb 1 core\nxc 1 amp ; core\nvcore core 0 1\n")
    assert datasheet.deck_cells(deck, {"core"}, tmp_path) == {"core"}
    assert datasheet.deck_cells(deck, {"amp", "bias"}, tmp_path) == {"amp"}
    deck.write_text("* title\n* xb 1 core\nvcore core 0 1\nxamp 1 2 amp gain=2\n")
    assert datasheet.deck_cells(deck, {"core", "amp"}, tmp_path) == {"amp"}

    # a parent reaches the core only when the deck instantiates that parent
    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "top.spice").write_text(
        "* top\n.subckt top a b\nxcore a b core\n.ends\n.subckt spare a b\nxbias a b bias\n.ends\n")
    deck.write_text("* title\n.include circuit/top.spice\nxt 1 2 top\n")
    assert datasheet.deck_cells(deck, {"core", "bias"}, tmp_path) == {"core"}
    deck.write_text("* title\n.include ../circuit/top.spice\nxs 1 2 spare\n")
    assert datasheet.deck_cells(deck, {"core", "bias"}, tmp_path) == {"bias"}
    deck.write_text("* title\n.include circuit/none.spice\n")
    with pytest.raises(ValueError, match="not in the project"):
        datasheet.deck_cells(deck, {"core"}, tmp_path)


def test_status_words():
    assert datasheet.status({"Status": "met on the schematic"}, False) == "pass"
    assert datasheet.status({"Status": "met"}, True) == "pass"
    assert datasheet.status({"Status": "missed on the schematic"}, False) == "fail"
    assert datasheet.status({"Status": "not measured"}, True) == "pending"
    assert datasheet.status({"Status": "not measured"}, False) == "fail, not measured"
    assert datasheet.status({"Status": "not measured (stretch)"}, False) == "pending (stretch)"
    with pytest.raises(ValueError, match="knows"):
        datasheet.status({"Status": "waived"}, False)


def test_a_missing_or_garbled_table_fails(tmp_path):
    config = datasheet.load_config("signoff/sheet.toml", SHEET)
    folder = copy_tables(tmp_path)
    table = folder / "spec" / "table.md"
    lines = table.read_text().splitlines()

    cases = {
        "header": ["| Row | Limit | Status |"] + lines[1:],
        "rule": lines[:1] + ["| a | b |"] + lines[2:],
        "not 8": lines[:3] + ["| DC loop gain of the amplifier | at least 60 | 58.2 |"] + lines[4:],
        "another version": lines[:3] + lines[4:],
        "where row amp_gain": lines[:3] + [lines[5]] + [lines[4]] + [lines[3]] + lines[6:],
    }
    for message, text in cases.items():
        table.write_text("\n".join(text) + "\n")
        with pytest.raises(ValueError, match=message):
            datasheet.results(config, folder, [], SHEET)
    table.unlink()
    with pytest.raises(ValueError, match="does not exist"):
        datasheet.results(config, folder, [], SHEET)


def test_a_missing_or_garbled_values_file_fails(tmp_path):
    config = datasheet.load_config("signoff/sheet.toml", SHEET)
    folder = copy_tables(tmp_path)
    values = folder / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    cases = {
        "header": ["row,where,value,unit"] + lines[1:],
        "not a number": lines[:2] + ["amp_gain,slow_cold,high,dB,schematic"] + lines[3:],
        "fields": lines[:2] + ["amp_gain,slow_cold,58.2"] + lines[3:],
        "lacks": lines + ["ota3_gain,typical,1.0,dB,schematic"],
        "not a corner": lines + ["amp_gain,ss_hot,1.0,dB,schematic"],
    }
    for message, text in cases.items():
        values.write_text("\n".join(text) + "\n")
        with pytest.raises(ValueError, match=message):
            datasheet.results(config, folder, [], SHEET)
    values.unlink()
    with pytest.raises(ValueError, match="does not exist"):
        datasheet.results(config, folder, [], SHEET)


def test_figure_cells():
    assert datasheet.figure_cell([(95.7935, "vdd=1.98")]) == "95.79 (vdd=1.98)"
    assert datasheet.figure_cell([(6.0, "")]) == "6"
    assert datasheet.figure_cell([(2.0, "sample 2"), (-1.5, "sample 1")]) == "-1.5 to 2 (2 samples)"
    assert datasheet.figure_cell([(-1.5, "sample 1"), (2.0, "")]) == "-1.5 to 2 (2 runs)"


def test_commit_record_and_the_inputs_it_names(tmp_path):
    folder = copy_tables(tmp_path)
    table = folder / "spec" / "table.md"
    with pytest.raises(ValueError, match="does not exist"):
        datasheet.read_commit(folder, table)
    (folder / "commit").write_text("not a hash\n")
    with pytest.raises(ValueError, match="not a commit hash"):
        datasheet.read_commit(folder, table)
    (folder / "commit").write_text("abc1234\n")
    assert datasheet.read_commit(folder, table) == "abc1234"
    stamp = (folder / "commit").stat().st_mtime
    os.utime(table, (stamp + 10, stamp + 10))
    with pytest.raises(ValueError, match="earlier run"):
        datasheet.read_commit(folder, table)

    tree = {path: (SHEET / path).read_bytes() for path in ("benches/amp_ac.sp", "benches/core_dvbe.sp")}
    report = folder / "report.json"
    assert datasheet.check_inputs(report, "abc1234", lambda commit, path: tree.get(path)) == 2
    tree["benches/amp_ac.sp"] += b"* changed\n"
    with pytest.raises(ValueError, match="amp_ac.sp differs"):
        datasheet.check_inputs(report, "abc1234", lambda commit, path: tree.get(path))
    del tree["benches/amp_ac.sp"]
    with pytest.raises(ValueError, match="not in commit"):
        datasheet.check_inputs(report, "abc1234", lambda commit, path: tree.get(path))
    report.write_text("{}")
    with pytest.raises(ValueError, match="can't read the inputs"):
        datasheet.check_inputs(report, "abc1234", lambda commit, path: tree.get(path))


def git(root, *words):
    subprocess.run(["git", "-C", str(root), "-c", "user.name=case", "-c", "user.email=case@localhost", *words],
                   check=True, capture_output=True)


def case_project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(SHEET, root)
    (root / "runs").mkdir()
    shutil.copy(CASES / "model_trim.csv", root / "runs")
    shutil.copy(CASES / "ota1_loopgain.csv", root / "runs")
    shutil.copy(CASES / "fast_mode.txt", root / "runs")
    (root / "leitho").mkdir()
    shutil.copy(CASES / "reading_fit.toml", root / "leitho")
    (root / "doc" / "plots").mkdir(parents=True)
    for plot, _ in datasheet.DRAWN_PLOTS:
        shutil.copy(PLOTS / Path(plot).name, root / "doc" / "plots")
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "case")
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    (root / "tables" / "sheet" / "commit").write_text(commit + "\n")
    return root, commit


# the case project's rows stand in for the modes' accuracy rows
CASE_MODE_ROWS = {"precise": "whole_spread", "fast": "whole_error"}


def build_case(root, mode_rows=None):
    datasheet.build(root, root / "tables", root / "runs", root / "doc" / "datasheet.md", root / "doc" / "plots",
                    ["signoff/sheet.toml"], mode_rows=mode_rows or CASE_MODE_ROWS)


def test_whole_datasheet_from_a_case_project(tmp_path, capsys):
    root, commit = case_project(tmp_path)
    build_case(root)
    printed = capsys.readouterr().out
    assert f"run of commit {commit}, 2 inputs match it" in printed
    assert "wrote" in printed and "7 rows, 3 plots" in printed

    text = (root / "doc" / "datasheet.md").read_text()
    assert text.startswith("# leitho datasheet\n\nleitho is a trimmed BJT temperature sensor")
    assert "| TRIM[7] | in |" in text and "| target[13:0] | in |" in text
    assert "| slow_cold | ss | 1.62 V | -40 C | high |" in text
    assert f"`signoff run signoff/sheet.toml` of commit {commit} ended SIGNOFF OPEN." in text
    assert (f"| `amp_gain`: DC loop gain of the amplifier | at least 60 dB | not judged | 58.2 | not judged | "
            f"fail, listed as pending | schematic, with the extracted core | {commit} |") in text
    assert "`make model-curves` of commit 0123abc" in text and "`make loopgain` of commit 4567def" in text
    assert "| typical | 2 | -2.500 | -1.200 | -0.700 |" in text and "| fast_hot | 2 | +3.600 | +2.400 | +1.900 |" in text
    assert "| slow_cold | 2 | -1.300 | +1.100 | -0.950 |" in text
    assert "| precise | 256 clocks | 257 clocks (257 us) | 32 clocks | 0.042 C |" in text
    assert "| fast | 64 clocks | 65 clocks (65 us) | 32 clocks | 0.671 C |" in text
    assert "`whole_error` -3 to 3 C: 0.0452 at typical, -0.0675 at slow_cold, 0.7348 at fast_hot" in text
    assert "`python3 -m leitho.fast_mode tests/cases/model_typical.svh --step 0.05` of commit 89abcde" in text
    assert "within 2.29 counts (1.54 C)" in text and "fell by up to 3 counts" in text
    assert "A hysteresis below 33 (2.06 C) is raised to 33" in text
    assert "![drawn core](plots/bipolar_core.png)" in text
    assert "![drawn PTAT bias](plots/ptat_bias.png)" in text
    for name in ("trim_error.png", "ota1_loopgain.png"):
        size = (root / "doc" / "plots" / name).stat().st_size
        assert 5_000 < size < 100_000


def test_a_missing_input_writes_no_datasheet(tmp_path):
    root, commit = case_project(tmp_path)
    (root / "runs" / "ota1_loopgain.csv").unlink()
    with pytest.raises(ValueError, match="ota1_loopgain.csv does not exist; make loopgain records it"):
        build_case(root)
    assert not (root / "doc" / "datasheet.md").exists()
    assert not (root / "doc" / "plots" / "trim_error.png").exists()

    shutil.copy(CASES / "ota1_loopgain.csv", root / "runs")
    lines = (root / "runs" / "ota1_loopgain.csv").read_text().splitlines()
    (root / "runs" / "ota1_loopgain.csv").write_text("\n".join(line for line in lines if "fast_hot,phi2" not in line))
    with pytest.raises(ValueError, match="no phi2 curve at fast_hot"):
        build_case(root)

    (root / "tables" / "sheet" / "commit").write_text(hashlib.sha1(b"other").hexdigest()[:7] + "\n")
    with pytest.raises(ValueError, match="not in commit"):
        build_case(root)


def test_a_missing_block_picture_writes_no_datasheet(tmp_path):
    root, _ = case_project(tmp_path)
    (root / "doc" / "plots" / "sc_network.png").unlink()
    with pytest.raises(ValueError, match="sc_network.png does not exist; make layout-plot renders it"):
        build_case(root)
    assert not (root / "doc" / "datasheet.md").exists()


def test_a_missing_mode_row_or_record_writes_no_datasheet(tmp_path):
    root, _ = case_project(tmp_path)
    with pytest.raises(ValueError, match="no configuration holds the row fast_reading_error"):
        build_case(root, mode_rows={"precise": "whole_spread", "fast": "fast_reading_error"})
    assert not (root / "doc" / "datasheet.md").exists()
    assert not (root / "doc" / "plots" / "trim_error.png").exists()

    record = root / "runs" / "fast_mode.txt"
    lines = record.read_text().splitlines()
    record.write_text("\n".join(line for line in lines if not line.startswith("fast_drop_counts")) + "\n")
    with pytest.raises(ValueError, match="no fast_drop_counts"):
        build_case(root)
    record.write_text("fast_lsb_c = 0.67\n")
    with pytest.raises(ValueError, match="names its run"):
        build_case(root)
    record.unlink()
    with pytest.raises(ValueError, match="make fast-mode records it"):
        build_case(root)
