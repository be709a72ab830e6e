#!/usr/bin/env python3
"""Small-signal bench: benches/ac.sp, started from its own operating point.

The deck takes an operating point at each of the 16 trim codes. From nothing
each one takes about 8 s of gmin stepping; from nodesets of the first it
takes about 1 s. So a first deck solves the calibration operating point alone
and writes its node voltages, and the whole deck then runs from all of them.
Seven of the 15 code steps still fall back to gmin stepping at tt_027C_1v80.
The figures are those of the deck run alone, to the simulator's tolerance.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bandpass  # noqa: E402
import spice  # noqa: E402

DECK = "benches/ac.sp"
CODE = 8
OP_VOLTAGES = "ac_op.txt"
CODES = 16

# figure: how many times the deck prints it
FIGURES = {"resp_err_db": 1, "lp_dc_db": 1, "bp_peak_db": CODES}

OP_CONTROL = spice.op_control(OP_VOLTAGES, "alter vpr dc=$&vpre\n")


def op_body(body):
    """Return the deck with its control section swapped for the calibration operating point alone."""
    lines = body.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise spice.SpiceError(f"{DECK} has no single .control section")
    if not any(re.match(r"^\s*alter\s+vpr\s+dc\s*=\s*\$&vpre\s*$", line) for line in lines[starts[0]:ends[0]]):
        raise spice.SpiceError(f"{DECK} calibrates no offset store with PRE high")
    return "\n".join(lines[:starts[0]]) + "\n" + OP_CONTROL + "\n".join(lines[ends[0] + 1:]) + "\n"


def printed_figures(text):
    """Return the figure lines of the deck's output, in order, each as many times as the deck prints it."""
    lines = []
    counts = dict.fromkeys(FIGURES, 0)
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            counts[match.group(1)] += 1
            lines.append(f"{match.group(1)} = {match.group(2)}")
        elif re.match(r"^code \d+$", line.strip()):
            lines.append(line.strip())
    wrong = [f"{name} {counts[name]} times, not {count}" for name, count in FIGURES.items() if counts[name] != count]
    if wrong:
        raise spice.SpiceError("ngspice printed " + ", ".join(wrong))
    return lines


def response_file(workdir, code=CODE):
    """Return the band-pass response that the deck writes for a code."""
    return Path(workdir) / f"ac_bp_code_{code}.txt"


def main():
    env = spice.signoff_env()
    root = os.getcwd()
    workdir = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    body = spice.deck_body(DECK, {})

    # the calibration operating point alone, with every node written
    op_file = workdir / OP_VOLTAGES
    op_file.unlink(missing_ok=True)
    spice.run("RUDDER-QUAD operating point", header, env["SIGNOFF_NETLIST"], op_body(body), workdir,
              "ac_op", [], root)
    seeds = spice.nodesets(op_file)

    # the whole deck from it, and f0 at the peak of its code 8 response
    for code in range(CODES):
        response_file(workdir, code).unlink(missing_ok=True)
    spice.run("RUDDER-QUAD small-signal response", header, env["SIGNOFF_NETLIST"], body, workdir, "ac",
              list(FIGURES), root, seeds)
    for line in printed_figures((workdir / "ac.log").read_text()):
        print(line)
    print(f"bp_f0_khz = {bandpass.f0_khz(response_file(workdir)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"ac: {error}", file=sys.stderr)
        sys.exit(1)
