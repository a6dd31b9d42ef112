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
LOAD_WIDTH = 2
LOAD_LENGTH = 15
LOAD_UNITS = 12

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
CUT_ENCLOSURE = 0.1
STRAP_WIDTH = 0.7
SPINE_WIDTH = 0.3
PIN_LENGTH = 1.0
# The QB spine runs over the west column of dummies, which carries no metal 2.
QB_SPINE_WIDTH = 6.0
QB_TRACK_WIDTH = 2.6
# Metal 2 wider than 3 um needs 0.28 um to its neighbours (m2.3b).
WIDE_SPACE = 0.3

# ea_input rows
# Both groups sit in two rows of twelve between dummies, ABBA in one row and BAAB in the other.
# The lower load row is flipped so that the two load rows face one VSS rail between them.
TRACK_WIDTH = 0.5
PATCH = 0.32
WELL_GAP = 3.0
# Abutted load units leave their p+ implant rings 0.12 um apart (psdm.1 asks 0.38), and a gap
# under 0.7 um between their thick-oxide markers breaks hvi.2a.
LOAD_GAP = 0.7
SPINE_STEP = 1.0
TAIL_RAIL = 2.8
# Rails wider than 3 um need 0.28 um to other metal 2 (m2.3b).
RAIL_SPACE = 0.3
# Guard feet stop 0.15 um short of the gate strips' metal 1.
FOOT = 0.8
PAIR_TRACKS = {"top": "INP", "upper": "OUT1B", "lower": "OUT1", "bottom": "INM"}
LOAD_TRACKS = ({"top": "OUT1B", "upper": "OUT1", "lower": "OUT1B", "bottom": None},
               {"top": "OUT1B", "upper": "OUT1B", "lower": "OUT1", "bottom": None})
SPINES = {"INP": -1, "OUT1B": -2, "INM": 1, "OUT1": 2}

# r_ratio sizes, as in analog/r_ratio.spice
RATIO_NETLIST = "analog/r_ratio.spice"
RESISTOR = "sky130_fd_pr__res_high_po_1p41"
RESISTOR_WIDTH = 1.41
RESISTOR_LENGTH = 22.02
RATIO_PORTS = ("B", "QB", "VREF", "TAP4", "TAP3", "TAP2", "TAP1", "TAP0", "RC", "VSS")

# r_ratio placement
# One letter a column, west to east: d dummy, r R1, f R_out fixed part, c R_c, A to H the trim groups
# in chain order (A to D segment 3, E and F segment 2, G segment 1, H segment 0). The trim groups run
# as a serpentine so that neighbours share a head strap, and meet across the middle channel at TAP3.
# R1 sits 27.5 columns either side of the centre, near the rms distance of the other units, so that a
# bowl-shaped gradient moves it as it moves R_out and R_c. The runs and the unequal row ends set the
# weighted centroids of R1, R_out and R_c within 0.25 um of one another.
RATIO_PLACEMENT = (
    "d" + "cccffccccccrcccccff" + "H" * 14 + "G" * 7 + "F" * 7 + "E" * 7 + "cccccccfccccccccccccffff" + "d",
    "dd" + "cccccfffcccccccccccffc" + "A" * 7 + "B" * 7 + "C" * 7 + "D" * 7 + "cccffccffccccccrcccccc" + "dddddd",
)
RATIO_TRIM_GROUPS = {"trim3": "ABCD", "trim2": "EF", "trim1": "G", "trim0": "H"}
RATIO_KINDS = {"r1": "r", "ro": "f", "rc": "c"}
# R1 is walked from row 0, the series strings along row 1 eastward and back along row 0.
RATIO_WALK = {"r": ((0, 1), (1, 1)), "f": ((1, 1), (0, -1)), "c": ((1, 1), (0, -1))}

# r_ratio wiring
VIA2 = (69, 44)
MET3 = (70, 20)
# Stubs of a row's bottom heads sit right of centre and those of its top heads left of it, so that
# two rows facing one channel never put two stubs at the same x.
STUB_OFFSET = 0.3
STUB_WIDTH = 0.35
# Tracks are wide enough for two vias a stub, since the links of R_out carry its current.
RATIO_TRACK_PITCH = 1.2
RATIO_TRACK_WIDTH = 0.8
TRACK_END = 0.4
# Stubs cover their track, and VSS heads reach 0.75 um past their own head over the guard ring, so
# tracks keep 0.8 um from the heads of both rows.
HEAD_CLEARANCE = 0.8
ROW_GAP = 0.5
RATIO_SPINE_STEP = 1.0
VIA_SPACE = 0.17
VIA2_SIZE = 0.2
VIA2_SPACE = 0.2
MCON_SPACE = 0.19
GUARD_ENCLOSURE = 0.06
BRIDGE_WIDTH = 1.5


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

    # join Q2 rows on a wide spine west of them
    spine_high = (centre - 1) * PNP_PITCH - (PNP_PITCH - PNP_SIZE - SPINE_WIDTH) / 2
    spine_low = spine_high - QB_SPINE_WIDTH
    track_top = {row: row * PNP_PITCH + lower_track + QB_TRACK_WIDTH for row in (centre - 1, centre + 1)}
    track_top[centre] = centre * PNP_PITCH + lower_track + STRAP_WIDTH
    track_bottom = {row: row * PNP_PITCH + lower_track for row in (centre - 1, centre + 1)}
    track_bottom[centre] = track_top[centre - 1] + WIDE_SPACE
    for row in range(centre - 1, centre + 2):
        rectangle(cell, MET2, spine_low, track_bottom[row], (centre + 1) * PNP_PITCH + high, track_top[row])
    rectangle(cell, MET2, spine_low, track_bottom[centre - 1], spine_high, side + PIN_LENGTH)

    # run A out east over the centre row, and Q3E out south
    # A's route fills the space between the QB tracks of the centre row and the row above.
    a_low = track_top[centre] + WIDE_SPACE
    a_high = track_bottom[centre + 1] - WIDE_SPACE
    rectangle(cell, MET2, centre * PNP_PITCH + low, a_low, side + PIN_LENGTH, a_high)
    x = centre * PNP_PITCH + PNP_SIZE / 2
    rectangle(cell, MET2, x - STRAP_WIDTH / 2, -PIN_LENGTH, x + STRAP_WIDTH / 2,
              lower_track + STRAP_WIDTH)

    # label ports
    label(cell, MET2_LABEL, "A", side + PIN_LENGTH / 2, (a_low + a_high) / 2)
    label(cell, MET2_LABEL, "QB", (spine_low + spine_high) / 2, side + PIN_LENGTH / 2)
    label(cell, MET2_LABEL, "Q3E", x, -PIN_LENGTH / 2)
    label(cell, MET1_LABEL, "VSS", (PNP_SIZE + PNP_PITCH) / 2, PNP_PITCH / 2)
    print(f"layout: q_array A route {side + PIN_LENGTH - centre * PNP_PITCH - low:.1f} um long and "
          f"{a_high - a_low:.1f} um wide, QB spine {QB_SPINE_WIDTH:.1f} um wide")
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


def cut_array(cell, layer, size, space, x0, y0, x1, y1):
    """Fill a box with as many cuts as fit inside CUT_ENCLOSURE."""
    pitch = size + space
    across = int((x1 - x0 - 2 * CUT_ENCLOSURE + space) / pitch + 1e-6)
    up = int((y1 - y0 - 2 * CUT_ENCLOSURE + space) / pitch + 1e-6)
    first_x = snap((x0 + x1 - across * pitch + space) / 2)
    first_y = snap((y0 + y1 - up * pitch + space) / 2)
    for i in range(across):
        for j in range(up):
            x, y = first_x + i * pitch, first_y + j * pitch
            rectangle(cell, layer, x, y, x + size, y + size)


def device_row(cell, unit, pattern, tracks, x0, y0, gap, flip=False):
    """Place one row of units; return each track's y and each unit's origin."""
    parts = device_terminals(unit)
    (left, bottom), (right, top) = unit.bounding_box()
    pitch = right - left + gap
    sign = -1 if flip else 1

    def metal(x, x_low, y_low, x_high, y_high):
        low, high = sorted((y0 + sign * y_low, y0 + sign * y_high))
        rectangle(cell, MET1, x + x_low, low, x + x_high, high)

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
    guard_left, guard_right, source = parts["guard_left"], parts["guard_right"], parts["source"]
    guard_low, guard_high = guard_left[0][1], guard_left[1][1]

    origins = []
    for k, nets in enumerate(pattern):
        x = x0 + k * pitch - left
        origins.append((x, y0))
        cell.add(gdstk.Reference(unit, (x, y0), x_reflection=flip))

        # join source to guard, and widen the guard into a foot
        metal(x, guard_left[0][0], source[0][1], source[1][0], source[1][1])
        metal(x, guard_left[0][0], guard_low, guard_left[0][0] + FOOT, guard_high)

        # tie dummy drain and gate to the guard
        # Narrow ties rather than one plate, because metal wider than 3 um needs 0.28 um to the gate strips.
        if nets is None:
            metal(x, drain[0][0], drain[0][1], guard_right[1][0], drain[1][1])
            for side in ("top", "bottom"):
                strip = parts[side]
                metal(x, guard_left[0][0], strip[0][1], strip[0][0], strip[1][1])
            continue

        # drop gate and drain to their tracks
        gate, drain_net = nets
        gate_side = "top" if tracks["top"] == gate else "bottom"
        drain_side = "upper" if tracks["upper"] == drain_net else "lower"
        for gate_x in gate_xs:
            via_patch(cell, x + gate_x, y0 + sign * track_y[gate_side])
        via_patch(cell, x + drain_x, y0 + sign * track_y[drain_side])

    # widen the last guard into a foot
    metal(origins[-1][0], guard_right[1][0] - FOOT, guard_low, guard_right[1][0], guard_high)

    # join guards between units
    for k in range(1, len(pattern)):
        x = x0 + k * pitch - left
        metal(x, guard_right[0][0] - pitch, guard_low, guard_left[1][0], guard_high)
    return {side: y0 + sign * track_y[side] for side in track_y}, origins


def supply_rail(cell, unit, origins, low, high, flip=False):
    """Run a metal 2 rail from y low to high along a row and drop vias where it crosses the guard feet."""
    parts = device_terminals(unit)
    (left, _), (right, _) = unit.bounding_box()
    rectangle(cell, MET2, origins[0][0] + left, low, origins[-1][0] + right, high)
    guard = parts["guard_left"]
    guard_low, guard_high = sorted(origins[0][1] + (-y if flip else y) for y in (guard[0][1], guard[1][1]))
    feet = [x + parts["guard_left"][0][0] for x, _ in origins]
    feet.append(origins[-1][0] + parts["guard_right"][1][0] - FOOT)
    for x in feet:
        cut_array(cell, VIA1, VIA, VIA_PITCH - VIA, x, max(low, guard_low), x + FOOT, min(high, guard_high))


def ea_input(library):
    pair = magic_device("sky130_fd_pr__pfet_g5v0d10v5", PAIR_WIDTH, PAIR_LENGTH)
    load = magic_device("sky130_fd_pr__nfet_g5v0d10v5", LOAD_WIDTH, LOAD_LENGTH)
    cell = library.new_cell("ea_input")

    # interleave ABBA and BAAB rows between dummies
    def interleave(units, first, second):
        order = [k % 4 in (0, 3) for k in range(units)]
        return [[None] + [first if a else second for a in order] + [None],
                [None] + [second if a else first for a in order] + [None]]

    pair_rows = interleave(PAIR_UNITS, ("INP", "OUT1B"), ("INM", "OUT1"))
    load_rows = interleave(LOAD_UNITS, ("OUT1B", "OUT1B"), ("OUT1B", "OUT1"))

    # place load rows, the lower one flipped
    (pair_left, pair_bottom), (pair_right, pair_top) = pair.bounding_box()
    (load_left, load_bottom), (load_right, load_top) = load.bounding_box()
    pair_pitch = pair_right - pair_left
    pair_span = len(pair_rows[0]) * pair_pitch
    load_pitch = load_right - load_left + LOAD_GAP
    load_span = len(load_rows[0]) * load_pitch - LOAD_GAP
    load_x = snap((pair_span - load_span) / 2)
    load_step = snap(load_top - load_bottom + LOAD_GAP)
    rows, load_placed = [], []
    for r, pattern in enumerate(load_rows):
        tracks = LOAD_TRACKS[r]
        track_y, origins = device_row(cell, load, pattern, tracks, load_x, r * load_step, LOAD_GAP, flip=r == 0)
        rows.append((tracks, track_y, load_x, load_span))
        load_placed.append((origins, r == 0))

    # join load guards across rows
    load_guard = device_terminals(load)
    low = -load_guard["guard_left"][1][1]
    high = load_step + load_guard["guard_left"][1][1]
    for k in range(1, len(load_rows[0])):
        x = load_x + k * load_pitch - load_left
        rectangle(cell, MET1, x - load_pitch + load_guard["guard_right"][0][0], low,
                  x + load_guard["guard_left"][1][0], high)

    # run one VSS rail between load rows
    below = [rows[0][1][side] for side, net in LOAD_TRACKS[0].items() if net]
    above = [rows[1][1][side] for side, net in LOAD_TRACKS[1].items() if net]
    vss_low = max(y for y in below if y < load_step / 2) + TRACK_WIDTH / 2 + RAIL_SPACE
    vss_high = min(y for y in above if y > load_step / 2) - TRACK_WIDTH / 2 - RAIL_SPACE
    for origins, flip in load_placed:
        supply_rail(cell, load, origins, vss_low, vss_high, flip)

    # place pair rows with a TAIL rail along each
    first_y = load_step + load_top + WELL_GAP - pair_bottom
    pair_height = pair_top - pair_bottom
    for k, pattern in enumerate(pair_rows):
        y = first_y + k * pair_height
        track_y, origins = device_row(cell, pair, pattern, PAIR_TRACKS, 0, y, 0)
        rows.append((PAIR_TRACKS, track_y, 0, pair_span))
        supply_rail(cell, pair, origins, y - TAIL_RAIL / 2, y + TAIL_RAIL / 2)

    # join pair guards across rows
    # The join at the row centre also carries the tail current from the TAIL label to both rails.
    guard = device_terminals(pair)
    low = first_y + guard["guard_left"][0][1]
    high = first_y + (len(pair_rows) - 1) * pair_height + guard["guard_left"][1][1]
    for k in range(1, len(pair_rows[0])):
        x = k * pair_pitch
        rectangle(cell, MET1, x - pair_right + guard["guard_right"][0][0], low,
                  x - pair_left + guard["guard_left"][1][0], high)

    # run tracks out to spines
    left_edge = min(0, load_x) - SPINE_STEP
    right_edge = max(pair_span, load_x + load_span) + SPINE_STEP
    spine_x = {net: (left_edge if step < 0 else right_edge) + step * SPINE_STEP for net, step in SPINES.items()}
    reach = {net: [] for net in SPINES}
    for tracks, track_y, row_left, span in rows:
        row_right = row_left + span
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

    # label supplies at the row centres
    label(cell, MET1_LABEL, "TAIL", pair_span / 2, first_y + pair_height / 2)
    label(cell, MET2_LABEL, "VSS", load_x + load_span / 2, (vss_low + vss_high) / 2)

    print(f"layout: ea_input rails VSS {vss_high - vss_low:.2f} um and TAIL {TAIL_RAIL:.2f} um wide")
    return cell


def ratio_units():
    """Read each unit's name and its two nets from the netlist."""
    units = []
    with open(RATIO_NETLIST) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 4 and words[4] == "sky130_fd_pr__res_high_po":
                units.append((words[0][1:], words[1], words[2]))
    return units


def unit_letter(name):
    prefix, *rest = name.split("_")
    if prefix in RATIO_TRIM_GROUPS:
        return RATIO_TRIM_GROUPS[prefix][int(rest[0])]
    return RATIO_KINDS[prefix]


def ratio_slots(units):
    """Give every unit a (row, column) from RATIO_PLACEMENT; return them and the dummies' slots."""
    columns = {}
    for row, pattern in enumerate(RATIO_PLACEMENT):
        for col, letter in enumerate(pattern):
            columns.setdefault(letter, []).append((row, col))

    # walk the series strings in chain order
    for letter, walk in RATIO_WALK.items():
        columns[letter] = [slot for row, step in walk
                           for slot in sorted((s for s in columns[letter] if s[0] == row), key=lambda s: step * s[1])]

    # hand out each letter's columns in netlist order
    slots, taken = {}, {}
    for k, (name, _, _) in enumerate(units):
        letter = unit_letter(name)
        slots[k] = columns[letter][taken.get(letter, 0)]
        taken[letter] = taken.get(letter, 0) + 1
    for letter, members in columns.items():
        if letter != "d" and taken.get(letter) != len(members):
            raise ValueError(f"r_ratio: {taken.get(letter, 0)} units for the {len(members)} columns of {letter}")
    return slots, columns["d"]


def ratio_chains(units):
    """Split the units into R1, R_out and R_c, each a list of stages of one unit or one parallel group."""
    chains = {}
    for k, (name, first, second) in enumerate(units):
        stages = chains.setdefault({"r1": "R1", "rc": "R_c"}.get(name.split("_")[0], "R_out"), [])
        if stages and units[stages[-1][0]][1:] == (first, second):
            stages[-1].append(k)
        else:
            stages.append([k])
    return chains


def orient(stages, slots, trim):
    """Pick the channel of each stage's first net; return the channels and the links that change channel.

    Channel c lies under row c, so a unit in row r has its heads on channels r and r + 1, and the two
    rows meet only in channel 1. A link that must change channel goes over the west spine, so such
    changes are put as far west as they can go, and never inside the trim chain.
    """
    rows = [slots[stage[0]][0] for stage in stages]
    best = {channel: (0, [channel]) for channel in (rows[0], rows[0] + 1)}
    for s in range(1, len(stages)):
        pair = stages[s - 1] + stages[s]
        column = sum(slots[k][1] for k in pair) / len(pair)
        penalty = 100 if stages[s][0] in trim else 1 + column / 1000
        step = {}
        for channel in (rows[s], rows[s] + 1):
            options = []
            for previous, (cost, path) in best.items():
                out = 2 * rows[s - 1] + 1 - previous
                joined = out == channel and (rows[s] == rows[s - 1] or out == 1)
                options.append((cost + (0 if joined else penalty), path + [channel]))
            step[channel] = min(options)
        best = step
    cost, path = min(best.values())
    return path, int(cost)


def assign_tracks(intervals):
    """Pack (net, low, high) intervals onto the fewest tracks; return each net's track index."""
    ends, track = [], {}
    for net, low, high in sorted(intervals, key=lambda item: item[1]):
        gap = RATIO_TRACK_PITCH - RATIO_TRACK_WIDTH
        index = next((i for i, end in enumerate(ends) if end + gap < low), len(ends))
        if index == len(ends):
            ends.append(high)
        ends[index] = high
        track[net] = index
    return track


def ratio_centroids(units, slots, stripe_x, row_y):
    """Print the weighted centroids of R1, R_out and R_c and their distances."""
    sizes = {}
    for name, first, second in units:
        sizes[first, second] = sizes.get((first, second), 0) + 1
    sums = {}
    for k, (name, first, second) in enumerate(units):
        row, col = slots[k]
        kind = {"r1": "R1", "rc": "R_c"}.get(name.split("_")[0], "R_out")
        weight = 1 / sizes[first, second] ** 2
        x, y = stripe_x[col], row_y[row]
        total = sums.setdefault(kind, [0, 0, 0, 0])
        for i, value in enumerate((weight, weight * x, weight * y, weight * x * x)):
            total[i] += value
    centre = {kind: (sx / w, sy / w) for kind, (w, sx, sy, _) in sums.items()}
    for kind, (w, sx, sy, sxx) in sums.items():
        x, y = centre[kind]
        spread = math.sqrt(sxx / w - x * x)
        print(f"layout: r_ratio {kind} centroid x={x:.3f} y={y:.3f} um, rms x about it {spread:.2f} um")
    for a, b in (("R1", "R_out"), ("R1", "R_c"), ("R_out", "R_c")):
        print(f"layout: r_ratio {a} to {b} centroid distance {math.dist(centre[a], centre[b]):.3f} um")


def r_ratio(library):
    units = ratio_units()
    slots, dummies = ratio_slots(units)
    chains = ratio_chains(units)
    width = len(RATIO_PLACEMENT[0])
    row_cell = magic_device(RESISTOR, RESISTOR_WIDTH, RESISTOR_LENGTH, f"nx {width} guard 1")
    cell = library.new_cell("r_ratio")
    trim = {k for k, (name, _, _) in enumerate(units) if unit_letter(name) in "ABCDEFGH"}

    # read stripe and head positions from the generated row
    metal = [p.bounding_box() for p in row_cell.polygons if (p.layer, p.datatype) == MET1]
    stripe_x = sorted({round((low[0] + high[0]) / 2, 3) for low, high in metal})
    top_head = max(metal, key=lambda box: box[1][1])
    bottom_head = min(metal, key=lambda box: box[0][1])
    half_head = (top_head[1][0] - top_head[0][0]) / 2
    head_span = {"bottom": (bottom_head[0][1], bottom_head[1][1]), "top": (top_head[0][1], top_head[1][1])}
    taps = [p.bounding_box() for p in row_cell.polygons if (p.layer, p.datatype) == TAP]
    guard_y = {"bottom": min(box[0][1] for box in taps) + CONTACT / 2,
               "top": max(box[1][1] for box in taps) - CONTACT / 2}
    (left, bottom), (right, top) = row_cell.bounding_box()

    # orient every unit so that its links stay in one channel
    heads = {}
    for chain, stages in chains.items():
        path, changes = orient(stages, slots, trim)
        print(f"layout: r_ratio {chain} {len(stages)} stages, {changes} over the spine")
        for stage, channel in zip(stages, path):
            for k in stage:
                row, col = slots[k]
                first, second = units[k][1:]
                low, high = (first, second) if channel == row else (second, first)
                heads[row, "bottom", col], heads[row, "top", col] = low, high
    for row, col in dummies:
        heads[row, "bottom", col] = heads[row, "top", col] = "VSS"

    # merge neighbouring heads on one net into strapped groups
    groups = []
    for row in range(len(RATIO_PLACEMENT)):
        for side in ("bottom", "top"):
            for col in range(width):
                net = heads[row, side, col]
                if groups and groups[-1][:3] == [net, row, side] and groups[-1][4] == col - 1:
                    groups[-1][4] = col
                else:
                    groups.append([net, row, side, col, col])
    wide = {heads[slots[k][0], side, slots[k][1]] for k in trim for side in ("bottom", "top")}
    r1_nets = {units[k][2] for k in chains["R1"][0]}

    # join a net's groups: a bar where the rows face each other, a metal-3 bridge for R1, else tracks
    by_net = {}
    for group in groups:
        by_net.setdefault(group[0], []).append(group)
    bars, bridges, pins = [], [], []
    for net, members in by_net.items():
        lower = [g for g in members if g[1:3] == [0, "top"]]
        upper = [g for g in members if g[1:3] == [1, "bottom"]]
        spans = [(max(a[3], b[3]), min(a[4], b[4])) for a in lower for b in upper]
        facing = [(low, high) for low, high in spans if low <= high]
        bars += [(net, low, high) for low, high in facing]
        if net == "VSS" or len(members) < 2 or (len(members) == 2 and facing):
            continue
        if net in r1_nets and len(lower) == len(upper) == 1:
            bridges.append((net, lower[0], upper[0]))
            continue
        for g in members:
            target = sum(stripe_x[h[3]] + stripe_x[h[4]] for h in members if h is not g) / (2 * len(members) - 2)
            col = min(range(g[3], g[4] + 1), key=lambda c: abs(stripe_x[c] - target))
            x = stripe_x[col] + (STUB_OFFSET if g[2] == "bottom" else -STUB_OFFSET)
            pins.append((net, g[1] + (g[2] == "top"), x, g[1], g[2]))

    # join nets that reach several channels on spines west of the rows
    used = {}
    for net, channel, *_ in pins:
        used.setdefault(net, set()).add(channel)
    spanning = sorted(net for net, channels in used.items() if len(channels) > 1)
    spine_x = {net: left - (k + 1) * RATIO_SPINE_STEP for k, net in enumerate(spanning)}

    # pack each channel's nets onto tracks
    channels = range(len(RATIO_PLACEMENT) + 1)
    extent = {}
    for net, channel, x, _, _ in pins:
        low, high = extent.get((channel, net), (x, x))
        extent[channel, net] = min(low, x, spine_x.get(net, x)), max(high, x)
    intervals = {channel: [] for channel in channels}
    for (channel, net), (low, high) in extent.items():
        intervals[channel].append((net, low - TRACK_END, high + TRACK_END))
    tracks = {channel: assign_tracks(intervals[channel]) for channel in channels}
    counts = {channel: max(tracks[channel].values(), default=-1) + 1 for channel in channels}

    # stack rows with room for each channel between them
    row_y = [0]
    for channel in range(1, len(RATIO_PLACEMENT)):
        span = 2 * HEAD_CLEARANCE + counts[channel] * RATIO_TRACK_PITCH
        row_y.append(snap(row_y[-1] + max(top - bottom + ROW_GAP, top_head[1][1] - bottom_head[0][1] + span)))
    track_y = {}
    for channel in channels:
        if channel == 0:
            base, step = bottom_head[0][1] - HEAD_CLEARANCE - RATIO_TRACK_PITCH / 2, -RATIO_TRACK_PITCH
        else:
            base = row_y[channel - 1] + top_head[1][1] + HEAD_CLEARANCE + RATIO_TRACK_PITCH / 2
            step = RATIO_TRACK_PITCH
        for net, index in tracks[channel].items():
            track_y[channel, net] = base + index * step
    for y in row_y:
        cell.add(gdstk.Reference(row_cell, (0, y)))

    # strap each group's heads, stacking metal 2 on the trim nets
    # Segment 0 is only about 382 ohm, so its straps must stay well under 2 ohm.
    for net, row, side, first, last in groups:
        low, high = (row_y[row] + y for y in head_span[side])
        x0, x1 = stripe_x[first] - half_head, stripe_x[last] + half_head
        rectangle(cell, MET1, x0, low, x1, high)
        if net in wide:
            rectangle(cell, MET2, x0, low, x1, high)
            for col in range(first, last + 1):
                cut_array(cell, VIA1, VIA, VIA_SPACE, stripe_x[col] - half_head, low, stripe_x[col] + half_head, high)

        # tie dummy and R_c ends on VSS to the guard ring
        # The generator's guard ring carries no metal, so every VSS head reaches over it and contacts it.
        if net == "VSS":
            guard = row_y[row] + guard_y[side]
            reach = CONTACT / 2 + GUARD_ENCLOSURE
            rectangle(cell, MET1, x0, min(low, guard - reach), x1, max(high, guard + reach))
            band = CONTACT / 2 + CUT_ENCLOSURE
            for col in range(first, last + 1):
                cut_array(cell, MCON, CONTACT, MCON_SPACE, stripe_x[col] - half_head, guard - band,
                          stripe_x[col] + half_head, guard + band)

    # bar the trim and VSS nets across the middle channel where the rows face each other
    middle_low, middle_high = row_y[0] + head_span["top"][0], row_y[1] + head_span["bottom"][1]
    for net, first, last in bars:
        rectangle(cell, MET1, stripe_x[first] - half_head, middle_low, stripe_x[last] + half_head, middle_high)

    # bridge R1's two units on metal 3 over the middle channel
    # R1 carries the 5 uA that sets the PTAT current, so its middle joint is wide metal with via stacks.
    bridge_y = (row_y[0] + top_head[1][1] + row_y[1] + bottom_head[0][1]) / 2
    for net, lower, upper in bridges:
        ends = []
        for row, side, col in ((0, "top", lower[3]), (1, "bottom", upper[3])):
            low, high = (row_y[row] + y for y in head_span[side])
            x = stripe_x[col]
            rectangle(cell, MET2, x - half_head, low, x + half_head, high)
            cut_array(cell, VIA1, VIA, VIA_SPACE, x - half_head, low, x + half_head, high)
            cut_array(cell, VIA2, VIA2_SIZE, VIA2_SPACE, x - half_head, low, x + half_head, high)
            rectangle(cell, MET3, x - BRIDGE_WIDTH / 2, min(low, bridge_y - BRIDGE_WIDTH / 2),
                      x + BRIDGE_WIDTH / 2, max(high, bridge_y + BRIDGE_WIDTH / 2))
            ends.append(x)
        rectangle(cell, MET3, min(ends) - BRIDGE_WIDTH / 2, bridge_y - BRIDGE_WIDTH / 2,
                  max(ends) + BRIDGE_WIDTH / 2, bridge_y + BRIDGE_WIDTH / 2)

    # drop a stub from every linked head to its track
    for net, channel, x, row, side in pins:
        y = track_y[channel, net]
        head = row_y[row] + sum(head_span[side]) / 2
        reach = math.copysign(RATIO_TRACK_WIDTH / 2, y - head)
        rectangle(cell, MET1, x - STUB_WIDTH / 2, min(head, y + reach), x + STUB_WIDTH / 2, max(head, y + reach))
        cut_array(cell, VIA1, VIA, VIA_SPACE, x - STUB_WIDTH / 2, y - RATIO_TRACK_WIDTH / 2,
                  x + STUB_WIDTH / 2, y + RATIO_TRACK_WIDTH / 2)

    # draw tracks and spines
    for channel in channels:
        for net, low, high in intervals[channel]:
            y = track_y[channel, net]
            rectangle(cell, MET2, low, y - RATIO_TRACK_WIDTH / 2, high, y + RATIO_TRACK_WIDTH / 2)
    for net, x in spine_x.items():
        levels = [y for (channel, name), y in track_y.items() if name == net]
        half = RATIO_TRACK_WIDTH / 2
        rectangle(cell, MET1, x - half, min(levels) - half, x + half, max(levels) + half)
        for y in levels:
            cut_array(cell, VIA1, VIA, VIA_SPACE, x - half, y - half, x + half, y + half)

    # label R1's ports on its own heads, the taps where their groups meet, the rest on the string ends
    # B and QB sit on R1's heads so that no track carrying the PTAT current lies between port and R1.
    for net in RATIO_PORTS:
        if net == "VSS":
            row, col = next(slots[k] for k, unit in enumerate(units) if net in unit[1:])
            side = "bottom" if heads[row, "bottom", col] == net else "top"
            label(cell, MET1_LABEL, net, stripe_x[col], row_y[row] + sum(head_span[side]) / 2)
            continue
        bar = [(first, last) for name, first, last in bars if name == net]
        if bar:
            first, last = bar[0]
            label(cell, MET1_LABEL, net, (stripe_x[first] + stripe_x[last]) / 2, bridge_y)
            continue
        strapped = [g for g in by_net[net] if RATIO_PLACEMENT[g[1]][g[3]] in "ABCDEFGH"]
        _, row, side, first, last = (strapped or by_net[net])[0]
        letters = RATIO_PLACEMENT[row]
        meet = [c for c in range(first, last) if letters[c] != letters[c + 1]]
        x = (stripe_x[meet[0]] + stripe_x[meet[0] + 1]) / 2 if meet else (stripe_x[first] + stripe_x[last]) / 2
        label(cell, MET1_LABEL, net, x, row_y[row] + sum(head_span[side]) / 2)

    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"layout: r_ratio {len(units)} units in {len(RATIO_PLACEMENT)} rows of {width}, "
          f"tracks {list(counts.values())}, "
          f"{len(bars)} bars, {len(bridges)} bridge, {len(spine_x)} spines, {x1 - x0:.2f} x {y1 - y0:.2f} um")
    ratio_centroids(units, slots, stripe_x, row_y)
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
