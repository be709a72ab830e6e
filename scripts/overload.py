#!/usr/bin/env python3
"""Overload recovery bench."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import probe  # noqa: E402

SHIFTED = "XM2A"
FINGERS = re.compile(r"^set\s+m2a_fingers\s*=", re.I)

FIGURES = [f"{output}_pre_{sign}_mv" for output in ("bp", "lp") for sign in ("pos", "neg")]
FIGURES += ["recover_pos_us", "recover_neg_us", "recover_us"]


def set_fingers(body, netlist):
    """List the fingers of the shifted device for the deck's delvto loop."""
    names = probe.finger_names(netlist, SHIFTED)
    probe.log("overload", f"{SHIFTED} has {len(names)} finger(s) {' '.join(names)}")
    lines = body.splitlines()
    hits = [index for index, line in enumerate(lines) if FINGERS.match(line)]
    if len(hits) != 1:
        raise probe.ProbeError("benches/overload.sp has no single set m2a_fingers line")
    lines[hits[0]] = "set m2a_fingers = ( %s )" % " ".join(names)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    probe.main("overload", "benches/overload.sp", FIGURES, edit=set_fingers)
