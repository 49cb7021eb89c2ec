# SR latch layout

import os
import sys
from pathlib import Path

import gdstk

from parts import Drawing, save

LIBRARY = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
NAND = "sky130_fd_sc_hd__nand2_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
ROW_HEIGHT = 2.72
NAND_WIDTH = 1.38
TAP_WIDTH = 0.46

# pin centres inside nand2_1, all at the same height
PINS = {"A": 1.145, "B": 0.225, "Y": 0.685}
PIN_Y = 1.19

# gates left to right: name, A, B, Y
GATES = [
    ("xset", "s_n", "qb", "q"),
    ("xreset", "r_n", "q", "qb"),
]

# q crosses above the pins and qb below them
CROSSING = {"q": 1.75, "qb": 0.45}
WIRE = 0.3


def read_cells(pdk_root):
    # read the kit's nand2_1 and tap cell
    if not pdk_root:
        sys.exit("error: PDK_ROOT is not set")
    kit_path = Path(pdk_root) / "sky130A" / LIBRARY
    if not kit_path.is_file():
        sys.exit(f"error: no kit library at {kit_path}")
    print(f"reading {NAND} and {TAP} from {kit_path}")
    kit = gdstk.read_gds(str(kit_path))
    cells = {cell.name: cell for cell in kit.cells if cell.name in (NAND, TAP)}
    for name in (NAND, TAP):
        if name not in cells:
            sys.exit(f"error: {kit_path} has no cell {name}")
    return cells[NAND], cells[TAP]


def pad(drawing, x):
    # land metal1 on a pin's li through one mcon
    drawing.box("mcon", x - 0.085, PIN_Y - 0.085, x + 0.085, PIN_Y + 0.085)
    drawing.box("met1", x - 0.145, PIN_Y - 0.145, x + 0.145, PIN_Y + 0.145)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sr_latch.gds")
    nand, tap = read_cells(os.environ.get("PDK_ROOT"))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(nand, tap)
    drawing = Drawing(library.new_cell("sr_latch"))

    # place one row: tap, both gates, tap
    print("placing two nand2_1 between taps")
    drawing.place(tap, 0, 0)
    pins = {}
    x = TAP_WIDTH
    for name, a, b, y in GATES:
        drawing.place(nand, x, 0)
        for pin, net in (("A", a), ("B", b), ("Y", y)):
            pins.setdefault(net, []).append(x + PINS[pin])
            pad(drawing, x + PINS[pin])
        x += NAND_WIDTH
    drawing.place(tap, x, 0)
    width = x + TAP_WIDTH

    # run the supply rails over the cells' own li rails
    drawing.box("met1", 0, -0.24, width, 0.24)
    drawing.box("met1", 0, ROW_HEIGHT - 0.24, width, ROW_HEIGHT + 0.24)
    drawing.label("met1", "vss", width / 2, 0)
    drawing.label("met1", "vdd", width / 2, ROW_HEIGHT)

    # cross-couple each output to the other gate's B input
    print("cross-coupling q and qb on metal1")
    for net, y in CROSSING.items():
        left, right = min(pins[net]), max(pins[net])
        drawing.box("met1", left - WIRE / 2, y, right + WIRE / 2, y + WIRE)
        for x in pins[net]:
            low, high = min(y, PIN_Y - WIRE / 2), max(y + WIRE, PIN_Y + WIRE / 2)
            drawing.box("met1", x - WIRE / 2, low, x + WIRE / 2, high)
        drawing.label("met1", net, (left + right) / 2, y + WIRE / 2)
    for net in ("s_n", "r_n"):
        drawing.label("met1", net, pins[net][0], PIN_Y)

    save(library, output, width, ROW_HEIGHT)


if __name__ == "__main__":
    main()
