"""Device probes by model and nets."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
TOLERANCE = 0.01


class ProbeError(Exception):
    pass


class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def bulk(self):
        return self.nets[3]

    def size(self, key):
        if key not in self.params:
            raise ProbeError(f"device {self.name} has no {key}")
        return self.params[key]


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ProbeError(f"garbled value {text} in {where}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Join continuation lines and drop comments, keeping the first line's index."""
    lines = []
    for index, raw in enumerate(text.splitlines()):
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+"):
            if not lines:
                raise ProbeError(f"continuation with nothing before it on line {index + 1}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((index, line))
    return lines


def parse_mos(line, where):
    """Return a Device for a four-terminal sky130 MOS line, else None."""
    words = line.split()
    if not words or words[0][0].upper() not in "XM":
        return None
    first = next((k for k, word in enumerate(words) if "=" in word), len(words))
    plain = words[1:first]
    if not any(MOS.match(word) for word in words[1:]):
        return None
    if not plain or not MOS.match(plain[-1]) or len(plain) != 5:
        raise ProbeError(f"MOS {words[0]} in {where} is not four nets and a model")
    params = {}
    for word in words[first:]:
        key, _sep, value = word.partition("=")
        if not key or not value:
            raise ProbeError(f"garbled parameter {word} of {words[0]} in {where}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key in params:
            params[key] = number(params[key], f"{words[0]} of {where}")
    if "m" in params and number(params["m"], where) != 1:
        raise ProbeError(f"MOS {words[0]} in {where} has m={params['m']}")
    return Device(words[0], [net.lower() for net in plain[:4]], plain[4].lower(), params)


def cell_span(lines, cell, where):
    """Return the logical-line positions of .subckt CELL and its .ends."""
    start = end = None
    for position, (_index, line) in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if start is not None:
                raise ProbeError(f"subckt {cell} appears twice in {where}")
            start = position
        elif head == ".ends" and start is not None and end is None:
            end = position
    if start is None:
        raise ProbeError(f"no subckt {cell} in {where}")
    if end is None:
        raise ProbeError(f"subckt {cell} has no .ends in {where}")
    return start, end


def cell_devices(text, cell, where):
    """Return [(line index, Device)] of every MOS inside subckt CELL."""
    lines = logical_lines(text)
    start, end = cell_span(lines, cell, where)
    devices = []
    for index, line in lines[start + 1:end]:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            raise ProbeError(f"subckt inside {cell} in {where}")
        device = parse_mos(line, where)
        if device:
            devices.append((index, device))
    return devices


def schematic_device(name, cell="fdccii", path=None):
    """Return the named MOS of the cell's schematic."""
    path = Path(path) if path else ROOT / "design" / f"{cell}.sp"
    hits = [device for _index, device in cell_devices(path.read_text(), cell, path.name)
            if device.name.lower() == name.lower()]
    if len(hits) != 1:
        raise ProbeError(f"{len(hits)} devices named {name} in {path.name}")
    return hits[0]


def fingers(devices, wanted):
    """Return [(line index, Device, swapped)] of the parallel fingers of one schematic device.

    A finger has the schematic device's model, gate, bulk and length, and its
    drain and source either way round. Their widths must add up to the
    schematic width, so that a second device on the same nets is refused.
    """
    if wanted.drain == wanted.source:
        raise ProbeError(f"{wanted.name} has its drain and source on one net")
    found = []
    for index, device in devices:
        if device.model != wanted.model or device.gate != wanted.gate or device.bulk != wanted.bulk:
            continue
        if (device.drain, device.source) == (wanted.drain, wanted.source):
            swapped = False
        elif (device.drain, device.source) == (wanted.source, wanted.drain):
            swapped = True
        else:
            continue
        if abs(device.size("l") - wanted.size("l")) > TOLERANCE * wanted.size("l"):
            continue
        found.append((index, device, swapped))
    label = f"{wanted.name} ({wanted.model} D={wanted.drain} G={wanted.gate} S={wanted.source})"
    if not found:
        raise ProbeError(f"device {label} not found")
    width = sum(device.size("w") for _index, device, _swapped in found)
    if abs(width - wanted.size("w")) > TOLERANCE * wanted.size("w"):
        names = " ".join(device.name for _index, device, _swapped in found)
        problem = "is ambiguous" if width > wanted.size("w") else "has fingers missing"
        raise ProbeError(f"device {label} {problem}: {names} add up to W={width:g}, "
                         f"not {wanted.size('w'):g}")
    return found


def rewire(text, cell, changes, where="netlist"):
    """Move one terminal of every finger of each device onto a new net.

    changes is [(schematic Device, terminal, new net)] with terminal "drain" or
    "gate". A drain is the finger's terminal on the schematic drain net, so a
    swapped finger is moved on its source side. Returns the new text and the
    finger names of each change.
    """
    lines = text.splitlines()
    devices = cell_devices(text, cell, where)
    moved = {}
    names = []
    for wanted, terminal, net in changes:
        found = fingers(devices, wanted)
        for index, device, swapped in found:
            if index in moved:
                raise ProbeError(f"{device.name} is moved twice")
            if terminal == "gate":
                position = 1
            elif terminal == "drain":
                position = 2 if swapped else 0
            else:
                raise ProbeError(f"no terminal {terminal}")
            moved[index] = (position, net)
        names.append([device.name for _index, device, _swapped in found])
    for index, (position, net) in moved.items():
        if lines[index].lstrip().startswith("+") or lines[index + 1:index + 2] and \
                lines[index + 1].lstrip().startswith("+"):
            raise ProbeError(f"line {index + 1} of {where} is continued, so it is not rewired")
        words = lines[index].split()
        words[1 + position] = net
        lines[index] = " ".join(words)
    return "\n".join(lines) + "\n", names


def add_lines(text, cell, extra, where="netlist"):
    """Put lines just before the .ends of subckt CELL."""
    lines = text.splitlines()
    logical = logical_lines(text)
    _start, end = cell_span(logical, cell, where)
    index = logical[end][0]
    return "\n".join(lines[:index] + extra + lines[index:]) + "\n"


def insert_probes(text, names, cell="fdccii", schematic=None, where="netlist"):
    """Put a 0 V source VPROBE_NAME in series with the drain of each named device.

    Its current is the one flowing into the drain, summed over the fingers,
    so it has the sign of the schematic device's id.
    """
    changes = []
    sources = []
    for name in names:
        wanted = schematic_device(name, cell, schematic)
        net = f"{wanted.drain}_probe_{name.lower()}"
        changes.append((wanted, "drain", net))
        sources.append(f"VPROBE_{name.upper()} {wanted.drain} {net} 0")
    text, found = rewire(text, cell, changes, where)
    return add_lines(text, cell, sources, where), dict(zip(names, found))


def finger_names(text, name, cell="fdccii", schematic=None, where="netlist"):
    """Return the lower-case names of the fingers of a schematic device."""
    wanted = schematic_device(name, cell, schematic)
    return [device.name.lower() for _index, device, _swapped in fingers(cell_devices(text, cell, where), wanted)]


def run_bench(bench, deck, names, probes=(), edit=None):
    """Run a deck on signoff's netlist with probes inserted, and print its figures."""
    env = spice.signoff_env()
    root = Path.cwd()
    workdir = Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)

    # insert the probes
    netlist = Path(env["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    probed, found = insert_probes(text, probes, where=netlist.name)
    for name, devices in found.items():
        log(bench, f"probe on {name}: {len(devices)} finger(s) {' '.join(devices)}")
    probed_path = workdir / "cells_probed.spice"
    probed_path.write_text(probed)

    # run the deck
    body = spice.deck_body(root / deck, {})
    if edit:
        body = edit(body, text)
    log(bench, f"running ngspice at corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    title = Path(root / deck).read_text().splitlines()[0]
    figures = spice.run(title, header, probed_path, body, workdir, bench, names, root)
    for name in names:
        print(f"{name} = {figures[name]:.10g}")


def log(bench, message):
    print(f"{bench}: {message}", file=sys.stderr, flush=True)


def main(bench, deck, names, probes=(), edit=None):
    try:
        run_bench(bench, deck, names, probes, edit)
    except (ProbeError, spice.SpiceError, OSError) as error:
        log(bench, f"failed: {error}")
        sys.exit(1)
