# Sapflat drawn cells

import math
import os
import subprocess
import sys
import tempfile

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PNP_GDS = (f"{PDK_ROOT}/sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/"
           "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")
MAGIC_RC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"
OUTPUT = "build/gds"
GRID = 0.005

# ea_input sizes, as in analog/ea_input.spice
PAIR_WIDTH = 20
PAIR_LENGTH = 10
PAIR_UNITS = 12
LOAD_WIDTH = 24
LOAD_LENGTH = 15
LOAD_SPLIT = 12
LOAD_ROWS = 3

TAP = (65, 44)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)

# pnp array
# Abutted units fail difftap.3, and 6.97 or 7.0 um fails psdm.1, so the units sit 7.2 um apart.
PNP_PITCH = 7.2
PNP_SIZE = 6.7
ARRAY_SIDE = 5
COLLECTOR_RING = (0.13, 0.625)
BASE_RING = (0.945, 1.305)
EMITTER_PAD = (1.825, 4.875)
PAD_CLEARANCE = 0.375
CONTACT = 0.17
CONTACT_PITCH = 0.5
VIA = 0.15
VIA_PITCH = 0.4
STRAP_WIDTH = 0.7
SPINE_WIDTH = 0.3
PIN_LENGTH = 1.0

# ea_input rows
# Each load device is drawn as LOAD_SPLIT parallel units so that the two interleave; LVS merges them.
# The units of both sides share LOAD_ROWS rows, ABBA in each row and mirrored from row to row.
TRACK_WIDTH = 0.5
PATCH = 0.32
WELL_GAP = 3.0
# Abutted load units leave their p+ implant rings 0.12 um apart (psdm.1 asks 0.38), and a gap
# under 0.7 um between their thick-oxide markers breaks hvi.2a.
LOAD_GAP = 0.7
SPINE_STEP = 1.0
PAIR_TRACKS = {"top": "INP", "upper": "OUT1B", "lower": "OUT1", "bottom": "INM"}
LOAD_TRACKS = {"top": "OUT1B", "upper": "OUT1B", "lower": "OUT1", "bottom": None}
SPINES = {"INP": -1, "OUT1B": -2, "INM": 1, "OUT1": 2}

# r_ratio sizes, as in analog/r_ratio.spice
RATIO_NETLIST = "analog/r_ratio.spice"
RESISTOR = "sky130_fd_pr__res_high_po_1p41"
RESISTOR_WIDTH = 1.41
RESISTOR_LENGTH = 22.02
RATIO_PORTS = ("B", "QB", "VREF", "TAP4", "TAP3", "TAP2", "TAP1", "TAP0", "RC", "VSS")

# r_ratio rows and channels
RATIO_ROWS = 2
# Stubs of a row's bottom heads sit right of centre and those of its top heads left of it, so that
# two rows facing one channel never put two stubs at the same x.
STUB_OFFSET = 0.3
STUB_WIDTH = 0.3
RATIO_TRACK_PITCH = 0.7
RATIO_TRACK_WIDTH = 0.32
TRACK_END = 0.25
HEAD_CLEARANCE = 0.4
ROW_GAP = 0.5
RATIO_SPINE_STEP = 1.0


def snap(value):
    return round(value / GRID) * GRID


def rectangle(cell, layer, x0, y0, x1, y1):
    corners = (snap(x0), snap(y0)), (snap(x1), snap(y1))
    cell.add(gdstk.rectangle(*corners, layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def pnp_nets():
    centre = ARRAY_SIDE // 2
    nets = {}
    for col in range(ARRAY_SIDE):
        for row in range(ARRAY_SIDE):
            ring = max(abs(col - centre), abs(row - centre))
            if ring == 0:
                nets[col, row] = "A"
            elif ring == 1:
                nets[col, row] = "QB"
            elif (col, row) == (centre, 0):
                nets[col, row] = "Q3E"
            else:
                nets[col, row] = "VSS"
    return nets


def ring_contacts(cell, x, y, ring):
    inner, outer = ring
    near = snap((inner + outer - CONTACT) / 2)
    far = PNP_SIZE - CONTACT - near
    start = snap(outer + CONTACT_PITCH - CONTACT / 2)
    count = int((far - CONTACT_PITCH - start) / CONTACT_PITCH) + 1
    for k in range(count):
        along = start + k * CONTACT_PITCH
        for cx, cy in ((along, near), (along, far), (near, along), (far, along)):
            rectangle(cell, MCON, x + cx, y + cy, x + cx + CONTACT, y + cy + CONTACT)


def emitter_strap(cell, x, y, track):
    low, high = EMITTER_PAD
    rectangle(cell, MET2, x + low, y + track, x + high, y + track + STRAP_WIDTH)
    first = low + 0.275
    count = int((high - 0.2 - first) / VIA_PITCH) + 1
    middle = track + STRAP_WIDTH / 2
    for k in range(count):
        cx = first + k * VIA_PITCH
        rectangle(cell, VIA1, x + cx - VIA / 2, y + middle - VIA / 2,
                  x + cx + VIA / 2, y + middle + VIA / 2)


def q_array(library):
    unit = gdstk.read_gds(PNP_GDS).top_level()[0]
    library.add(unit)
    cell = library.new_cell("q_array")
    nets = pnp_nets()
    side = (ARRAY_SIDE - 1) * PNP_PITCH + PNP_SIZE
    low, high = EMITTER_PAD
    lower_track = low + 0.175
    upper_track = high - 0.175 - STRAP_WIDTH

    # place units
    for col, row in nets:
        cell.add(gdstk.Reference(unit, (col * PNP_PITCH, row * PNP_PITCH)))

    # tie bases and collectors to the VSS sheet
    holes = []
    for (col, row), net in nets.items():
        x, y = col * PNP_PITCH, row * PNP_PITCH
        ring_contacts(cell, x, y, COLLECTOR_RING)
        ring_contacts(cell, x, y, BASE_RING)
        if net != "VSS":
            holes.append(gdstk.rectangle((x + low - PAD_CLEARANCE, y + low - PAD_CLEARANCE),
                                         (x + high + PAD_CLEARANCE, y + high + PAD_CLEARANCE)))

    # draw VSS sheet over dummy emitters
    sheet = gdstk.boolean(gdstk.rectangle((0, 0), (side, side)), holes, "not",
                          layer=MET1[0], datatype=MET1[1])
    cell.add(*sheet)

    # strap emitters
    centre = ARRAY_SIDE // 2
    for (col, row), net in sorted(nets.items()):
        x, y = col * PNP_PITCH, row * PNP_PITCH
        if net == "A":
            emitter_strap(cell, x, y, upper_track)
        elif net in ("QB", "Q3E"):
            emitter_strap(cell, x, y, lower_track)

    # join Q2 rows on a spine west of them
    spine = (centre - 1) * PNP_PITCH - (PNP_PITCH - PNP_SIZE) / 2
    spine_low = spine - SPINE_WIDTH / 2
    for row in range(centre - 1, centre + 2):
        y = row * PNP_PITCH + lower_track
        rectangle(cell, MET2, spine_low, y, (centre + 1) * PNP_PITCH + high, y + STRAP_WIDTH)
    rectangle(cell, MET2, spine_low, (centre - 1) * PNP_PITCH + lower_track,
              spine_low + SPINE_WIDTH, side + PIN_LENGTH)

    # run A out east and Q3E out south
    y = centre * PNP_PITCH + upper_track
    rectangle(cell, MET2, centre * PNP_PITCH + low, y, side + PIN_LENGTH, y + STRAP_WIDTH)
    x = centre * PNP_PITCH + PNP_SIZE / 2
    rectangle(cell, MET2, x - STRAP_WIDTH / 2, -PIN_LENGTH, x + STRAP_WIDTH / 2,
              lower_track + STRAP_WIDTH)

    # label ports
    label(cell, MET2_LABEL, "A", side + PIN_LENGTH / 2, y + STRAP_WIDTH / 2)
    label(cell, MET2_LABEL, "QB", spine, side + PIN_LENGTH / 2)
    label(cell, MET2_LABEL, "Q3E", x, -PIN_LENGTH / 2)
    label(cell, MET1_LABEL, "VSS", (PNP_SIZE + PNP_PITCH) / 2, PNP_PITCH / 2)
    return cell


def magic_device(device, width, length, options="nf 1 guard 1 viagl 100 viagr 100"):
    script = (f"load unit -silent\nbox 0 0 0 0\n"
              f"magic::gencell sky130::{device} device w {width} l {length} {options}\n"
              "gds write unit\nquit -noprompt\n")
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "generate.tcl"), "w") as handle:
            handle.write(script)
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGIC_RC, "generate.tcl"],
                       cwd=folder, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        library = gdstk.read_gds(os.path.join(folder, "unit.gds"))
    print(f"layout: generated {device} w={width} l={length}")
    return next(cell for cell in library.cells if cell.name.startswith(device))


def device_terminals(unit):
    metal = [p for p in unit.polygons if (p.layer, p.datatype) == MET1]
    boxes = [q.bounding_box() for q in gdstk.boolean(metal, [], "or")]
    vertical = sorted((b for b in boxes if b[1][1] - b[0][1] > b[1][0] - b[0][0]), key=lambda b: b[0][0])
    horizontal = sorted((b for b in boxes if b[1][1] - b[0][1] <= b[1][0] - b[0][0]), key=lambda b: b[0][1])
    guard_left, source, drain, guard_right = vertical
    gate_bottom, gate_top = horizontal
    return {"guard_left": guard_left, "source": source, "drain": drain, "guard_right": guard_right,
            "bottom": gate_bottom, "top": gate_top}


def via_patch(cell, x, y):
    rectangle(cell, MET1, x - PATCH / 2, y - PATCH / 2, x + PATCH / 2, y + PATCH / 2)
    rectangle(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def device_row(cell, unit, pattern, tracks, x0, y0, gap):
    """Place one row of units; return each track's y and a point on the row's supply."""
    parts = device_terminals(unit)
    (left, bottom), (right, top) = unit.bounding_box()
    pitch = right - left + gap
    drain = parts["drain"]
    drain_x = (drain[0][0] + drain[1][0]) / 2
    drain_middle = (drain[0][1] + drain[1][1]) / 2
    drain_offset = (drain[1][1] - drain[0][1]) / 4
    track_y = {"top": (parts["top"][0][1] + parts["top"][1][1]) / 2,
               "upper": drain_middle + drain_offset,
               "lower": drain_middle - drain_offset,
               "bottom": (parts["bottom"][0][1] + parts["bottom"][1][1]) / 2}
    gate_left, gate_right = parts["top"][0][0], parts["top"][1][0]
    gate_xs = [gate_left + (gate_right - gate_left) * k / 4 for k in (1, 2, 3)]
    guard_low, guard_high = parts["guard_left"][0][1], parts["guard_left"][1][1]

    for k, nets in enumerate(pattern):
        x = x0 + k * pitch - left
        cell.add(gdstk.Reference(unit, (x, y0)))

        # join source to its guard
        source = parts["source"]
        rectangle(cell, MET1, x + parts["guard_left"][0][0], y0 + source[0][1], x + source[1][0], y0 + source[1][1])

        # tie dummy drain and gate to the guard
        # Narrow ties rather than one plate, because metal wider than 3 um needs 0.28 um to the gate strips.
        if nets is None:
            drain = parts["drain"]
            rectangle(cell, MET1, x + drain[0][0], y0 + drain[0][1], x + parts["guard_right"][1][0], y0 + drain[1][1])
            for side in ("top", "bottom"):
                strip = parts[side]
                rectangle(cell, MET1, x + parts["guard_left"][0][0], y0 + strip[0][1], x + strip[0][0], y0 + strip[1][1])
            continue

        # drop gate and drain to their tracks
        gate, drain_net = nets
        gate_side = "top" if tracks["top"] == gate else "bottom"
        drain_side = "upper" if tracks["upper"] == drain_net else "lower"
        for gate_x in gate_xs:
            via_patch(cell, x + gate_x, y0 + track_y[gate_side])
        via_patch(cell, x + drain_x, y0 + track_y[drain_side])

    # join guards between units
    for k in range(1, len(pattern)):
        x = x0 + k * pitch - left
        rectangle(cell, MET1, x - pitch + parts["guard_right"][0][0], y0 + guard_low,
                  x + parts["guard_left"][1][0], y0 + guard_high)
    source = parts["source"]
    supply = (x0 - left + (parts["guard_left"][0][0] + source[1][0]) / 2, y0 + (source[0][1] + source[1][1]) / 2)
    return {side: y0 + track_y[side] for side in track_y}, supply


def ea_input(library):
    pair = magic_device("sky130_fd_pr__pfet_g5v0d10v5", PAIR_WIDTH, PAIR_LENGTH)
    load = magic_device("sky130_fd_pr__nfet_g5v0d10v5", LOAD_WIDTH / LOAD_SPLIT, LOAD_LENGTH)
    cell = library.new_cell("ea_input")
    plus, minus = ("INP", "OUT1B"), ("INM", "OUT1")
    first, second = ("OUT1B", "OUT1B"), ("OUT1B", "OUT1")

    # interleave as ABBA rows between dummies
    order = [k % 4 in (0, 3) for k in range(PAIR_UNITS)]
    pair_rows = [[None] + [plus if a else minus for a in order] + [None],
                 [None] + [minus if a else plus for a in order] + [None]]
    load_order = [k % 4 in (0, 3) for k in range(2 * LOAD_SPLIT // LOAD_ROWS)]
    load_rows = [[None] + [first if a != (r % 2 == 1) else second for a in load_order] + [None]
                 for r in range(LOAD_ROWS)]

    # place load rows, then pair rows above them
    (pair_left, pair_bottom), (pair_right, pair_top) = pair.bounding_box()
    (load_left, load_bottom), (load_right, load_top) = load.bounding_box()
    pair_span = len(pair_rows[0]) * (pair_right - pair_left)
    load_pitch = load_right - load_left + LOAD_GAP
    load_span = len(load_rows[0]) * load_pitch - LOAD_GAP
    load_x = snap((pair_span - load_span) / 2)
    load_step = snap(load_top - load_bottom + LOAD_GAP)
    rows = []
    for r, pattern in enumerate(load_rows):
        load_track_y, supply = device_row(cell, load, pattern, LOAD_TRACKS, load_x, r * load_step, LOAD_GAP)
        rows.append((LOAD_TRACKS, load_track_y))
        if r == 0:
            vss = supply

    # join load guards across rows
    load_guard = device_terminals(load)
    low = load_guard["guard_left"][0][1]
    high = (LOAD_ROWS - 1) * load_step + load_guard["guard_left"][1][1]
    for k in range(1, len(load_rows[0])):
        x = load_x + k * load_pitch - load_left
        rectangle(cell, MET1, x - load_pitch + load_guard["guard_right"][0][0], low,
                  x + load_guard["guard_left"][1][0], high)

    first_y = (LOAD_ROWS - 1) * load_step + load_top + WELL_GAP - pair_bottom
    last_y = first_y + (len(pair_rows) - 1) * (pair_top - pair_bottom)
    for k, pattern in enumerate(pair_rows):
        pair_track_y, tail = device_row(cell, pair, pattern, PAIR_TRACKS, 0, first_y + k * (pair_top - pair_bottom), 0)
        rows.append((PAIR_TRACKS, pair_track_y))

    # join pair guards across rows
    pitch = pair_right - pair_left
    guard = device_terminals(pair)
    low, high = first_y + guard["guard_left"][0][1], last_y + guard["guard_left"][1][1]
    for k in range(1, len(pair_rows[0])):
        x = k * pitch
        rectangle(cell, MET1, x - pair_right + guard["guard_right"][0][0], low,
                  x - pair_left + guard["guard_left"][1][0], high)

    # run tracks out to spines
    left_edge = min(0, load_x) - SPINE_STEP
    right_edge = max(pair_span, load_x + load_span) + SPINE_STEP
    spine_x = {net: (left_edge if step < 0 else right_edge) + step * SPINE_STEP for net, step in SPINES.items()}
    reach = {net: [] for net in SPINES}
    for tracks, track_y in rows:
        row_left = load_x if tracks is LOAD_TRACKS else 0
        row_right = row_left + (load_span if tracks is LOAD_TRACKS else pair_span)
        for side, net in tracks.items():
            if net is None:
                continue
            spine = spine_x[net]
            start, end = (spine - TRACK_WIDTH / 2, row_right) if spine < row_left else (row_left, spine + TRACK_WIDTH / 2)
            rectangle(cell, MET2, start, track_y[side] - TRACK_WIDTH / 2, end, track_y[side] + TRACK_WIDTH / 2)
            rectangle(cell, VIA1, spine - VIA / 2, track_y[side] - VIA / 2, spine + VIA / 2, track_y[side] + VIA / 2)
            reach[net].append(track_y[side])
    for net, x in spine_x.items():
        rectangle(cell, MET1, x - TRACK_WIDTH / 2, min(reach[net]) - TRACK_WIDTH / 2,
                  x + TRACK_WIDTH / 2, max(reach[net]) + TRACK_WIDTH / 2)
        label(cell, MET1_LABEL, net, x, max(reach[net]))

    # label supplies on a source join
    label(cell, MET1_LABEL, "TAIL", *tail)
    label(cell, MET1_LABEL, "VSS", *vss)
    return cell


def ratio_units():
    """Read each unit's kind and its two nets from the netlist."""
    units = []
    with open(RATIO_NETLIST) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 4 and words[4] == "sky130_fd_pr__res_high_po":
                units.append((words[0][1:].split("_")[0], words[1], words[2]))
    return units


def ratio_slots(units):
    """Give every unit a (row, column): R1 at the row centres, each other kind spread along the rows."""
    columns = len(units) // RATIO_ROWS
    centre = columns // 2

    # walk the rows in alternate directions
    path = [(row, col if row % 2 == 0 else columns - 1 - col) for row in range(RATIO_ROWS) for col in range(columns)]
    r1 = [k for k, unit in enumerate(units) if unit[0] == "r1"]
    slots = dict(zip(r1, [(row, centre) for row in range(RATIO_ROWS)]))

    # spread each kind evenly over the free slots
    free = [slot for slot in path if slot[1] != centre]
    kinds = {}
    for k, unit in enumerate(units):
        if k not in slots:
            kinds.setdefault(unit[0], []).append(k)
    order = sorted(((index + 0.5) / len(members), rank, k)
                   for rank, members in enumerate(kinds.values()) for index, k in enumerate(members))
    slots.update(zip((k for _, _, k in order), free))
    return slots, columns


def assign_tracks(intervals):
    """Pack (net, low, high) intervals onto the fewest tracks; return each net's track index."""
    ends, track = [], {}
    for net, low, high in sorted(intervals, key=lambda item: item[1]):
        index = next((i for i, end in enumerate(ends) if end + RATIO_TRACK_PITCH - RATIO_TRACK_WIDTH < low), len(ends))
        if index == len(ends):
            ends.append(high)
        ends[index] = high
        track[net] = index
    return track


def r_ratio(library):
    units = ratio_units()
    slots, columns = ratio_slots(units)
    row_cell = magic_device(RESISTOR, RESISTOR_WIDTH, RESISTOR_LENGTH, f"nx {columns + 2} guard 1")
    cell = library.new_cell("r_ratio")

    # read stripe and head positions from the generated row
    metal = [p.bounding_box() for p in row_cell.polygons if (p.layer, p.datatype) == MET1]
    stripe_x = sorted({round((low[0] + high[0]) / 2, 3) for low, high in metal})
    top_head = max(metal, key=lambda box: box[1][1])
    bottom_head = min(metal, key=lambda box: box[0][1])
    taps = [p.bounding_box() for p in row_cell.polygons if (p.layer, p.datatype) == TAP]
    guard_top = max(box[1][1] for box in taps) - CONTACT / 2
    guard_bottom = min(box[0][1] for box in taps) + CONTACT / 2
    (left, bottom), (right, top) = row_cell.bounding_box()
    head_y = {"bottom": (bottom_head[0][1] + bottom_head[1][1]) / 2, "top": (top_head[0][1] + top_head[1][1]) / 2}
    guard_y = {"bottom": guard_bottom, "top": guard_top}

    # orient each unit so that its nets stay in channels they already use
    # Channel c lies under row c, so a row's bottom heads face channel c and its top heads channel c + 1.
    dummies = [("dummy", "VSS", "VSS", (row, col)) for row in range(RATIO_ROWS) for col in (-1, columns)]
    used = {}
    pins = []
    for _, first, second, slot in dummies + [unit + (slots[k],) for k, unit in enumerate(units)]:
        row, col = slot
        ends = (("bottom", row), ("top", row + 1))
        straight = (ends[0][1] in used.get(first, ())) + (ends[1][1] in used.get(second, ()))
        crossed = (ends[1][1] in used.get(first, ())) + (ends[0][1] in used.get(second, ()))
        if crossed > straight:
            ends = ends[::-1]
        for net, (end, channel) in zip((first, second), ends):
            x = stripe_x[col + 1] + (STUB_OFFSET if end == "bottom" else -STUB_OFFSET)
            used.setdefault(net, set()).add(channel)
            pins.append((net, channel, x, row, end))

    # join nets that reach several channels on spines west of the rows
    array_right = right + RATIO_SPINE_STEP
    spanning = sorted(net for net, channels in used.items() if len(channels) > 1)
    spine_x = {net: left - (k + 1) * RATIO_SPINE_STEP for k, net in enumerate(spanning)}

    # pack each channel's nets onto tracks
    channels = range(RATIO_ROWS + 1)
    extent = {}
    for net, channel, x, _, _ in pins:
        low, high = extent.get((channel, net), (x, x))
        extent[channel, net] = min(low, x, spine_x.get(net, x)), max(high, x)
    intervals = {channel: [] for channel in channels}
    for (channel, net), (low, high) in extent.items():
        if net in RATIO_PORTS:
            high = array_right + PIN_LENGTH
        intervals[channel].append((net, low - TRACK_END, high + TRACK_END))
    tracks = {channel: assign_tracks(intervals[channel]) for channel in channels}
    counts = {channel: max(tracks[channel].values(), default=-1) + 1 for channel in channels}

    # stack rows with room for each channel between them
    row_y = [0]
    for channel in range(1, RATIO_ROWS):
        span = 2 * HEAD_CLEARANCE + counts[channel] * RATIO_TRACK_PITCH
        row_y.append(row_y[-1] + max(top - bottom + ROW_GAP, top_head[1][1] - bottom_head[0][1] + span))
    track_y = {}
    for channel in channels:
        if channel == 0:
            base, step = bottom_head[0][1] - HEAD_CLEARANCE - RATIO_TRACK_PITCH / 2, -RATIO_TRACK_PITCH
        else:
            base, step = row_y[channel - 1] + top_head[1][1] + HEAD_CLEARANCE + RATIO_TRACK_PITCH / 2, RATIO_TRACK_PITCH
        for net, index in tracks[channel].items():
            track_y[channel, net] = base + index * step
    for y in row_y:
        cell.add(gdstk.Reference(row_cell, (0, y)))

    # drop a stub from every head to its track
    # Dummy and R_c ends on VSS also take a contact on the guard ring that their stub crosses.
    for net, channel, x, row, end in pins:
        y = track_y[channel, net]
        head = row_y[row] + head_y[end]
        reach = math.copysign(VIA_PITCH / 2, y - head)
        rectangle(cell, MET1, x - STUB_WIDTH / 2, min(head, y + reach), x + STUB_WIDTH / 2, max(head, y + reach))
        rectangle(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        if net == "VSS":
            guard = row_y[row] + guard_y[end]
            rectangle(cell, MCON, x - CONTACT / 2, guard - CONTACT / 2, x + CONTACT / 2, guard + CONTACT / 2)

    # draw tracks and spines
    for channel in channels:
        for net, low, high in intervals[channel]:
            y = track_y[channel, net]
            rectangle(cell, MET2, low, y - RATIO_TRACK_WIDTH / 2, high, y + RATIO_TRACK_WIDTH / 2)
    for net, x in spine_x.items():
        levels = [y for (channel, name), y in track_y.items() if name == net]
        low, high = min(levels) - VIA_PITCH / 2, max(levels) + VIA_PITCH / 2
        rectangle(cell, MET1, x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
        for y in levels:
            rectangle(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    # label ports at the east ends of their tracks
    for net in RATIO_PORTS:
        channel = min(channel for channel in channels if (channel, net) in track_y)
        label(cell, MET2_LABEL, net, array_right + PIN_LENGTH / 2, track_y[channel, net])
    print(f"layout: r_ratio {len(units)} units in {RATIO_ROWS} rows, tracks {list(counts.values())}, "
          f"{len(spine_x)} spines")
    return cell


def write(cell):
    library = gdstk.Library("sapflat")
    library.add(cell, *cell.dependencies(True))
    path = f"{OUTPUT}/{cell.name}.gds"
    library.write_gds(path)
    print(f"layout: wrote {path}")


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    library = gdstk.Library("sapflat")
    write(q_array(library))
    write(ea_input(library))
    write(r_ratio(library))
    return 0


if __name__ == "__main__":
    sys.exit(main())
