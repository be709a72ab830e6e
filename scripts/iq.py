#!/usr/bin/env python3
"""Quiescent current and offset bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import probe  # noqa: E402

CELLS = ("a", "b", "c")
STAGES = ("xp", "xn", "zp", "zn")
PROBES = [f"XM{side}{stage.upper()}" for stage in STAGES for side in "PN"]

FIGURES = [f"{kind}_{store}_{unit}" for store in "bl" for kind, unit in (("hold_step", "mv"), ("cal_residual", "ua"))]
FIGURES += [f"x_offset_{cell}_{stage}_mv" for cell in CELLS for stage in STAGES[:2]]
FIGURES += [f"iq_{cell}_{stage}_ua" for cell in CELLS for stage in STAGES]
FIGURES += [f"z_error_{cell}_{stage}_ua" for cell in CELLS for stage in STAGES[2:]]
FIGURES += ["x_iq_typ_ua", "x_iq_mean_ua", "x_iq_max_ua", "x_iq_min_ua", "x_iq_dev_pct", "z_offset_ua",
            "bp_offset_mv", "lp_offset_mv"]

if __name__ == "__main__":
    probe.main("iq", "benches/iq.sp", FIGURES, PROBES)
