#!/usr/bin/env python3
"""Bias start-up bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import probe  # noqa: E402

PROBES = ["XMPXP", "XMNXP", "XMPXN", "XMNXN", "XMNR", "XSR"]

CURRENTS = ["bias_ref", "bias_rep"]
CURRENTS += [f"{cell}_{device}" for cell in "abc" for device in ("mpxp", "mnxp", "mpxn", "mnxn", "mnr", "sr")]
FIGURES = [f"{kind}_{name}_{unit}" for name in CURRENTS for kind, unit in (("settle", "us"), ("final", "ua"))]
FIGURES += ["t_start_us"]

if __name__ == "__main__":
    probe.main("startup", "benches/startup.sp", FIGURES, PROBES)
