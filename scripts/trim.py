"""Search the trim code for a band-pass f0 of 1 MHz, then hold it."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bandpass  # noqa: E402
import spice  # noqa: E402

TARGET_KHZ = 1000.0
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8
CODES = range(16)
DECK = "benches/trim.sp"
OP_VOLTAGES = "trim_op.txt"

# first code run, and the codes either side of the estimate run next
PROBE = 7
MARGIN = 0.5


def law_code(code, f0, target=TARGET_KHZ):
    """Return the code, not rounded, at which the R law moves f0 of this code onto the target."""
    return (f0 * (0.76 + 0.032 * code) / target - 0.76) / 0.032


def settled(table, target=TARGET_KHZ):
    """Return the code nearest the target if the known codes settle it, else None."""
    codes = sorted(table)
    if any(table[high] >= table[low] for low, high in zip(codes, codes[1:])):
        raise ValueError("f0 does not fall with the code")

    # a pinned end needs only its own f0
    if CODES[0] in table and table[CODES[0]] <= target:
        return CODES[0]
    if CODES[-1] in table and table[CODES[-1]] > target:
        return CODES[-1]

    # otherwise two neighbours on either side of the target
    for low in codes:
        high = low + 1
        if high in table and table[low] > target >= table[high]:
            return low if abs(table[low] - target) <= abs(table[high] - target) else high
    return None


def next_codes(table, target=TARGET_KHZ, margin=MARGIN):
    """Return the codes to run next: those around the law's estimate, else the next one past the known."""
    anchor = min(table, key=lambda code: abs(table[code] - target))
    estimate = law_code(anchor, table[anchor], target)
    first = min(max(math.floor(estimate - margin), CODES[0]), CODES[-1])
    last = max(min(math.floor(estimate + margin) + 1, CODES[-1]), CODES[0])
    wanted = [code for code in range(first, last + 1) if code not in table]
    if wanted:
        return wanted

    # the law missed, so step past the known codes towards the target
    above = [code for code in table if table[code] > target]
    below = [code for code in table if table[code] <= target]
    steps = []
    if above and max(above) + 1 in CODES:
        steps.append(max(above) + 1)
    if below and min(below) - 1 in CODES:
        steps.append(min(below) - 1)
    return [code for code in steps if code not in table]


def choose_code(f0_of_codes, target=TARGET_KHZ):
    """Return (code, f0) nearest the target; f0_of_codes runs a list of codes at once.

    The result is that of a search over every code, ties going to the lower
    code, as long as f0 falls with the code.
    """
    table = {}

    def run(codes):
        figures = f0_of_codes(codes)
        missing = [code for code in codes if code not in figures]
        if missing:
            raise ValueError(f"no f0 for codes {missing}")
        table.update((code, figures[code]) for code in codes)

    run([PROBE])
    while (code := settled(table, target)) is None:
        codes = next_codes(table, target)
        if not codes:
            raise ValueError(f"search stalled with codes {sorted(table)}")
        run(codes)
    return code, table[code]


def pinned(code):
    return int(code in (CODES[0], CODES[-1]))


def codes_body(body, codes):
    """Set the list of codes that the f0 deck loops over."""
    codes = list(codes)
    if not codes or any(code not in CODES for code in codes) or len(set(codes)) != len(codes):
        raise ValueError(f"codes must be distinct, from {CODES[0]} to {CODES[-1]}: {codes}")
    lines = body.splitlines()
    hits = [i for i, line in enumerate(lines) if re.match(r"^\s*foreach\s+code\s", line)]
    if len(hits) != 1:
        raise spice.SpiceError(f"{DECK} has no single foreach code line")
    lines[hits[0]] = "foreach code " + " ".join(str(code) for code in codes)
    return "\n".join(lines) + "\n"


def response_file(workdir, code):
    return Path(workdir) / f"trim_bp_code_{code}.txt"


def f0_table(workdir, codes):
    """Return {code: f0 in kHz}, each the peak of the response that the deck wrote for the code."""
    return {code: bandpass.f0_khz(response_file(workdir, code)) for code in codes}


def f0_evaluator(env, root):
    """Return f0(codes, temp, vdd), a {code: f0 in kHz} table from one run on the corner's process."""
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    deck = Path(root) / DECK
    seeds = {}

    def f0_at(codes, at_temp, at_vdd):
        codes = list(codes)
        listed = " ".join(str(code) for code in codes)
        print(f"running codes {listed} at {at_temp:g} C {at_vdd:g} V", file=sys.stderr, flush=True)

        # run every code in one deck, from the nodes of the first operating
        # point at the same temperature and supply (elsewhere they do not help)
        body = codes_body(spice.deck_body(deck, {}), codes)
        stem = f"trim_{at_temp:g}C_{at_vdd:g}V_code" + listed.replace(" ", "_")
        workdir = Path(env["SIGNOFF_DIR"])
        for path in [workdir / OP_VOLTAGES] + [response_file(workdir, code) for code in codes]:
            path.unlink(missing_ok=True)
        spice.run("RUDDER-QUAD trim response per code", spice.header_at(header, at_temp, at_vdd),
                  env["SIGNOFF_NETLIST"], body, workdir, stem, [], root, seeds.get((at_temp, at_vdd), ()))
        if (at_temp, at_vdd) not in seeds:
            seeds[(at_temp, at_vdd)] = spice.nodesets(workdir / OP_VOLTAGES)

        table = f0_table(workdir, codes)
        for code, f0 in table.items():
            print(f"code {code} at {at_temp:g} C {at_vdd:g} V gives {f0:.2f} kHz", file=sys.stderr, flush=True)
        return table

    return f0_at


def search(f0_at):
    """Search the code at 27 C and 1.8 V, as the IP is trimmed in use; return (code, f0)."""
    return choose_code(lambda codes: f0_at(codes, SEARCH_TEMP, SEARCH_VDD))


def main():
    env = spice.signoff_env()
    f0_at = f0_evaluator(env, os.getcwd())
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])

    # hold the searched code at this run's temperature and supply
    code, f0_trim = search(f0_at)
    if (temp, vdd) == (SEARCH_TEMP, SEARCH_VDD):
        f0_here = f0_trim
    else:
        f0_here = f0_at([code], temp, vdd)[code]

    print(f"trim_code = {code}")
    print(f"trim_pinned = {pinned(code)}")
    print(f"f0_trim_khz = {f0_trim:.3f}")
    print(f"f0_khz = {f0_here:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
