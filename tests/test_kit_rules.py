"""Poly contact rules of the kit's full KLayout deck"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from leitho import kit, kit_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_rules"
FAULT = ROOT / "tests" / "faults" / "layout_ladder_head_contact_on_poly_end.patch"

MACRO = """<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <text>{}</text>
</klayout-macro>
"""


def test_deck_turns_on_the_front_end_rules_on_one_thread():
    script = kit_rules.feol_deck(MACRO.format("FEOL    = false # front end\nBEOL = true\nthreads(4)\n"))
    assert script.splitlines() == ["FEOL = true # front end", "BEOL = true", "threads(1)"]


def test_deck_from_the_kit_runs_both_rules():
    script = kit_rules.feol_deck((kit.pdk_root() / kit_rules.DECK).read_text())
    assert "FEOL = true" in script and "threads(1)" in script
    for rule in kit_rules.RULES:
        assert f'.output("{rule}"' in script


@pytest.mark.parametrize("text", [
    "BEOL = true\nthreads(4)\n",
    "FEOL = false\nFEOL = true\nthreads(4)\n",
    "FEOL = false\n",
])
def test_deck_without_one_switch_fails(text):
    with pytest.raises(kit_rules.RuleError):
        kit_rules.feol_deck(MACRO.format(text))


def test_deck_that_is_no_macro_fails():
    with pytest.raises(kit_rules.RuleError):
        kit_rules.feol_deck("FEOL = false\nthreads(4)\n")


def test_clean_report_counts_nothing_and_keeps_the_rest():
    counts, others = kit_rules.count_items(CASES / "clean.lyrdb")
    assert counts == {"licon.8": 0, "licon.15": 0}
    assert others == {"licon.7": 1}


def test_report_counts_each_rule_apart():
    counts, others = kit_rules.count_items(CASES / "hits.lyrdb")
    assert counts == {"licon.8": 1, "licon.15": 2}
    assert others == {"m2.3ab": 1}


@pytest.mark.parametrize("name", ["no_category.lyrdb", "garbled.lyrdb", "missing.lyrdb"])
def test_report_without_the_rules_fails(name):
    with pytest.raises(kit_rules.RuleError):
        kit_rules.count_items(CASES / name)


def test_head_contact_on_the_poly_end_is_caught(tmp_path):
    # draw the ladder from a copy with the planted fault
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=tmp_path, check=True)
    layout = tmp_path / "trim_ladder.gds"
    subprocess.run([sys.executable, "layout/trim_ladder.py", str(layout)], cwd=tmp_path, check=True,
                   capture_output=True)

    # one marker a unit for each rule, 45 sites in each of three rows
    deck = tmp_path / "sky130A_feol.drc"
    deck.write_text(kit_rules.feol_deck((kit.pdk_root() / kit_rules.DECK).read_text()))
    counts, _ = kit_rules.judge(layout, deck, tmp_path / "trim_ladder.xml")
    assert counts == {"licon.8": 135, "licon.15": 135}
