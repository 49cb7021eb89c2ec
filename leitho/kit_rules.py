"""Poly contact rules of the kit's full KLayout deck"""

import argparse
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from leitho import kit

DECK = Path("sky130A") / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"

# poly enclosure and npc enclosure of a poly contact, which the sign-off deck does not run
RULES = ("licon.8", "licon.15")


class RuleError(Exception):
    pass


def feol_deck(macro_text):
    # take the DRC script out of the macro and turn its front-end rules on, on one thread
    try:
        root = ElementTree.fromstring(macro_text)
    except ElementTree.ParseError as error:
        raise RuleError(f"the kit's deck is not a KLayout macro: {error}") from None
    script = root.findtext("text")
    if not script:
        raise RuleError("the kit's deck holds no DRC script")

    script, switches = re.subn(r"^FEOL\s*=\s*(true|false)\b", "FEOL = true", script, flags=re.MULTILINE)
    if switches != 1:
        raise RuleError(f"the kit's deck sets FEOL {switches} times, where one was expected")
    script, threads = re.subn(r"^threads\(\d+\)", "threads(1)", script, flags=re.MULTILINE)
    if threads != 1:
        raise RuleError(f"the kit's deck sets its threads {threads} times, where one was expected")
    return script


def count_items(report, rules=RULES):
    # count each rule's markers in a KLayout report, and every other rule's apart
    try:
        root = ElementTree.parse(report).getroot()
    except FileNotFoundError:
        raise RuleError(f"no report at {report}") from None
    except ElementTree.ParseError as error:
        raise RuleError(f"{report} can't be read: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise RuleError(f"{report} is not a KLayout report with categories and items")

    names = [category.findtext("name") for category in root.find("categories")]
    for rule in rules:
        if rule not in names:
            raise RuleError(f"{report} has no category {rule}, so the rule did not run")

    counts = dict.fromkeys(rules, 0)
    others = {}
    for item in root.find("items"):
        name = (item.findtext("category") or "").strip("'")
        if name not in names:
            raise RuleError(f"{report} has an item of unknown category '{name}'")
        if name in counts:
            counts[name] += 1
        else:
            others[name] = others.get(name, 0) + 1
    return counts, others


def judge(layout, deck, report):
    # run the deck on one layout and count its markers
    if not layout.is_file():
        raise RuleError(f"no layout at {layout}")
    report.unlink(missing_ok=True)
    result = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={layout.resolve()}",
                             "-rd", f"report={report.resolve()}"], capture_output=True, text=True)
    report.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuleError(f"KLayout stopped with exit code {result.returncode} on {layout}")
    return count_items(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/kit_rules"))
    args = parser.parse_args(argv)

    source = kit.pdk_root() / DECK
    if not source.is_file():
        sys.exit(f"error: no KLayout deck at {source}")
    args.out.mkdir(parents=True, exist_ok=True)

    failed = False
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "sky130A_feol.drc"
        try:
            deck.write_text(feol_deck(source.read_text()))
        except RuleError as error:
            sys.exit(f"error: {error}")
        print(f"judging {', '.join(RULES)} of {source} with FEOL on")

        for layout in args.layouts:
            block = layout.stem
            try:
                counts, others = judge(layout, deck, args.out / f"{block}.xml")
            except RuleError as error:
                print(f"FAIL {block}: {error}")
                failed = True
                continue
            found = ", ".join(f"{rule} {count}" for rule, count in counts.items())
            rest = ", ".join(f"{rule} {count}" for rule, count in sorted(others.items())) or "none"
            verdict = "FAIL" if any(counts.values()) else "pass"
            failed |= verdict == "FAIL"
            print(f"{verdict} {block}: {found} (not judged: {rest})")

    print("kit rules: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
