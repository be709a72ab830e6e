# FDCCII cell layout

import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "design" / "fdccii.sp"
OUTPUT = ROOT / "build" / "gds" / "fdccii.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "met3.label": (70, 5),
}

SD = 0.6             # source or drain strip between gates
TRACK = 0.7          # channel track pitch
COLUMN = 0.8         # met4 column pitch
RES_SEGMENT = 30.0
RES_HEAD = 2.1
RES_PITCH = 1.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("fdccii")
canvas = top
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    canvas.shapes(index[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("via1", x, y, 0.15)
    rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("met2", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def via2(x, y):
    square("via2", x, y, 0.2)
    rect("met2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
    rect("met3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def via3(x, y):
    square("via3", x, y, 0.2)
    rect("met3", x - 0.17, y - 0.19, x + 0.17, y + 0.19)
    rect("met4", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def contacts(layer, x, y1, y2, size=0.17, pitch=0.34, margin=0.06):
    count = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
    start = (y1 + y2) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        square(layer, x, start + k * pitch, size)


# read the schematic

def read_devices():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.startswith("X") or line.startswith(".subckt"):
            continue
        words = line.split()
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nets = words[1:words.index(model)]
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        params = {key.lower(): float(value) for key, value in params.items()}
        devices[words[0]] = {"model": model.replace("sky130_fd_pr__", ""), "nets": nets, **params}
    return devices


DEVICES = read_devices()
print(f"read {len(DEVICES)} devices from {SCHEMATIC.relative_to(ROOT)}")
drawn = {}
fingers = {}


# one transistor unit with nf fingers of width wf

def transistor(x0, name, nf, wf, length=None, model=None, rail=None):
    if name is not None:
        device = DEVICES[name]
        model, length = device["model"], device["l"]
        drain, gate, source, body = device["nets"]
        assert body == rail, name
        drawn[name] = drawn.get(name, 0) + nf * wf
        fingers[name] = fingers.get(name, 0) + nf
    else:
        drain = gate = source = rail
    pitch = SD + length
    width = nf * pitch + SD
    left = x0 + 1.0

    # diffusion and implants
    rect("diff", left, 0, left + width, wf)
    rect("nsdm" if model.startswith("nfet") else "psdm", x0, -0.125, left + width + 0.35, wf + 0.125)
    if model.endswith("lvt"):
        rect("lvtn", x0, -0.4, left + width + 0.35, wf + 0.95)

    # gate fingers and gate bar
    for k in range(nf):
        gx = left + SD + k * pitch
        rect("poly", gx, -0.15, gx + length, wf + 0.7)
        square("licon", gx + length / 2, wf + 0.5, 0.17)
        square("mcon", gx + length / 2, wf + 0.5, 0.17)
    rect("poly", left + SD - 0.1, wf + 0.3, left + width - SD + 0.1, wf + 0.7)
    rect("npc", left + SD - 0.2, wf + 0.2, left + width - SD + 0.2, wf + 0.8)
    rect("li", left + SD - 0.1, wf + 0.3, left + width - SD + 0.1, wf + 0.7)
    x_gate = left + SD / 2
    rect("met1", x_gate - 0.2, wf + 0.28, left + width - SD + 0.1, wf + 0.72)
    via1(x_gate, wf + 0.5)

    # source and drain strips
    strips = []
    for k in range(nf + 1):
        sx = left + SD / 2 + k * pitch
        strips.append(sx)
        contacts("licon", sx, 0, wf, margin=0.04)
        rect("li", sx - 0.165, 0, sx + 0.165, wf)
        contacts("mcon", sx, 0, wf, pitch=0.36, margin=0.03)
        rect("met1", sx - 0.17, 0, sx + 0.17, wf)
    sources, drains = strips[0::2], strips[1::2]

    # drain bar on met2
    y_drain = max(wf / 2, wf - 0.2)
    for sx in drains:
        via1(sx, y_drain)
    rect("met2", drains[0] - 0.15, y_drain - 0.16, drains[-1] + 0.15, y_drain + 0.16)

    # source bar on met1
    x_source = left - 0.7
    rect("met1", x_source - 0.15, -0.75, sources[-1] + 0.17, -0.41)
    for sx in sources:
        rect("met1", sx - 0.17, -0.41, sx + 0.17, 0)
    pins = [(x_gate, gate, wf + 0.5), (drains[0], drain, y_drain)]
    if source == rail:
        rect("met1", x_source - 0.15, -1.0, sources[-1] + 0.17, -0.41)
    else:
        via1(x_source, -0.58)
        pins.append((x_source, source, -0.58))
    return left + width + 0.35, wf + 0.72, pins


# one straight resistor in series segments joined on li

def resistor(x0, name):
    device = DEVICES[name]
    assert device["w"] == 1.0, name
    first, last = device["nets"][:2]
    count = max(1, round(device["l"] / RES_SEGMENT))
    segment = device["l"] / count
    drawn[name] = segment * count
    height = segment + 2 * RES_HEAD

    # The heads are 2.1 um long, because Magic reads the whole head as the
    # contact and wants it 2.16 um past the body, 0.08 um of which it takes
    # from the poly resistor marker.
    heads = []
    for k in range(count):
        x = x0 + k * RES_PITCH
        rect("poly", x, 0, x + 1.0, height)
        rect("polyres", x, RES_HEAD, x + 1.0, RES_HEAD + segment)
        for y1 in (0, RES_HEAD + segment):
            for lx in (x + 0.2, x + 0.61):
                rect("licon", lx, y1 + 0.05, lx + 0.19, y1 + 2.05)
            rect("li", x, y1, x + 1.0, y1 + RES_HEAD)
            for my in range(5):
                for mx in (x + 0.3, x + 0.7):
                    square("mcon", mx, y1 + 0.25 + my * 0.4, 0.17)
            rect("met1", x + 0.05, y1 + 0.05, x + 0.95, y1 + RES_HEAD - 0.05)
        heads.append(x)

    # serpentine joints
    for k in range(count - 1):
        y1 = RES_HEAD + segment if k % 2 == 0 else 0
        rect("li", heads[k], y1 + 0.6, heads[k + 1] + 1.0, y1 + 1.5)

    # end pins
    y_low, y_high = 1.05, RES_HEAD + segment + RES_HEAD / 2
    rect("met1", x0 - 0.5, y_low - 0.3, x0 + 0.5, y_low + 0.3)
    via1(x0 - 0.35, y_low)
    pins = [(x0 - 0.35, first, y_low)]
    end = heads[-1]
    if count % 2:
        via1(end + 0.5, y_high)
        pins.append((end + 0.5, last, y_high))
    else:
        rect("met1", end + 0.5, y_low - 0.3, end + 1.5, y_low + 0.3)
        via1(end + 1.35, y_low)
        pins.append((end + 1.35, last, y_low))
    return end + 1.0, height, pins


# one MIM capacitor, bottom plate reached through a tab above or below it

def mim(x0, name, tab_below=False):
    device = DEVICES[name]
    plate, bottom = device["nets"]
    side = device["w"]
    assert device["l"] == side, name
    drawn[name] = side
    rect("capm", x0, 0, x0 + side, side)
    rect("met3", x0 - 0.2, -0.2, x0 + side + 0.2, side + 0.2)
    if tab_below:
        rect("met3", x0 + side - 2.3, -2.4, x0 + side + 0.2, 0)
        tab = -1.7
    else:
        rect("met3", x0 + side - 2.3, side, x0 + side + 0.2, side + 2.4)
        tab = side + 1.7
    rect("met4", x0 + 0.195, 0.195, x0 + side - 0.195, side - 0.195)
    count = int((side - 1.0) / 0.8)
    start = side / 2 - (count - 1) * 0.4
    for i in range(count):
        for j in range(count):
            square("via3", x0 + start + i * 0.8, start + j * 0.8, 0.2)
    return x0 + side, [(plate, (x0 + 0.6, x0 + side - 2.8), side / 2, True),
                       (bottom, (x0 + side - 2.0, x0 + side - 0.2), tab, False)]


# rows from the bottom up

def unit(name, nf, wf):
    return (name, nf, wf)


def dummy(nf, wf, length, model):
    return (None, nf, wf, length, model)


def single(name):
    width = DEVICES[name]["w"]
    nf = 2 if width >= 8 else 1
    return unit(name, nf, width / nf)


def mirrored(names, nf, wf):
    half = [unit(name, nf, wf) for name in names]
    return half + half[::-1]


def grouped(prefix, branches, nf, wf):
    return [unit(f"{prefix}{branch}{k}", nf, wf) for branch in branches for k in (1, 2, 3)]


NLVT, PLVT, NSTD, PSTD = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"
PAIRS = [("XM2A", "XM2X"), ("XQPY", "XQPX"), ("XM1A", "XM1B"), ("XQNY", "XQNX"), ("XM3B", "XM3X")]
TAILS = ["XT2A", "XT2X", "XTQPY", "XTQPX", "XBTP", "XT1A", "XT1B", "XBTN", "XTQNY", "XTQNX", "XT3B", "XT3X", "XCNCF"]
NMOS_OUT = ["XMNXP", "XMNZP", "XMNR", "XMNZN", "XMNXN"]
PMOS_OUT = ["XMPXP", "XMPZP", "XMPR", "XMPC", "XMPZN", "XMPXN"]
MIRROR = ["XQDP1", "XQDP2", "XLBP", "XLCP", "XQDN1", "XQDN2", "XLBN", "XLCN"]
NSMALL = ["XMIN", "XWP", "XWN", "XWR", "XDBP", "XDBN", "XDBR", "XDM", "XSPD", "XKC", "XKIN", "XKHN",
          "XSTK", "XSTE", "XSDN", "XAL"]
PSMALL = ["XMIP", "XUQP", "XUQN", "XUAP", "XUAN", "XUN", "XUR", "XKS", "XKIP", "XKHP"]
RESISTORS = ["XRLSP", "XRLSN", "XRLR", "XR1D", "XR2D", "XR3D", "XRKXP", "XRKXN", "XRKR", "XRKM", "XRZR", "XRNCF"]


def pairs():
    found = []
    for a, b in PAIRS:
        found += [unit(a, 2, 5), unit(b, 2, 5), unit(b, 2, 5), unit(a, 2, 5)]
    return found


ROWS = [
    ("mim", ["XCLSP", "XCMR", "XCLSN"]),
    ("res", RESISTORS),
    ("VSS", [single(name) for name in NSMALL]),
    ("VSS", [dummy(2, 10, 2, NSTD)] + [unit(name, 2, 10) for name in TAILS] + [dummy(2, 10, 2, NSTD)]),
    ("VSS", [dummy(2, 2, 0.5, NLVT)] + mirrored(NMOS_OUT, 2, 2) + [dummy(2, 2, 0.5, NLVT)]),
    ("VSS", [dummy(2, 5, 0.5, NLVT), unit("XBGP", 2, 5)] + pairs() + [unit("XBGN", 2, 5), dummy(2, 5, 0.5, NLVT)]),
    ("VSS", [dummy(2, 10, 1, NSTD)] + grouped("XCN", ["XP", "ZP", "R", "ZN", "XN"], 2, 10)
     + [unit(name, 2, 5) for name in ("XKXP", "XKR", "XKM", "XKXN")] + [dummy(2, 5, 1, NSTD)]),
    ("mim", ["XCCP", "XCCN"]),
    ("VDD", [dummy(2, 10, 1, PSTD)] + grouped("XCP", ["XP", "ZP", "R", "C", "ZN", "XN"], 2, 10)
     + [unit(name, 2, 10) for name in ("XSXP", "XSR", "XSM", "XSDP", "XSXN")] + [dummy(2, 10, 1, PSTD)]),
    ("VDD", [dummy(2, 6, 0.5, PLVT)] + mirrored(PMOS_OUT, 2, 6) + [dummy(2, 6, 0.5, PLVT)]),
    ("VDD", [dummy(2, 10, 2, PLVT)] + [unit(name, 2, 10) for name in MIRROR] + [dummy(2, 10, 2, PLVT)]
     + [unit("XLDP", 2, 10), unit("XLDN", 2, 10), single("XDP"), single("XDN")]
     + [single(name) for name in PSMALL]),
]


def place(name, y):
    cell = layout.create_cell(name)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, y)))
    return cell


def middle(values):
    return sorted(values)[len(values) // 2]


# place every row, each with its own channel above it
# The X outputs and both A nodes keep a free track on each side, and no
# other column within two slots. The X wiring sets the Z current gain error,
# and node A coupling to IREP and to the other A node cost the X loops about
# 2 degrees of margin at ff.
QUIET = {"XP", "XN", "GAP", "GAN"}
ROW_NAMES = {"mim": "MIM", "res": "resistor", "VSS": "NMOS", "VDD": "PMOS"}

channels = []        # (pins, y of the channel floor)
anchors = []         # (net, x, y, is the top plate) where a capacitor meets its column
blocked = []         # (x1, x2, y1, y2, nets) that only these nets' columns may cross
slots_used = []      # x of every capacitor net's column
nwell = None
base = 0.0
for kind, items in ROWS:
    print(f"placing the {ROW_NAMES[kind]} row, {len(items)} units")
    if kind == "mim":
        below = bool(channels)
        row_base = base + (4.5 if below else 0.0)
        canvas = place(f"mim{len(anchors)}", row_base)
        x, height = 0.0, 0.0
        for name in items:
            side = DEVICES[name]["w"]
            if below:
                plate = DEVICES[name]["nets"][0]
                x = max(x, middle([px for pins, _ in channels for px, net, _ in pins if net == plate]) - 1.0)
                while any(x - 1.0 < slot < x + side + 1.0 for slot in slots_used):
                    x += COLUMN
            right, found = mim(x, name, tab_below=below)
            for net, (x1, x2), ay, is_plate in found:
                slot = next((k + 0.5) * COLUMN for k in range(int(x1 / COLUMN), int(x2 / COLUMN) + 1)
                            if x1 <= (k + 0.5) * COLUMN <= x2 and (k + 0.5) * COLUMN not in slots_used)
                slots_used.append(slot)
                anchors.append((net, slot, ay + row_base, is_plate))
            blocked.append((x - 0.6, right + 0.6, row_base - 3.0, row_base + right - x + 3.0,
                            {net for net, *_ in found}))
            height = max(height, right - x)
            x = right + 4.0
        base = row_base + height + (2.6 if not below else 2.0)
        continue

    row_base = base + (0.0 if kind == "res" else 1.8)
    canvas = place(f"row{len(channels)}", row_base)
    x, height, pins = 0.0, 0.0, []
    if kind == "res":
        for name in items:
            right, tall, found = resistor(x, name)
            pins += found
            height = max(height, tall)
            x = right + 2.6
        rect("rpm", -0.6, -0.3, x - 2.0, height + 0.3)
        rect("psdm", -0.6, -0.3, x - 2.0, height + 0.3)
        rect("npc", -0.3, -0.1, x - 2.3, height + 0.1)
    else:
        rail = kind
        for item in items:
            if item[0] is None:
                _, nf, wf, length, model = item
                right, tall, found = transistor(x, None, nf, wf, length, model, rail=rail)
            else:
                name, nf, wf = item
                right, tall, found = transistor(x, name, nf, wf, rail=rail)
            pins += found
            height = max(height, tall)
            x = right

        # rail and its taps
        rect("met1", 0, -1.6, x, -1.0)
        rect("tap", 0.2, -1.52, x - 0.2, -1.08)
        rect("psdm" if rail == "VSS" else "nsdm", 0.075, -1.645, x - 0.075, -0.955)
        rect("li", 0.2, -1.465, x - 0.2, -1.135)
        for k in range(int((x - 0.6) / 0.5)):
            square("licon", 0.4 + k * 0.5, -1.3, 0.17)
            square("mcon", 0.4 + k * 0.5, -1.3, 0.17)
        via1(0.45, -1.3)
        pins.append((0.45, rail, -1.3))
        if rail == "VDD":
            low = row_base - 2.0 if nwell is None else nwell[0]
            nwell = (low, max(x, nwell[1] if nwell else 0), row_base + height + 0.5)
    channels.append(([(px, net, py + row_base) for px, net, py in pins], row_base + height + 0.8))
    nets = {net for _, net, _ in pins}
    base = row_base + height + 0.8 + 0.5 + (len(nets) + 2 * len(nets & QUIET) + 0.5) * TRACK

canvas = top
rect("nwell", -0.5, nwell[0], nwell[1] + 0.5, nwell[2])

# channel tracks and the risers into them
print(f"wiring {len(channels)} channels")
spans = {}           # net: [lowest y, highest y, pin xs]
tracks = []
for pins, floor in channels:
    nets = sorted({net for _, net, _ in pins}, key=lambda net: (net not in QUIET, net not in ("VDD", "VSS"), net))
    ordered = sorted(px for px, _, _ in pins)
    assert all(b - a >= 0.7 for a, b in zip(ordered, ordered[1:])), "risers too close"
    y_track, slot = {}, 0
    for net in nets:
        slot += net in QUIET
        y_track[net] = floor + 0.5 + slot * TRACK
        slot += 1 + (net in QUIET)
    for px, net, py in pins:
        rect("met2", px - 0.15, py - 0.16, px + 0.15, y_track[net] + 0.185)
        via2(px, y_track[net])
    for net in nets:
        here = [px for px, n, _ in pins if n == net]
        if len(here) == 1:
            here.append(here[0] + 0.6)
        tracks.append((net, y_track[net], min(here), max(here)))
        low, high, where = spans.get(net, [y_track[net], y_track[net], []])
        spans[net] = [min(low, y_track[net]), max(high, y_track[net]), where + here]

# met4 columns between channels, the capacitor nets first on their plates
columns = {}
for net, slot, ay, _ in anchors:
    low, high, where = spans[net]
    columns[net] = (slot, min(low, ay), max(high, ay))


def free(slot, low, high, net):
    for other, (sx, slow, shigh) in columns.items():
        reach = 2.5 * COLUMN if QUIET & {net, other} else 0.1
        if abs(slot - sx) < reach and low < shigh + 1.0 and high > slow - 1.0:
            return False
    for x1, x2, y1, y2, nets in blocked:
        if x1 < slot < x2 and low < y2 and high > y1 and net not in nets:
            return False
    return True


multiple = [net for net, (low, high, _) in spans.items() if high > low and net not in columns]
for net in sorted(multiple, key=lambda net: spans[net][0] - spans[net][1]):
    low, high, where = spans[net]
    centre = middle(where)
    slots = sorted(((k + 0.5) * COLUMN for k in range(400)), key=lambda slot: abs(slot - centre))
    columns[net] = (next(slot for slot in slots if free(slot, low, high, net)), low, high)

for net, (slot, low, high) in columns.items():
    rect("met4", slot - 0.17, low - 0.17, slot + 0.17, high + 0.17)
for net, y, x1, x2 in tracks:
    if net in columns:
        slot = columns[net][0]
        x1, x2 = min(x1, slot), max(x2, slot)
        via3(slot, y)
    rect("met3", x1 - 0.17, y - 0.17, x2 + 0.17, y + 0.17)
for net, ax, ay, is_plate in anchors:
    if not is_plate:
        via3(columns[net][0], ay)

# port labels
PORTS = "Y1 Y2 Y3 Y4 XP XN ZP ZN VCM VDD VSS NB NBT NC PB PC IREP PDB".split()
for port in PORTS:
    found = [(x1, y) for net, y, x1, _ in tracks if net == port]
    if found:
        x1, y = found[0]
        top.shapes(index["met3.label"]).insert(db.DText(port, x1, y))
    else:
        rect("met3", -3.0, base, -2.0, base + 1.0)
        top.shapes(index["met3.label"]).insert(db.DText(port, -2.5, base + 0.5))

# every device drawn at its own size
for name, device in DEVICES.items():
    size = device.get("w") if device["model"].startswith(("nfet", "pfet", "cap")) else device.get("l")
    if abs(drawn.get(name, 0) - size) > 1e-6:
        sys.exit(f"{name}: drawn {drawn.get(name, 0)}, schematic {size}")
    if device["model"].startswith(("nfet", "pfet")) and fingers[name] != device.get("nf", 1):
        sys.exit(f"{name}: drawn with {fingers[name]} fingers, schematic nf={device.get('nf', 1):g}")

top.flatten(-1, True)
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
box = top.dbbox()
print(f"wrote {OUTPUT.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, {len(DEVICES)} devices")
