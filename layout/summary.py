# Layout sign-off figures

import json
import re
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: summary.py REPORT.json CELL")
    path, cell = Path(sys.argv[1]), sys.argv[2]
    if not path.is_file():
        sys.exit(f"error: no sign-off report at {path}")
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        figures = report["figures"]
    except (ValueError, KeyError) as error:
        sys.exit(f"error: {path} is not a sign-off report ({error})")
    for name in ("drc", "lvs", "pex"):
        if name not in checks:
            sys.exit(f"error: {path} has no {name} check")

    # count the DRC errors that each tool reports
    counts = {}
    for item in checks["drc"]["items"]:
        if item["status"] == "pass":
            continue
        found = re.findall(r"(KLayout|Magic): (\d+) of", item["text"])
        if not found:
            sys.exit(f"error: no error count in DRC item {item['name']}: {item['text']}")
        for tool, number in found:
            counts[tool] = counts.get(tool, 0) + int(number)
    detail = ", ".join(f"{tool} {number}" for tool, number in sorted(counts.items()))
    print(f"DRC errors: {sum(counts.values())}" + (f" ({detail})" if detail else ""))

    # print the match and the wiring
    for item in checks["lvs"]["items"]:
        print(f"LVS {item['name']}: {item['status']}, {item['text']}")
    wiring = figures.get(f"{cell}.wiring_fF")
    if wiring is None:
        sys.exit(f"error: {path} has no {cell}.wiring_fF figure")
    print(f"extracted wiring capacitance: {wiring:.1f} fF")


if __name__ == "__main__":
    main()
