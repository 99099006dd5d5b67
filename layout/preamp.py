# ------------------------------------------------------------------------------
# preamp.py : preamplifier layout, drawn with gdstk
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "preamp.spice"
BUILD = ROOT / "build" / "layout"
OUTPUT = ROOT / "build" / "gds" / "preamp.gds"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
BOUNDARY = (235, 4)
MET3_PIN = (70, 16)
MET3_LABEL = (70, 5)

# ------------------------------------------------------------------------------
# Rules used by the wiring, in um
# ------------------------------------------------------------------------------

VIA1_SIZE = 0.15
VIA1_PAD = 0.32         # met1 and met2 around via1, 0.085 on each side
VIA1_INNER = 0.13       # bar end past via1, 0.055, toward the other terminal
VIA2_SIZE = 0.20
VIA2_PAD = 0.37         # met2 around via2
VIA3_SIZE = 0.20
VIA3_PAD = 0.40         # met3 and met4 around via3
RISER = 0.30            # met2 riser width
RISER_PITCH = 0.60
TRACK = 0.40            # met3 track width
TRACK_PITCH = 0.80
PLATE_RISER = 0.40      # met4 riser width from the capacitors
DEVICE_GAP = 3.0
CAP_GAP = 2.0
DNW_CLEAR = 6.0         # deep n-well to any other n-well, 4.5 and the ring
DNW_INSIDE = 3.0        # deep n-well edge to the devices inside

MIM_MAX = 30.0          # largest unit of the kit's generator

INPUT_DEVICE = "xmin"
ISOLATED = "isolated"   # the deep n-well group in CORE
CORE = ["xgfhold", "xgfsw", "xgfdm", "xgfdv", "xswn", "xswp", ISOLATED,
        INPUT_DEVICE, "xmic", "xmsrc", "xmpc", "xmnc", "xmsink"]
GROUND = "vss"
SUPPLY = "vdd"
SHIELD = "shield"
# Filtered gates run between two tracks of the rail that their transistor's
# source sits on, away from the output and the fast-start lines. The input runs
# between ground tracks, which keeps the wiring out of Cf. The held Rf gate runs
# between two fb tracks, so its wiring joins the upper half of its divider, and
# the divider ratio stays with the MIM units over the capacitor corners.
FEEDBACK = "fb"
SHIELDED = {"gf": FEEDBACK, "in": GROUND, "pbias": SUPPLY, "pcas": SUPPLY, "nsink": GROUND, "icas": GROUND,
            "ncas": GROUND}

# Rf gate divider, unit capacitors A (to fb) and B (to vss), mirror-symmetric
DIVIDER_ROW = ("xcgf", "xcgs")
DIVIDER_PATTERN = ["xcgf", "xcgs", "xcgf", "xcgs", "xcgf", "xcgf", "xcgs", "xcgf", "xcgs",
                   "xcgs", "xcgf", "xcgs", "xcgf", "xcgf", "xcgs", "xcgf", "xcgs", "xcgf"]
DUMMIES = {INPUT_DEVICE: 2}     # end dummies on each side of the input array
NEAR_INPUT = ("in", "gf")       # capacitors placed before the others
# The window lines run as one group where the first of them is met, away from
# the held Rf gate. Next to it, fsr and fsrb coupled unequally onto gf and
# held it 5 mV low.
WINDOW_LINES = ("fs", "fsb", "fsr", "fsrb")
WELL_NET = "vref"


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_schematic(path=SCHEMATIC):
    """Ports and kit devices of the preamp subcircuit, with continuation lines joined."""
    lines, current = [], ""
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+"):
            current += " " + line[1:]
            continue
        if current:
            lines.append(current)
        current = line
    lines.append(current)

    ports, devices, inside = [], [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "preamp":
            ports, inside = words[2:], True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        names = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        model = names[-1]
        devices.append({"name": words[0], "nets": names[:-1], "model": model, "params": params})
    return ports, devices


# ------------------------------------------------------------------------------
# Device cells from the kit's generator
# ------------------------------------------------------------------------------

def generator_args(device):
    params = device["params"]
    model = device["model"].replace("sky130_fd_pr__", "")
    if model.startswith("cap_mim"):
        return f"w {params['w']} l {params['l']}"
    fingers = int(params.get("nf", 1))
    width = float(params["w"]) / fingers
    fingers += 2 * DUMMIES.get(device["name"], 0)
    return f"w {width:.4g} l {params['l']} nf {fingers} guard 1 viagl 100 viagr 100"


def cell_key(device):
    return device["model"] + " " + generator_args(device)


def cell_names(devices):
    """Name of the cell drawn for each distinct device, by its key."""
    keys = sorted({cell_key(d) for d in devices})
    return {key: f"dev{index}_" + key.split()[0].replace("sky130_fd_pr__", "") for index, key in enumerate(keys)}


def generate_cells(devices):
    """One GDS per distinct device, written by Magic; returns key -> gdstk cell."""
    BUILD.mkdir(parents=True, exist_ok=True)
    keys = sorted({cell_key(d) for d in devices})
    script = ["proc make {file model args} {",
              "  set before [cellname list allcells]",
              "  eval magic::gencell sky130::$model dev $args",
              "  foreach c [cellname list allcells] { if {[lsearch $before $c] < 0} { set made $c } }",
              "  load $made",
              "  gds write $file",
              "}"]
    for index, key in enumerate(keys):
        model, args = key.split(" ", 1)
        script.append(f"make cell{index}.gds {model} {args}")
    script.append("quit -noprompt")
    (BUILD / "cells.tcl").write_text("\n".join(script) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "cells.tcl"],
                            cwd=BUILD, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    cells, names = {}, cell_names(devices)
    for index, key in enumerate(keys):
        path = BUILD / f"cell{index}.gds"
        if not path.exists():
            sys.exit(f"magic wrote no cell for {key}:\n{result.stdout[-2000:]}")
        library = gdstk.read_gds(str(path))
        top = library.top_level()[0]
        top.name = names[key]
        cells[key] = (top, library)
    return cells


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return found


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ------------------------------------------------------------------------------
# Transistor straps
# ------------------------------------------------------------------------------

class Placed:
    """A device or capacitor in the top cell, with the points where its nets leave."""

    def __init__(self, device, bbox):
        self.device = device
        self.bbox = bbox
        self.pins = []          # (net, x, y, layer): bottom of a riser


def strap_transistor(top, device, cell, x, y):
    """Places a transistor with its gate, source, drain and body straps."""
    top.add(gdstk.Reference(cell, (x, y)))
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    drain, gate, source, body = device["nets"]

    diff = boxes(cell, DIFF)[0]
    metal = boxes(cell, MET1)
    columns = sorted((b for b in metal if b[0] >= diff[0] - 0.1 and b[2] <= diff[2] + 0.1
                      and b[1] <= diff[1] + 0.05 and b[3] >= diff[3] - 0.05), key=lambda b: b[0])
    gates = sorted((b for b in metal if b[1] > diff[3] and b[0] >= diff[0] - 0.1), key=lambda b: b[0])
    lower_gates = sorted((b for b in metal if b[3] < diff[1] and b[0] >= diff[0] - 0.1), key=lambda b: b[0])
    ring = sorted((b for b in metal if b[2] < diff[0] or b[0] > diff[2]), key=lambda b: b[0])
    placed = Placed(device, (x + bx0, y + by0, x + bx1, y + by1))

    # end dummies: gates on their outer column, which joins the source
    count = DUMMIES.get(device["name"], 0)
    if count:
        for pads, outer, upper in ((gates[:count], columns[0], True), (gates[-count:], columns[-1], True),
                                   (lower_gates[:count], columns[0], False),
                                   (lower_gates[-count:], columns[-1], False)):
            px0, px1 = min(pads[0][0], outer[0]), max(pads[-1][2], outer[2])
            py0, py1 = (pads[0][1], pads[0][3]) if upper else (pads[0][1], pads[0][3])
            rect(top, MET1, x + px0, y + py0, x + px1, y + py1)
            rect(top, MET1, x + outer[0], y + min(py0, outer[3]), x + outer[2], y + max(py1, outer[1]))
        dummy_columns = columns[:count] + columns[-count:]
        columns = columns[count:-count]
        gates, lower_gates = gates[count:-count], lower_gates[count:-count]
    else:
        dummy_columns = []

    # gate bar over the top contacts
    gx0, gx1 = gates[0][0], gates[-1][2]
    gy0 = gates[0][1]
    rect(top, MET1, x + gx0, y + gy0, x + gx1, y + gy0 + VIA1_PAD)
    if lower_gates:
        rect(top, MET1, x + lower_gates[0][0], y + lower_gates[0][3] - VIA1_PAD,
             x + lower_gates[-1][2], y + lower_gates[0][3])
    gate_x = x + (gx0 + gx1) / 2
    gate_y = y + gy0 + VIA1_PAD / 2
    square(top, VIA1, gate_x, gate_y, VIA1_SIZE)
    square(top, MET2, gate_x, gate_y, VIA1_PAD)
    placed.pins.append((gate, gate_x, gate_y, MET2))

    # source and drain bars, at two heights where fingers share them
    height = diff[3] - diff[1]
    if len(columns) > 2:
        levels = {"source": diff[1] + 0.3 * height, "drain": diff[1] + 0.7 * height}
    else:
        levels = {"source": diff[1] + 0.5 * height, "drain": diff[1] + 0.5 * height}
    for kind, net, parity in (("source", source, 0), ("drain", drain, 1)):
        level = levels[kind]
        picked = columns[parity::2] + (dummy_columns if kind == "source" else [])
        picked.sort(key=lambda b: b[0])
        for column in picked:
            cx = (column[0] + column[2]) / 2
            rect(top, MET1, x + cx - 0.13, y + level - VIA1_PAD / 2, x + cx + 0.13, y + level + VIA1_PAD / 2)
            square(top, VIA1, x + cx, y + level, VIA1_SIZE)
        if kind == "source":
            end = bx0 - RISER_PITCH
            start = (picked[-1][0] + picked[-1][2]) / 2 + VIA1_INNER
        else:
            end = bx1 + RISER_PITCH
            start = (picked[0][0] + picked[0][2]) / 2 - VIA1_INNER
        rect(top, MET2, x + start, y + level - VIA1_PAD / 2, x + end, y + level + VIA1_PAD / 2)
        placed.pins.append((net, x + end, y + level, MET2))

    # body from the left side of the guard ring
    left = ring[0]
    ly = left[1] + 0.3
    lx = (left[0] + left[2]) / 2
    square(top, VIA1, x + lx, y + ly, VIA1_SIZE)
    rect(top, MET1, x + lx - 0.13, y + ly - VIA1_PAD / 2, x + lx + 0.13, y + ly + VIA1_PAD / 2)
    end = bx0 - 2 * RISER_PITCH
    rect(top, MET2, x + end, y + ly - VIA1_PAD / 2, x + lx + VIA1_PAD / 2, y + ly + VIA1_PAD / 2)
    placed.pins.append((body, x + end, y + ly, MET2))
    return placed


def place_capacitor(top, device, cell, x, y):
    """Places a MIM capacitor; both plates leave downwards on met4."""
    top.add(gdstk.Reference(cell, (x, y)))
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    upper, lower = device["nets"][:2]
    plates = sorted(boxes(cell, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]), reverse=True)
    top_plate, contact = plates[0], plates[1]
    placed = Placed(device, (x + bx0, y + by0, x + bx1, y + by1))
    for net, plate in ((upper, top_plate), (lower, contact)):
        px = (plate[0] + plate[2]) / 2 if plate is contact else plate[0] + PLATE_RISER
        placed.pins.append((net, x + px, y + plate[1], MET4))
    return placed


# ------------------------------------------------------------------------------
# Isolated p-well
# ------------------------------------------------------------------------------

def tap_strip(top, x0, x1, y):
    """N-tap along a deep n-well ring, contacted up to met1."""
    rect(top, TAP, x0, y - 0.3, x1, y + 0.3)
    rect(top, NSDM, x0 - 0.125, y - 0.425, x1 + 0.125, y + 0.425)
    rect(top, LI, x0 + 0.1, y - 0.165, x1 - 0.1, y + 0.165)
    rect(top, MET1, x0 + 0.1, y - 0.165, x1 - 0.1, y + 0.165)
    position = x0 + 0.3
    while position + 0.3 <= x1:
        square(top, LICON, position, y, 0.17)
        square(top, MCON, position, y, 0.17)
        position += 0.5


def place_isolated(top, cells, devices, placed, ports, x):
    """Devices in a deep n-well, whose ring of n-well and n-tap goes to vref."""
    x += DNW_CLEAR
    start = x
    group = []
    for device in devices:
        cell = cells[cell_key(device)][0]
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        x += DNW_INSIDE - bx0 if not group else DEVICE_GAP - bx0
        group.append(strap_transistor(top, device, cell, x, -by1))
        x += bx1
    x0 = start
    x1 = x + DNW_INSIDE
    y0 = min(item.bbox[1] for item in group) - DNW_INSIDE
    y1 = 0.0 + DNW_INSIDE
    rect(top, DNWELL, x0, y0, x1, y1)
    for inner, outer in (((x0 + 1.03, y0 + 1.03), (x1 - 1.03, y1 - 1.03)),):
        ring = gdstk.boolean(gdstk.rectangle((x0 - 0.4, y0 - 0.4), (x1 + 0.4, y1 + 0.4)),
                             gdstk.rectangle(inner, outer), "not", layer=NWELL[0], datatype=NWELL[1])
        top.add(*ring)

    # tap on the lower side of the ring, out to the channel on the left
    tap_y = y0 + 0.3
    tap_strip(top, x0 + 1.0, x1 - 1.0, tap_y)
    via_x = x0 + 1.4
    rect(top, MET1, via_x - 0.13, tap_y - VIA1_PAD / 2, via_x + 0.13, tap_y + VIA1_PAD / 2)
    square(top, VIA1, via_x, tap_y, VIA1_SIZE)
    riser_x = x0 - 1.0
    rect(top, MET2, riser_x, tap_y - VIA1_PAD / 2, via_x + VIA1_PAD / 2, tap_y + VIA1_PAD / 2)
    well = Placed({"name": "dnwell", "nets": [WELL_NET]}, (x0, y0, x1, y1))
    well.pins.append((WELL_NET, riser_x, tap_y, MET2))
    placed.extend(group)
    placed.append(well)
    return x1 + DNW_CLEAR


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def track_order(placed):
    """Nets in the order met, the rails last so that every rail riser crosses
    the channel below them, and a rail track on each side of a shielded net."""
    nets = []
    for item in placed:
        for net, *_ in item.pins:
            if net not in nets:
                nets.append(net)
    nets = [net for net in nets if net not in (SUPPLY, GROUND)]
    lines = [net for net in nets if net in WINDOW_LINES]
    if lines:
        start = nets.index(lines[0])
        nets = [net for net in nets[:start] if net not in lines] + lines + [net for net in nets[start:] if net not in lines]
    order = []
    for net in nets:
        order += [SHIELD, net, SHIELD] if net in SHIELDED else [net]
    return order + [SUPPLY, GROUND]


def route(top, placed, ports, channel_y):
    """One met3 track per net above the devices; risers on met2 below, met4 above."""
    order = track_order(placed)
    track_y = {net: channel_y + (index + 0.5) * TRACK_PITCH for index, net in enumerate(order) if net != SHIELD}

    spans = {}
    for item in placed:
        for net, px, py, layer in item.pins:
            ty = track_y[net]
            if layer == MET2:
                rect(top, MET2, px - RISER / 2, py - RISER / 2, px + RISER / 2, ty + VIA2_PAD / 2)
                square(top, MET2, px, ty, VIA2_PAD)
                square(top, VIA2, px, ty, VIA2_SIZE)
            else:
                rect(top, MET4, px - PLATE_RISER / 2, ty - VIA3_PAD / 2, px + PLATE_RISER / 2, py + 0.5)
                square(top, MET4, px, ty, VIA3_PAD)
                square(top, VIA3, px, ty, VIA3_SIZE)
            low, high = spans.get(net, (px, px))
            spans[net] = (min(low, px), max(high, px))

    # shields, tied to the rail risers that cross them
    for index, net in enumerate(order):
        if net != SHIELD:
            continue
        guarded = order[index + 1] if index + 1 < len(order) and order[index + 1] in SHIELDED else order[index - 1]
        low, high = spans[guarded]
        rails = [px for item in placed for rail, px, py, layer in item.pins
                 if rail == SHIELDED[guarded] and layer == MET2]
        tie = min(rails, key=lambda rx: abs(rx - (low + high) / 2))
        low, high = min(low, tie), max(high, tie)
        ty = channel_y + (index + 0.5) * TRACK_PITCH
        rect(top, MET3, low - VIA3_PAD / 2, ty - TRACK / 2, high + VIA3_PAD / 2, ty + TRACK / 2)
        square(top, MET2, tie, ty, VIA2_PAD)
        square(top, VIA2, tie, ty, VIA2_SIZE)

    for net, (low, high) in spans.items():
        ty = track_y[net]
        high = max(high, low + TRACK_PITCH)
        rect(top, MET3, low - VIA3_PAD / 2, ty - TRACK / 2, high + VIA3_PAD / 2, ty + TRACK / 2)
        if net in ports:
            rect(top, MET3_PIN, low - VIA3_PAD / 2, ty - TRACK / 2, low + VIA3_PAD / 2, ty + TRACK / 2)

        # every net keeps its schematic name, so benches can probe it
        top.add(gdstk.Label(net, (low, ty), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
    return channel_y + len(order) * TRACK_PITCH


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def join_top_plates(top, units, cells):
    """The divider's top plates share one met4 bar above the row, so the held
    gate leaves the row once, from the middle unit."""
    middle = len(units) // 2
    bar = max(unit.bbox[3] for unit in units) + 1.0
    for index, unit in enumerate(units):
        net, px, py, layer = unit.pins[0]
        plate = max(boxes(cells[cell_key(unit.device)][0], MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        plate_top = unit.bbox[1] - cells[cell_key(unit.device)][0].bounding_box()[0][1] + plate[3]
        rect(top, MET4, px - PLATE_RISER / 2, plate_top - 0.5, px + PLATE_RISER / 2, bar + PLATE_RISER / 2)
        if index != middle:
            unit.pins.pop(0)
    xs = [unit.bbox[0] + 0.4 for unit in units]
    rect(top, MET4, min(xs) - 0.5, bar - PLATE_RISER / 2, max(u.bbox[2] for u in units), bar + PLATE_RISER / 2)


def cap_groups(capacitors, target):
    """Capacitors by position; the units of the Rf gate divider form one row in
    the order of DIVIDER_ROW, which puts both halves on one centroid."""
    divider = {prefix: [d for d in capacitors if d["name"].startswith(prefix)] for prefix in DIVIDER_ROW}
    units = [d for ds in divider.values() for d in ds]
    groups = [[d] for d in capacitors if d not in units]
    if units:
        row = [divider[prefix].pop(0) for prefix in DIVIDER_PATTERN]
        if any(divider.values()):
            sys.exit("the divider units do not fill DIVIDER_PATTERN")
        groups.append(row)
    return sorted(groups, key=lambda group: target(group[0]))


def cap_row(groups, widths, target):
    """Left edge of each capacitor group. Cf and the divider are placed first,
    centred on their signal pins, so the input and the held gate keep short
    wires. The others then fill the row left to right around them."""
    starts = [None] * len(groups)
    taken = []

    def free(x, width):
        for low, high in sorted(taken):
            if x < high + CAP_GAP and x + width + CAP_GAP > low:
                return high + CAP_GAP
        return None

    for first in (True, False):
        x = -math.inf
        for index, group in enumerate(groups):
            if any(net in NEAR_INPUT for net in group[0]["nets"][:2]) != first:
                continue
            x = max(x, target(group[0]) - widths[index] / 2, 0.0)
            while (moved := free(x, widths[index])) is not None:
                x = moved
            starts[index] = x
            taken.append((x, x + widths[index]))
            x += widths[index] + CAP_GAP
    return starts


def expand(devices):
    """Devices with m > 1, and capacitors over the largest MIM unit, become
    separate copies, which LVS merges back."""
    copies = []
    for device in devices:
        params = dict(device["params"])
        count = int(params.pop("m", 1))
        if device["model"].startswith("sky130_fd_pr__cap_mim"):
            side = math.ceil(max(float(params["w"]), float(params["l"])) / MIM_MAX)
            params["w"] = f"{float(params['w']) / side:.4g}"
            params["l"] = f"{float(params['l']) / side:.4g}"
            count *= side * side
        for index in range(count):
            suffix = f"_{index}" if count > 1 else ""
            copies.append(dict(device, name=device["name"] + suffix, params=params))
    return copies


def draw(schematic=SCHEMATIC):
    ports, devices = read_schematic(schematic)
    devices = expand(devices)
    cells = generate_cells(devices)
    library = gdstk.Library("preamp", unit=1e-6, precision=1e-9)
    for cell, source in cells.values():
        for dependency in cell.dependencies(True):
            if dependency.name not in [c.name for c in library.cells]:
                library.add(dependency)
        library.add(cell)
    top = library.new_cell("preamp")

    transistors = [d for d in devices if not d["model"].startswith("sky130_fd_pr__cap")]
    capacitors = [d for d in devices if d["model"].startswith("sky130_fd_pr__cap")]

    # devices in one row: bias on the left, then the core in CORE order
    isolated = [d for d in transistors if "nfet" in d["model"] and d["nets"][3] != GROUND]
    by_name = {d["name"]: d for d in transistors}
    core = [ISOLATED if name == ISOLATED else by_name[name] for name in CORE
            if name == ISOLATED or name in by_name]
    row = [d for d in transistors if d not in isolated and d not in core] + core
    placed, x = [], 0.0
    for device in row:
        if device == ISOLATED:
            x = place_isolated(top, cells, isolated, placed, ports, x)
            continue
        cell = cells[cell_key(device)][0]
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        x += DEVICE_GAP - bx0
        placed.append(strap_transistor(top, device, cell, x, -by1))
        x += bx1
    channel_y = 2.0

    # capacitors in a row above the channel, each near its signal net
    pin_x = {}
    for item in placed:
        for net, px, *_ in item.pins:
            pin_x.setdefault(net, []).append(px)

    def target(device):
        signals = [net for net in device["nets"][:2] if net not in (GROUND, SUPPLY)]
        return min(min(pin_x.get(net, [0.0])) for net in signals) if signals else 0.0

    probe = [Placed(d, None) for d in capacitors]
    for item in probe:
        item.pins = [(net, 0.0, 0.0, MET4) for net in item.device["nets"][:2]]
    cap_y = channel_y + len(track_order(placed + probe)) * TRACK_PITCH + 2.0
    groups = cap_groups(capacitors, target)
    widths = [sum(cells[cell_key(d)][0].bounding_box()[1][0] - cells[cell_key(d)][0].bounding_box()[0][0]
                  for d in group) + CAP_GAP * (len(group) - 1) for group in groups]
    starts = cap_row(groups, widths, target)
    for group, start in zip(groups, starts):
        x = start
        units = []
        for index, device in enumerate(group):
            cell = cells[cell_key(device)][0]
            (bx0, by0), (bx1, by1) = cell.bounding_box()
            x += CAP_GAP if index else 0.0
            units.append(place_capacitor(top, device, cell, x - bx0, cap_y - by0))
            x += bx1 - bx0
        if len(group) > 1:
            join_top_plates(top, units, cells)
        placed.extend(units)

    route(top, placed, ports, channel_y)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"preamp: {len(placed)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um, {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    draw(Path(sys.argv[1]) if len(sys.argv) > 1 else SCHEMATIC)
