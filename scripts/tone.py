"""Trim the IP as in use, then run the 1 MHz tone through it after wake-up."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import trim  # noqa: E402


def main():
    env = spice.signoff_env()
    root = os.getcwd()

    # search the code first, as the IP is always used trimmed
    code, f0_trim = trim.search(trim.f0_evaluator(env, root))

    # run the tone at this run's own temperature and supply
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    body = spice.deck_body("benches/tone.sp", {"code": code})
    figures = spice.run("RUDDER-QUAD tone", header, env["SIGNOFF_NETLIST"], body, env["SIGNOFF_DIR"],
                        f"tone_code{code}", ["bp_gain_db"], root)
    print(f"tone_code = {code}")
    print(f"f0_trim_khz = {f0_trim:.3f}")
    print(f"bp_gain_db = {figures['bp_gain_db']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"tone: {error}", file=sys.stderr)
        sys.exit(1)
