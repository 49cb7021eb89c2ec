# Trim ladder layout

import sys
from pathlib import Path

import gdstk

from parts import HEAD, SD, STRIP, Drawing, snap

PORTS = ["vdd", "vss", "pbias", "pcasc", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim6",
         "sign", "cal_p", "cal_n"]

# res_high_po unit, drawn as in the bias, with a shorted dummy at each end of every row
UNIT_WIDTH = 1.0
UNIT_LENGTH = 4.0
UNIT_HEIGHT = UNIT_LENGTH + 2 * HEAD
PITCH = 2.0
COLUMNS = 43

# metal2 tracks in the channels and metal3 risers between them
TRACK = 0.5
TRACK_PITCH = 0.8
TRACK_GAP = 0.6
RISER = 0.5
RISER_GAP = 0.5

# MOS devices in one row under the array, gates contacted below
GATE_LENGTH = 0.15
ISLAND_GAP = 0.5
WELL_GAP = 1.5
LVT_GAP = 2.0


def segment_rows():
    """Place the segments' units so that each segment has its centroid at the array's centre.

    Row 0 holds half of segments 6, 4, 2 and 1 from the left, row 2 is row 0 turned about the
    array's centre, and row 1 holds segments 5 and 3 in mirrored halves with segment 0 in the
    centre and a spare site at each end. Every unit then has a partner of its own segment at the point reflection about
    the centre, so a linear gradient in either direction moves every segment by the same
    fraction. None is a spare site, drawn as a dummy.
    """
    row0 = [6] * 32 + [4] * 8 + [2] * 2 + [1]
    half = [None] + [5] * 16 + [3] * 4
    row1 = half + [0] + half[::-1]
    rows = [row0, row1, row0[::-1]]

    # check the centroids
    for segment in range(7):
        places = [(row, column) for row, units in enumerate(rows) for column, unit in enumerate(units)
                  if unit == segment]
        if len(places) != 2 ** segment:
            sys.exit(f"error: segment {segment} has {len(places)} units, not {2 ** segment}")
        centre = (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))
        if abs(centre[0] - 1) > 1e-9 or abs(centre[1] - (COLUMNS - 1) / 2) > 1e-9:
            sys.exit(f"error: segment {segment} has its centroid at {centre}")
    return rows


def segment_nodes(segment):
    upper = "top" if segment == 6 else f"n{segment + 1}"
    lower = "vss" if segment == 0 else f"n{segment}"
    return upper, lower


class Plan:
    def __init__(self):
        self.pins = []       # (net, channel, x0, x1, side, edge): side is "below" or "above" the channel
        self.risers = {}     # net: (x, lowest channel, highest channel)

    def pin(self, net, channel, x0, side, edge):
        self.pins.append((net, channel, snap(x0), snap(x0 + STRIP), side, edge))


def plan_array(plan, rows, array_x):
    """Chain each segment's runs in series and list the run ends as pins.

    Row r faces channel r + 1 below it and channel r + 2 above it. The free heads of row 0's runs
    face down and those of rows 1 and 2 face channel 3 between them, so most run ends meet in
    channels 1 and 3. Returns the head-to-head joins as (row, left column, face).
    """
    sides = ["below", "above", "below"]
    joins = []
    runs = {segment: [] for segment in range(7)}
    for row, units in enumerate(rows):
        column = 0
        while column < COLUMNS:
            segment = units[column]
            end = column
            while end + 1 < COLUMNS and units[end + 1] == segment:
                end += 1
            if segment is not None:
                runs[segment].append((row, column, end))
            column = end + 1

    head_nets = {}
    for segment in reversed(range(7)):
        upper, lower = segment_nodes(segment)
        chain = runs[segment]
        for index, (row, first, last) in enumerate(chain):
            start = upper if index == 0 else f"u{segment}_{index}"
            finish = lower if index == len(chain) - 1 else f"u{segment}_{index + 1}"
            side = sides[row]
            count = last - first + 1
            if count == 1:
                # the ladder node faces the run side, an inner node or vss the other
                inner = start.startswith("u") or start == "vss"
                near, far = (finish, start) if inner else (start, finish)
                heads = {side: near, "above" if side == "below" else "below": far}
                for face, net in heads.items():
                    head_nets[(row, first, face)] = net
                continue
            if count % 2:
                sys.exit(f"error: a run of {count} units in row {row} ends on both faces")
            head_nets[(row, first, side)] = start
            head_nets[(row, last, side)] = finish
            for position in range(count - 1):
                on_side = position % 2 == 1
                face = side if on_side else ("above" if side == "below" else "below")
                joins.append((row, first + position, "bottom" if face == "below" else "top"))

    for (row, column, face), net in head_nets.items():
        x = array_x + (column + 1) * PITCH
        if face == "below":
            plan.pin(net, row + 1, x + 0.64, "above", ("head", row, "bottom"))
        else:
            plan.pin(net, row + 2, x + 0.1, "below", ("head", row, "top"))
    return joins


def plan_devices(plan, x):
    """Place the MOS row: switches, polarity switch, inverters, then the PTAT copy in the n-well.

    Returns the islands as (x, nets, gate net, width, length, kind, lvt).
    """
    islands = []

    def add(nets, gate, width, length, kind, lvt=False):
        nonlocal x
        islands.append((x, nets, gate, width, length, kind, lvt))
        x += 2 * SD + length + ISLAND_GAP

    # segment switches, MSB first, each between its segment's nodes
    for segment in reversed(range(7)):
        upper, lower = segment_nodes(segment)
        add([upper, lower], f"trim{segment}_b", 10, GATE_LENGTH, "n")

    # polarity switch
    add(["cal_p", "top"], "sign_b", 2, GATE_LENGTH, "n")
    add(["top", "cal_n"], "sign", 2, GATE_LENGTH, "n")
    add(["cal_n", "vss"], "sign_b", 2, GATE_LENGTH, "n")
    add(["vss", "cal_p"], "sign", 2, GATE_LENGTH, "n")

    # inverter nfets
    bits = [f"trim{k}" for k in reversed(range(7))] + ["sign"]
    for bit in bits:
        add([f"{bit}_b", "vss"], bit, 0.5, GATE_LENGTH, "n")

    # inverter pfets and the PTAT copy inside the n-well, with tap stripes at both ends and between them
    x += WELL_GAP - ISLAND_GAP
    stripes = [x]
    x += 0.5 + 0.6
    for bit in bits:
        add(["vdd", f"{bit}_b"], bit, 1, GATE_LENGTH, "p")
    x += 0.6 - ISLAND_GAP
    stripes.append(x)
    x += 0.5 + 0.6
    add(["vdd", "src"], "pbias", 1.25, 16, "p")
    x += LVT_GAP - ISLAND_GAP
    add(["src", "top"], "pcasc", 0.42, 1, "p", lvt=True)
    x += 1.0 - ISLAND_GAP
    stripes.append(x)

    # list the columns and gates as pins
    for island_x, nets, gate, width, length, kind, lvt in islands:
        for index, net in enumerate(nets):
            centre = island_x + SD / 2 + index * (SD + length)
            plan.pin(net, 1, centre - STRIP / 2, "below", ("column", width))
        plan.pin(gate, 0, island_x + SD + length / 2 - STRIP / 2, "above", ("gate",))
    for stripe in stripes:
        plan.pin("vdd", 1, stripe + 0.25 - STRIP / 2, "below", ("stripe",))
    return islands, stripes, x


def place_risers(plan, ring_x):
    """Give every net that meets in more than one channel a metal3 riser of its own x."""
    channels = {}
    for net, channel, x0, x1, side, edge in plan.pins:
        channels.setdefault(net, {}).setdefault(channel, []).append((x0 + x1) / 2)
    placed = []
    for net in sorted(channels):
        if net == "vss" or len(channels[net]) == 1:
            continue
        low, high = min(channels[net]), max(channels[net])
        lowest = channels[net][low]
        wanted = snap(sum(lowest) / len(lowest))

        # search outwards from the pins of the lowest channel
        offsets = [0.0] + [sign * step * 0.1 for step in range(1, 2000) for sign in (-1, 1)]
        for offset in offsets:
            x = snap(wanted + offset)
            inside = ring_x[0] + 1.5 <= x <= ring_x[1] - 1.5
            clear = all(abs(x - other) >= RISER + RISER_GAP or other_high < low or other_low > high
                        for other, other_low, other_high in placed)
            if inside and clear:
                break
        else:
            sys.exit(f"error: no free place for the riser of {net}")
        placed.append((x, low, high))
        plan.risers[net] = (x, low, high)


def assign_tracks(plan, ring_x):
    """Give each net one track in each channel that it meets, packed by the left-edge rule."""
    spans = {}
    for net, channel, x0, x1, side, edge in plan.pins:
        spans.setdefault((channel, net), []).extend([x0, x1])
    for net, (x, low, high) in plan.risers.items():
        for channel in range(low, high + 1):
            if (channel, net) in spans:
                spans[(channel, net)].extend([x, x + RISER])

    # vss reaches the substrate ring at the nearer side
    for (channel, net), points in spans.items():
        if net == "vss":
            left = min(points) - ring_x[0]
            right = ring_x[1] - max(points)
            points.append(ring_x[0] + 0.05 if left < right else ring_x[1] - 0.05)

    # pack the tracks of each channel
    tracks = {}
    counts = {}
    for (channel, net), points in sorted(spans.items(), key=lambda item: (item[0][0], min(item[1]))):
        x0, x1 = min(points), max(points)
        taken = [index for (other_channel, _), (index, other_x0, other_x1) in tracks.items()
                 if other_channel == channel and not (other_x1 + TRACK_GAP < x0 or x1 + TRACK_GAP < other_x0)]
        index = 0
        while index in taken:
            index += 1
        tracks[(channel, net)] = (index, x0, x1)
        counts[channel] = max(counts.get(channel, 0), index + 1)
    return tracks, counts


def draw_array(drawing, rows, joins, array_x, row_y, ring_x):
    print(f"drawing 127 res_high_po units of w={UNIT_WIDTH} l={UNIT_LENGTH} in {len(rows)} rows of {COLUMNS}")
    for row, units in enumerate(rows):
        y = row_y[row]
        slots = COLUMNS + 2
        for slot in range(slots):
            drawing.res_high_po(array_x + slot * PITCH, y, UNIT_WIDTH, UNIT_LENGTH)

        # implants over the row
        right = array_x + (slots - 1) * PITCH + UNIT_WIDTH
        drawing.box("rpm", array_x - 0.29, y - 0.2, right + 0.29, y + UNIT_HEIGHT + 0.2)
        drawing.box("psdm", array_x - 0.11, y - 0.11, right + 0.11, y + UNIT_HEIGHT + 0.11)
        drawing.box("npc", array_x - 0.095, y - 0.095, right + 0.095, y + UNIT_HEIGHT + 0.095)

        # short the dummies along their length and tie them to the ring
        dummies = [0, slots - 1] + [column + 1 for column, unit in enumerate(units) if unit is None]
        middle = y + UNIT_HEIGHT / 2
        for slot in dummies:
            x = array_x + slot * PITCH
            drawing.box("met1", x + 0.05, y + 0.03, x + UNIT_WIDTH - 0.05, y + UNIT_HEIGHT - 0.03)
        for slot in dummies:
            x = array_x + slot * PITCH
            if x < (ring_x[0] + ring_x[1]) / 2:
                drawing.box("met1", ring_x[0], middle - 0.5, x + 0.5, middle + 0.5)
            else:
                drawing.box("met1", x + 0.5, middle - 0.5, ring_x[1], middle + 0.5)

    # join the units of each run head to head
    for row, column, face in joins:
        x = array_x + (column + 1) * PITCH
        y = row_y[row]
        if face == "top":
            drawing.box("li", x, y + HEAD + UNIT_LENGTH - 0.08, x + PITCH + UNIT_WIDTH, y + UNIT_HEIGHT)
        else:
            drawing.box("li", x, y, x + PITCH + UNIT_WIDTH, y + HEAD + 0.08)


def draw_devices(drawing, islands, stripes, y0):
    print(f"drawing {len(islands)} MOS devices with the PTAT copy at the right end")
    for x, nets, gate, width, length, kind, lvt in islands:
        right = x + 2 * SD + length
        centre = x + SD + length / 2
        drawing.box("diff", x, y0, right, y0 + width)
        # implants reach halfway across the gap, so that neighbours merge
        margin = ISLAND_GAP / 2 + 0.01
        drawing.box("nsdm" if kind == "n" else "psdm", x - margin, y0 - 0.125, right + margin, y0 + width + 0.125)
        if lvt:
            drawing.box("lvtn", x - 0.4, y0 - 0.75, right + 0.4, y0 + width + 0.4)
        for index in range(2):
            left = x + index * (SD + length)
            drawing.diff_column(left, left + SD, y0, y0 + width)

        # gate, contacted on a pad below the diffusion
        half = max(length, 0.33) / 2
        drawing.box("poly", centre - length / 2, y0 - 0.52, centre + length / 2, y0 + width + 0.13)
        drawing.box("poly", centre - half, y0 - 0.52, centre + half, y0 - 0.19)
        drawing.box("licon", centre - 0.085, y0 - 0.44, centre + 0.085, y0 - 0.27)
        drawing.box("npc", centre - 0.185, y0 - 0.54, centre + 0.185, y0 - 0.17)
        drawing.box("li", centre - 0.085, y0 - 0.52, centre + 0.085, y0 - 0.19)
        drawing.box("mcon", centre - 0.085, y0 - 0.44, centre + 0.085, y0 - 0.27)

    # n-well tap stripes
    for x in stripes:
        drawing.box("tap", x, y0 - 0.3, x + 0.5, y0 + 1.25)
        drawing.box("nsdm", x - 0.125, y0 - 0.425, x + 0.625, y0 + 1.375)
        drawing.box("li", x + 0.165, y0 - 0.3, x + 0.335, y0 + 1.25)
        drawing.cuts("licon", x + 0.165, y0 - 0.2, x + 0.335, y0 + 1.15, 0.17, 0.17)
        drawing.cuts("mcon", x + 0.165, y0 - 0.2, x + 0.335, y0 + 1.15, 0.17, 0.19)
    drawing.box("nwell", stripes[0] - 0.4, y0 - 0.9, stripes[-1] + 0.9, y0 + 1.9)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/trim_ladder.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("trim_ladder")
    drawing = Drawing(top)

    # plan every pin in x
    rows = segment_rows()
    print("placing the segments with their centroids at the array's centre")
    array_x = 2.0
    ring_x = (0.0, array_x + (COLUMNS + 1) * PITCH + UNIT_WIDTH + 2.0)
    plan = Plan()
    joins = plan_array(plan, rows, array_x)
    islands, stripes, devices_right = plan_devices(plan, array_x + 2 * PITCH + 0.6)
    if devices_right > ring_x[1] - 1.5:
        sys.exit("error: the MOS row is wider than the array")
    place_risers(plan, ring_x)
    tracks, counts = assign_tracks(plan, ring_x)

    # stack the channels and rows bottom to top
    channel_y = {}
    y = 1.0
    channel_y[0] = y
    y += 0.5 + counts[0] * TRACK_PITCH + 0.6
    device_y = y + 0.52
    y = device_y + 10 + 0.4
    channel_y[1] = y
    row_y = {}
    for row in range(3):
        y += 0.5 + counts[row + 1] * TRACK_PITCH + 0.4
        row_y[row] = y
        y += UNIT_HEIGHT + 0.4
        channel_y[row + 2] = y
    y += 0.5 + counts[4] * TRACK_PITCH + 0.4
    ring_top = y + 1.0

    # substrate ring
    drawing.tap_ring("p", ring_x[0], 0.0, ring_x[1], ring_top)

    draw_array(drawing, rows, joins, array_x, row_y, (ring_x[0] + 0.25, ring_x[1] - 0.25))
    draw_devices(drawing, islands, stripes, device_y)

    # tracks
    print("routing the channels")
    track_y = {}
    for (channel, net), (index, x0, x1) in tracks.items():
        ty = snap(channel_y[channel] + 0.5 + index * TRACK_PITCH)
        track_y[(channel, net)] = ty
        drawing.box("met2", x0, ty, x1, ty + TRACK)
        if net == "vss":
            ring = ring_x[0] if abs(x0 - ring_x[0] - 0.05) < 1e-6 else ring_x[1] - 0.5
            drawing.box("met2", min(x0, ring), ty, max(x1, ring + 0.5), ty + TRACK)
            drawing.via1(ring, ty, ring + 0.5, ty + TRACK)
        if net in PORTS:
            drawing.label("met2", net, (x0 + x1) / 2, ty + TRACK / 2)

    # strips from each pin to its track
    strips = []
    for net, channel, x0, x1, side, edge in plan.pins:
        ty = track_y[(channel, net)]
        if edge[0] == "head":
            _, row, face = edge
            if face == "bottom":
                reach = row_y[row] + 1.0
            else:
                reach = row_y[row] + UNIT_HEIGHT - 1.0
        elif edge[0] == "column":
            reach = device_y - 0.06
        elif edge[0] == "gate":
            reach = device_y - 0.21
        else:
            reach = device_y - 0.3
        low, high = (ty, reach) if side == "above" else (reach, ty + TRACK)
        drawing.box("met1", x0, low, x1, high)
        drawing.via1(x0, ty, x1, ty + TRACK)
        strips.append((net, x0, x1, low, high))
    check_strips(strips)

    # risers
    for net, (x, low, high) in plan.risers.items():
        ys = [track_y[(channel, net)] for channel in range(low, high + 1) if (channel, net) in track_y]
        drawing.box("met3", x, min(ys), x + RISER, max(ys) + TRACK)
        for ty in ys:
            drawing.via2(x, ty, x + RISER, ty + TRACK)

    print(f"block is {ring_x[1] - ring_x[0]:.2f} x {ring_top:.2f} um")
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"wrote {output}")


def check_strips(strips):
    # stop on two metal1 strips of different nets closer than the spacing rule
    for index, (net, x0, x1, y0, y1) in enumerate(strips):
        for other, ox0, ox1, oy0, oy1 in strips[index + 1:]:
            if other == net:
                continue
            if x0 < ox1 + 0.14 and ox0 < x1 + 0.14 and y0 < oy1 + 0.14 and oy0 < y1 + 0.14:
                sys.exit(f"error: the metal1 strips of {net} and {other} meet at x={x0:.2f}")


if __name__ == "__main__":
    main()
