#!/usr/bin/env python3
"""FDCCII and offset-store loop stability bench."""

import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import probe  # noqa: E402
import spice  # noqa: E402

# loops broken inside fdccii: (tag, devices whose gate is moved, gate net)
BREAKS = (
    ("p", ("XM2X", "XQPX"), "XP"),
    ("n", ("XM3X", "XQNX"), "XN"),
    ("r", ("XSR", "XSM"), "N"),
)

CELLS = ("xa", "xb", "xc")

# offset-store loops of pchg, broken at the gate of the correction sink:
# (tag, instance of pchg_store in pchg)
STORES = (("b", "xsb"), ("l", "xsl"))
STORE_CELL = "pchg_store"
STORE_SCHEMATIC = Path(__file__).resolve().parents[1] / "design" / "pchg.sp"
STORE_DEVICE = "XCK"
STORE_NET = "VH"

FREQ_TEST = 1e6
R_LOAD = 40e3
POINTS_PER_DECADE = 40

# The store loops cross near 1 MHz and are down to about 0.01 by 30 MHz, so
# they take a shorter and coarser sweep to keep the bench's run time down.
STORE_SWEEP = "ac dec 20 1k 300meg"

OUTPUTS = [f"{cell}_{tag}_{run}.txt" for cell in CELLS for tag, _d, _n in BREAKS for run in "vi"]
OUTPUTS += [f"cal_{tag}_{run}.txt" for tag, _instance in STORES for run in "vi"]
OUTPUTS += ["yp.txt", "yn.txt", "rx.txt"]

# Every ac sweep solves the operating point again, and from scratch that
# takes about 2000 Newton iterations with gmin stepping. A first run solves
# it once and writes its node voltages, which the sweeps take as nodesets and
# converge from in under ten iterations.
OP_VOLTAGES = "op_voltages.txt"
OUTPUTS += [OP_VOLTAGES]
OP_CONTROL = spice.op_control(OP_VOLTAGES)


class StabError(Exception):
    pass


def log(message):
    print("stab: " + message, file=sys.stderr, flush=True)


# Loop gain and margins

def loop_gain(vy, i_xy):
    """Return the loop gain at one frequency from the two injection runs.

    vy is v(y) of the voltage run, in which v(y) - v(x) = 1 across the break,
    y being the gate side and x the driving side. i_xy is the current from x
    into y of the current run, in which a unit current enters y and the
    voltage source is at zero. This is Middlebrook's double injection, which
    holds for a break that loads both ways.
    """
    if vy == 0:
        raise StabError("singular injection data")

    # Tv = -(vy - 1)/vy and Ti = -i/(i + 1) in (Tv Ti - 1)/(Tv + Ti + 2),
    # written so that a stiff driver (i near -1) stays finite
    ratio = i_xy / vy
    denominator = ratio + 2.0 - (vy - 1.0) / vy
    if denominator == 0:
        raise StabError("singular injection data")
    return -(ratio + 1.0) / denominator


def unwrapped_phase(gains):
    """Return the phase in degrees, continuous, the first point in (-270, 90]."""
    phase = []
    for value in gains:
        angle = math.degrees(cmath.phase(value))
        if phase:
            while angle - phase[-1] > 180.0:
                angle -= 360.0
            while angle - phase[-1] < -180.0:
                angle += 360.0
        elif angle > 90.0:
            angle -= 360.0
        phase.append(angle)
    return phase


def margin(freqs, gains):
    """Return (unity-gain frequency, phase margin in degrees).

    The loop gain must exceed one at the first frequency. The bandwidth is
    the first downward crossing of one, and the margin is the smallest over
    every crossing of one.
    """
    if len(freqs) != len(gains):
        raise StabError("frequency and gain vectors differ in length")
    if len(freqs) < 2:
        raise StabError("loop gain has too few points")
    if abs(gains[0]) <= 1.0:
        raise StabError("loop gain is below 1 at %g Hz" % freqs[0])
    phase = unwrapped_phase(gains)

    ugb = None
    margins = []
    for k in range(1, len(freqs)):
        m0, m1 = abs(gains[k - 1]), abs(gains[k])
        if (m0 > 1.0) == (m1 > 1.0):
            continue
        if m0 == 0 or m1 == 0:
            raise StabError("loop gain is zero at a crossing")
        t = math.log10(m0) / (math.log10(m0) - math.log10(m1))
        f0, f1 = math.log10(freqs[k - 1]), math.log10(freqs[k])
        crossing = 10 ** (f0 + t * (f1 - f0))
        margins.append(180.0 + phase[k - 1] + t * (phase[k] - phase[k - 1]))
        if ugb is None and m0 > 1.0:
            ugb = crossing
    if ugb is None:
        raise StabError("no unity-gain crossing found")
    return ugb, min(margins)


def pick(figures, largest=False):
    """Return (name, value) of the smallest figure, or of the largest."""
    if not figures:
        raise StabError("nothing to pick the worst of")
    for name, value in figures.items():
        if value is None or math.isnan(value) or math.isinf(value):
            raise StabError("figure %s is missing" % name)
    chooser = max if largest else min
    name = chooser(figures, key=figures.get)
    return name, figures[name]


def value_at(freqs, values, freq):
    """Interpolate a complex response at freq, linear in log frequency."""
    for k in range(1, len(freqs)):
        if freqs[k - 1] <= freq <= freqs[k]:
            t = (math.log10(freq) - math.log10(freqs[k - 1])) / (
                math.log10(freqs[k]) - math.log10(freqs[k - 1]))
            return values[k - 1] + t * (values[k] - values[k - 1])
    raise StabError("frequency %g Hz is outside the sweep" % freq)


# Simulator output

def read_wrdata(path, count):
    """Read a wrdata file of one frequency column and count complex vectors."""
    name = os.path.basename(path)
    if not os.path.exists(path):
        raise StabError("missing simulator output " + name)
    freqs = []
    vectors = [[] for _ in range(count)]
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 1 + 2 * count:
                raise StabError("garbled line in " + name)
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise StabError("garbled number in " + name)
            if not all(math.isfinite(number) for number in numbers):
                raise StabError("non-finite value in " + name)
            freqs.append(numbers[0])
            for j in range(count):
                vectors[j].append(complex(numbers[2 * j + 1], numbers[2 * j + 2]))
    if len(freqs) < 2:
        raise StabError("empty simulator output " + name)
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise StabError("frequencies do not rise in " + name)
    return freqs, vectors


def broken_loop(workdir, stem, label):
    """Return (ugb, pm) from the two injection runs STEM_v.txt and STEM_i.txt."""
    base = os.path.join(workdir, stem + "_")
    freqs, (vy, _i_v) = read_wrdata(base + "v.txt", 2)
    freqs_i, (_v_i, i_xy) = read_wrdata(base + "i.txt", 2)
    if freqs_i != freqs:
        raise StabError("injection runs of %s differ in frequency" % label)
    gains = [loop_gain(a, b) for a, b in zip(vy, i_xy)]
    ugb, pm = margin(freqs, gains)
    log("%s: unity gain at %.2f MHz, margin %.1f deg" % (label, ugb / 1e6, pm))
    return ugb, pm


def loop_figures(workdir):
    """Return {(cell, tag): (ugb, pm)} for every broken loop."""
    loops = {}
    for cell in CELLS:
        for tag, _devices, _net in BREAKS:
            loops[(cell, tag)] = broken_loop(workdir, "%s_%s" % (cell, tag),
                                             "%s loop %s" % (cell, tag))
    return loops


def store_figures(workdir):
    """Return the margin and bandwidth of each offset-store loop, and the worse margin."""
    results = {}
    pms = {}
    for tag, instance in STORES:
        ugb, pm = broken_loop(workdir, "cal_" + tag, "store %s (%s)" % (tag, instance))
        results["cal_%s_pm_deg" % tag] = pm
        results["cal_%s_ugb_mhz" % tag] = ugb / 1e6
        pms["store " + tag] = pm
    name, results["cal_pm_deg"] = pick(pms)
    log("worst store margin: %s" % name)
    return results


def gain_error(ratio):
    """Return (magnitude error in percent, phase error in degrees) of a unity gain."""
    return (abs(abs(ratio) - 1.0) * 100.0, abs(math.degrees(cmath.phase(ratio))))


def cell_figures(workdir):
    """Return the test cell's gain errors and X resistance at 1 MHz."""
    errors = {key: {} for key in ("av", "av_phase", "ai", "ai_phase")}
    for name in ("yp", "yn"):
        freqs, (vx, vy, ix, iz) = read_wrdata(os.path.join(workdir, name + ".txt"), 4)
        vx, vy = value_at(freqs, vx, FREQ_TEST), value_at(freqs, vy, FREQ_TEST)
        ix, iz = value_at(freqs, ix, FREQ_TEST), value_at(freqs, iz, FREQ_TEST)
        if vy == 0 or ix == 0:
            raise StabError("no drive or no X current in " + name)
        errors["av"][name], errors["av_phase"][name] = gain_error(vx / vy)
        errors["ai"][name], errors["ai_phase"][name] = gain_error(iz / ix)
        log("%s: voltage gain error %.3f%% and %.2f deg, current gain error %.3f%% and %.2f deg"
            % (name, errors["av"][name], errors["av_phase"][name],
               errors["ai"][name], errors["ai_phase"][name]))

    freqs, (vx, _vy, _ix, _iz) = read_wrdata(os.path.join(workdir, "rx.txt"), 4)
    z = value_at(freqs, vx, FREQ_TEST)
    if z == 0:
        raise StabError("no X voltage in rx")
    return {
        "x_av_err_pct": pick(errors["av"], largest=True)[1],
        "x_av_phase_deg": pick(errors["av_phase"], largest=True)[1],
        "x_ai_err_pct": pick(errors["ai"], largest=True)[1],
        "x_ai_phase_deg": pick(errors["ai_phase"], largest=True)[1],
        "x_res_ohm": abs(1.0 / (1.0 / z - 1.0 / R_LOAD)),
    }


def figures(workdir):
    """Return every printed figure, worst first over the three cells."""
    loops = loop_figures(workdir)
    results = {}
    for prefix, tags in (("x", ("p", "n")), ("rep", ("r",))):
        pms = {"%s %s" % key: value[1] for key, value in loops.items() if key[1] in tags}
        ugbs = {"%s %s" % key: value[0] for key, value in loops.items() if key[1] in tags}
        name, results[prefix + "_pm_deg"] = pick(pms)
        log("worst %s margin: loop %s" % (prefix, name))
        name, ugb = pick(ugbs)
        results[prefix + "_ugb_mhz"] = ugb / 1e6
        log("lowest %s bandwidth: loop %s" % (prefix, name))
    results.update(cell_figures(workdir))
    results.update(store_figures(workdir))
    return results


# Netlist with the loop breaks

def gate_break(name, net, cell="fdccii", schematic=None):
    """Return the change that moves a schematic device's gate from net to net_BRK."""
    wanted = probe.schematic_device(name, cell, schematic)
    if wanted.gate != net.lower():
        raise StabError("%s has its gate on %s, not %s" % (name, wanted.gate, net))
    return (wanted, "gate", net + "_BRK")


def rewire_breaks(text, cell, changes, sources):
    """Apply the gate changes inside subckt CELL and add the injection sources."""
    text, found = probe.rewire(text, cell, changes)
    for (wanted, _terminal, net), fingers in zip(changes, found):
        log("break %s on %s in %s: %s" % (net, wanted.name, cell, " ".join(fingers)))
    return probe.add_lines(text, cell, sources)


def insert_breaks(netlist):
    """Move the broken gates onto their own nets inside subckt fdccii.

    Each device is found by its schematic model and nets, so that the fingers
    of an extracted cell are moved together.
    """
    changes = []
    sources = []
    try:
        for tag, devices, net in BREAKS:
            for name in devices:
                changes.append(gate_break(name, net))
            sources.append("VBRK%s %s_BRK %s DC 0 AC 0" % (tag.upper(), net, net))
            sources.append("IBRK%s 0 %s_BRK DC 0 AC 0" % (tag.upper(), net))
        return rewire_breaks(netlist, "fdccii", changes, sources)
    except probe.ProbeError as error:
        raise StabError("break point: %s" % error)


def insert_store_breaks(netlist):
    """Move the correction sink's gate onto its own net inside subckt pchg_store.

    The one pair of sources serves both stores, each driven in turn.
    """
    try:
        change = gate_break(STORE_DEVICE, STORE_NET, STORE_CELL, STORE_SCHEMATIC)
        sources = ["VBRK %s_BRK %s DC 0 AC 0" % (STORE_NET, STORE_NET),
                   "IBRK 0 %s_BRK DC 0 AC 0" % STORE_NET]
        return rewire_breaks(netlist, STORE_CELL, [change], sources)
    except probe.ProbeError as error:
        raise StabError("break point: %s" % error)


BENCH = """\
.include design/rudder_quad.sp
.include benches/fixture.sp
.param code=8
.option klu

* whole filter in precharge, input at common mode
* PRE is held high to open the biquad's own 1 MHz loop, which otherwise
* closes around each X stage through the integrators and leaves the loop
* gain with no phase reference at low frequency. It also turns on the
* offset stores, whose loops are broken at XCK in turn with the other closed.
VDD vdd 0 {vdd}
XIB vdd ibias ibias_source
XCM vcm 0 vcm_source
VINS vins 0 {vdd/2}
RIN vins vin 1k
VEN en 0 {vdd}
VBO boost 0 0
VPR pre 0 {vdd}
XT t0 t1 t2 t3 0 trim_pins code={code}
XDUT vdd 0 vin vcm ibias en boost pre t0 t1 t2 t3 vbp vlp ibp ihp rudder_quad
XLD vbp vlp ibp ihp vcm 0 out_loads

* test cell with 40 kOhm on both X outputs, on its own bias and VCM
XIBT vdd ibiast ibias_source
XCMT vcmt 0 vcm_source
XBIAST ibiast nbt nbtt nct pbt pct irept irepu irepv vdd 0 vdd 0 bias
RIU vdd irepu 10k
RIV vdd irepv 10k
VY3 y3 vcmt DC 0 AC 0
VY4 y4 vcmt DC 0 AC 0
XT1 vcmt vcmt y3 y4 xtp xtn ztp ztn vcmt vdd 0 nbt nbtt nct pbt pct irept vdd fdccii
VIXP xtp xtpl 0
RXP xtpl vcmt 40k
VIXN xtn xtnl 0
RXN xtnl vcmt 40k
VIZP ztp vcmt 0
VIZN ztn vcmt 0
IRX 0 xtp DC 0 AC 0
"""


def injection_runs(source, current, node, stem, sweep):
    """Return the voltage and current injection runs of one break."""
    runs = []
    for run, injector in (("v", source), ("i", current)):
        runs.append(
            "alter @%s[acmag]=1\n%s\nlet vy = %s\nlet ixy = -i(%s)\n"
            "wrdata %s_%s.txt vy ixy\nalter @%s[acmag]=0\ndestroy all"
            % (injector, sweep, node, source, stem, run, injector))
    return runs


def control(points):
    saves = []
    runs = []
    sweep = "ac dec %d 1k 3g" % points
    for cell in CELLS:
        for tag, _devices, net in BREAKS:
            source = "v.xdut.%s.vbrk%s" % (cell, tag)
            current = "i.xdut.%s.ibrk%s" % (cell, tag)
            node = "v(xdut.%s.%s_brk)" % (cell, net.lower())
            saves += [node, source + "#branch"]
            runs += injection_runs(source, current, node, "%s_%s" % (cell, tag), sweep)
    for tag, instance in STORES:
        path = "xdut.xpchg." + instance
        source = "v.%s.vbrk" % path
        node = "v(%s.%s_brk)" % (path, STORE_NET.lower())
        saves += [node, source + "#branch"]
        runs += injection_runs(source, "i.%s.ibrk" % path, node, "cal_" + tag, STORE_SWEEP)
    for name, source, probe in (("yp", "vy3", "v(xtp)-v(vcmt) v(y3)-v(vcmt) i(vixp) i(vizp)"),
                                ("yn", "vy4", "v(xtn)-v(vcmt) v(y4)-v(vcmt) i(vixn) i(vizn)"),
                                ("rx", "irx", "v(xtp)-v(vcmt) v(y3)-v(vcmt) i(vixp) i(vizp)")):
        runs.append("alter @%s[acmag]=1\n%s\nlet vo = %s\nlet vi = %s\nlet ix = %s\nlet iz = %s\n"
                    "wrdata %s.txt vo vi ix iz\nalter @%s[acmag]=0\ndestroy all"
                    % ((source, sweep) + tuple(probe.split(" ")) + (name, source)))
    saves += ["xtp", "xtn", "y3", "y4", "vcmt", "vixp#branch", "vixn#branch",
              "vizp#branch", "vizn#branch"]
    return (".control\nset num_threads=1\nset wr_singlescale\nsave %s\n%s\n.endc\n"
            % (" ".join(saves), "\n".join(runs)))


def main():
    env = spice.signoff_env()
    root = os.getcwd()
    workdir = env["SIGNOFF_DIR"]

    # clear old results, so that a run that writes nothing cannot pass
    for name in OUTPUTS:
        path = os.path.join(workdir, name)
        if os.path.exists(path):
            os.remove(path)

    # break the loops in the cell under test
    log("inserting loop breaks")
    broken = os.path.join(workdir, "cells_broken.spice")
    with open(broken, "w") as handle:
        handle.write(insert_store_breaks(insert_breaks(Path(env["SIGNOFF_NETLIST"]).read_text())))

    # solve the operating point once
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    log("solving the operating point at corner %s" % corner)
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    spice.run("FDCCII and offset-store operating point", header, broken, BENCH + OP_CONTROL,
              workdir, "stab_op", [], root)
    guesses = spice.nodesets(os.path.join(workdir, OP_VOLTAGES))
    log("%d nodesets from the operating point" % len(guesses))

    # run every injection from that operating point
    log("running the injections at corner %s" % corner)
    body = BENCH + control(POINTS_PER_DECADE)
    spice.run("FDCCII and offset-store loop stability", header, broken, body, workdir, "stab", [], root,
              guesses)

    for name, value in figures(workdir).items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (StabError, spice.SpiceError, OSError) as error:
        log("failed: %s" % error)
        sys.exit(1)
