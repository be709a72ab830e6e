"""Run ngspice decks for command benches inside a sign-off run."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class SpiceError(RuntimeError):
    pass


def signoff_env():
    """Return the sign-off settings that a command bench needs."""
    keys = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_PROCESS"]
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise SpiceError("not run by signoff, missing " + " ".join(missing))
    return {key: os.environ[key] for key in keys}


def header_at(header, temp, vdd):
    """Return the corner header with its temperature and supply replaced."""
    lines = header.splitlines()
    temp_lines = [i for i, line in enumerate(lines) if line.lower().startswith(".temp")]
    vdd_lines = [i for i, line in enumerate(lines) if re.match(r"\.param\s+vdd\s*=", line, re.I)]
    if len(temp_lines) != 1 or len(vdd_lines) != 1:
        raise SpiceError("header has no single .temp and .param vdd line")
    lines[temp_lines[0]] = f".temp {temp:g}"
    lines[vdd_lines[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def deck_body(path, params):
    """Read a bench deck without its title line and set its .param values."""
    text = Path(path).read_text().splitlines()[1:]
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.I)
        hits = [i for i, line in enumerate(text) if pattern.match(line)]
        if len(hits) != 1:
            raise SpiceError(f"{path} has no single .param {name}")
        text[hits[0]] = f".param {name}={value}"
    return "\n".join(text) + "\n"


def cut_code_sweep(body):
    """Cut the ac deck's per-code peak sweep, from its `if $&code = 8` to .endc.

    Works on the deck as written and on the comment-free copy that signoff runs.
    """
    lines = body.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().startswith("if $&code = 8")]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise SpiceError("ac deck has no single per-code sweep before .endc")
    return "\n".join(lines[:starts[0]] + lines[ends[0]:]) + "\n"


def parse_figures(text, names):
    """Pick 'name = number' lines out of ngspice output; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError("ngspice printed no " + " ".join(missing))
    return {name: found[name] for name in names}


def expand_root(body, root):
    """Put the project root where a deck or its included bench file says $ROOT, as signoff does."""
    lines = []
    for line in body.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match and not Path(match.group(1)).is_absolute():
            included = Path(root) / match.group(1)
            text = included.read_text()
            if "$ROOT" in text:
                lines.extend(text.replace("$ROOT", str(root)).splitlines())
                continue
        lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def nodesets(path, leave_out=None):
    """Return a .nodeset line for each node voltage in an operating-point wrdata file.

    The file holds a line of vector names and a line of values (wrdata with
    wr_singlescale and wr_vecnames). Branch currents and nodes inside devices
    carry a '#' and are left out, and so are nodes that the regular
    expression leave_out matches whole.
    """
    name = os.path.basename(path)
    if not os.path.exists(path):
        raise SpiceError("missing simulator output " + name)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise SpiceError("garbled operating point in " + name)
    try:
        values = [float(field) for field in lines[1]]
    except ValueError:
        raise SpiceError("garbled number in " + name) from None
    if not all(math.isfinite(value) for value in values):
        raise SpiceError("non-finite value in " + name)
    result = [".nodeset v(%s)=%.10g" % (node, value) for node, value in zip(lines[0], values)
              if "#" not in node and not (leave_out and re.fullmatch(leave_out, node))]
    if not result:
        raise SpiceError("no node voltages in " + name)
    return result


def op_control(path, before=""):
    """Return a control section that solves the operating point and writes every vector to path.

    before: control lines run ahead of the operating point. The file is what
    nodesets() reads.
    """
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{before}op\nwrdata {path} all\n.endc\n")


def run(title, header, netlist, body, workdir, stem, names, root, seeds=()):
    """Write a deck, run ngspice in batch and return the named figures.

    seeds: .nodeset lines, as nodesets() returns them, put before the bench's body.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(root=root))
    deck = workdir / f"{stem}.sp"
    nodeset_text = "".join(line + "\n" for line in seeds)
    deck.write_text(f"{title}\n{header}.include {netlist}\n{nodeset_text}{expand_root(body, root)}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{stem}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {deck}")
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, re.I)]
    if errors:
        raise SpiceError(f"ngspice reported errors on {deck}: {errors[0]}")
    return parse_figures(result.stdout, names)
