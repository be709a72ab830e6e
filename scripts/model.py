#!/usr/bin/env python3
"""Real-number model bench."""

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ac  # noqa: E402
import bandpass  # noqa: E402
import probe  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "rudder_quad_rnm.sv"
MODEL_BENCH = ROOT / "model" / "tb_rudder_quad_rnm.sv"

CODES = range(16)
CODE = 8
FREQ_TEST = 1e6
R_LOAD = 40e3
DC_STEP = 0.01
PARAM_NAMES = [f"r_code_{code}" for code in CODES] + ["c_bp_f", "c_lp_f", "av", "ai", "rx_ohm", "x_delay_ns",
                                                       "t_wake_us"]

STARTUP_PROBES = ["XMPXP", "XMNXP", "XMPXN", "XMNXN", "XMNR", "XSR"]


class ModelError(Exception):
    pass


def log(message):
    print("model: " + message, file=sys.stderr, flush=True)


# Parameter file

def write_params(path, params):
    """Write the model's parameter file, every value named in PARAM_NAMES."""
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise ModelError("no value for " + " ".join(missing))
    lines = ["# RUDDER-QUAD model parameters"]
    lines += [f"{name} = {params[name]:.9g}" for name in PARAM_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def expected(params, code=CODE):
    """Return (f0 in Hz, Q) that the model's equations give at a code, without the X delay."""
    r = params[f"r_code_{code}"] + params["rx_ohm"]
    c_bp, c_lp = params["c_bp_f"], params["c_lp_f"]
    f0 = params["av"] * params["ai"] / (2 * math.pi * r * math.sqrt(c_bp * c_lp))
    return f0, math.sqrt(c_bp / c_lp) / params["av"]


# Icarus runs of the model

def compile_model(workdir):
    image = Path(workdir) / "tb_rudder_quad_rnm.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_rudder_quad_rnm", "-o", str(image),
                             str(MODEL), str(MODEL_BENCH)], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed: " + (result.stderr.strip() or result.stdout.strip()))
    return image


def run_model(image, param_file, samples, stimulus, freq_hz=FREQ_TEST, code=CODE, record_us=20.0):
    """Run the model bench once and return its samples (t_ns, vin, vbp, vlp)."""
    samples = Path(samples)
    if samples.exists():
        samples.unlink()
    command = ["vvp", "-n", str(image), f"+rudder_quad_params={param_file}", f"+samples={samples}",
               f"+stimulus={stimulus}", f"+freq_hz={freq_hz:.9g}", f"+code={code}", f"+record_us={record_us:g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    samples.with_suffix(".log").write_text(output)
    failures = [line for line in output.splitlines() if line.upper().startswith(("FATAL", "ERROR"))]
    if result.returncode != 0 or failures:
        raise ModelError("model run failed: " + (failures[0] if failures else f"vvp exited with {result.returncode}"))
    return read_samples(samples)


def read_samples(path):
    if not Path(path).exists():
        raise ModelError(f"model wrote no samples to {path}")
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4:
            raise ModelError(f"garbled sample line in {path}: {line}")
        rows.append(tuple(float(field) for field in fields))
    if len(rows) < 100:
        raise ModelError(f"too few samples in {path}")
    return rows


# Figures of the model's responses

def solve(matrix, vector):
    """Solve a small linear system by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise ModelError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def least_squares(columns, target):
    """Return the coefficients that fit sum(c_k column_k) to target."""
    normal = [[sum(a * b for a, b in zip(ci, cj)) for cj in columns] for ci in columns]
    right = [sum(a * b for a, b in zip(ci, target)) for ci in columns]
    return solve(normal, right)


def step_poles(times_ns, values, span_ns=3000.0):
    """Return (f0 in Hz, Q) of the second-order response after a step.

    With the input held, every sample obeys y[n+1] = a1 y[n] + a2 y[n-1] + c,
    whose roots are the poles of the discrete system.
    """
    picked = [(t, y) for t, y in zip(times_ns, values) if 0 < t <= span_ns]
    if len(picked) < 10:
        raise ModelError("too few samples after the step")
    step = picked[1][0] - picked[0][0]
    y = [value for _t, value in picked]
    a1, a2, _c = least_squares([y[1:-1], y[:-2], [1.0] * (len(y) - 2)], y[2:])
    root = (a1 + cmath.sqrt(a1 * a1 + 4 * a2)) / 2
    if abs(root.imag) == 0:
        raise ModelError("step response does not ring, no complex poles")
    pole = cmath.log(root) / (step * 1e-9)
    w0 = abs(pole)
    return w0 / (2 * math.pi), w0 / (-2 * pole.real)


def tone_response(samples, freq_hz, settle_ns=10000.0):
    """Return (vbp/vin, vlp/vin) as complex ratios at the tone after settling."""
    picked = [row for row in samples if row[0] >= settle_ns]
    period = 1e9 / freq_hz
    cycles = math.floor((picked[-1][0] - picked[0][0]) / period)
    if cycles < 3:
        raise ModelError("too few tone cycles after settling")
    picked = [row for row in picked if row[0] < picked[0][0] + cycles * period]
    phases = [2 * math.pi * freq_hz * row[0] * 1e-9 for row in picked]
    columns = [[math.cos(p) for p in phases], [math.sin(p) for p in phases], [1.0] * len(picked)]

    def phasor(index):
        cos_part, sin_part, _dc = least_squares(columns, [row[index] for row in picked])
        return complex(cos_part, -sin_part)

    vin = phasor(1)
    if abs(vin) == 0:
        raise ModelError("no input tone")
    return phasor(2) / vin, phasor(3) / vin


def peak_search(gain_at, f_start, step=0.04, least_step=0.01, tolerance=1e-4, iterations=12):
    """Return (frequency in Hz, gain in dB, curvature in dB per (ln f)^2) of the maximum of gain_at.

    Three gains spaced by step in ln f give a parabola; the search moves to
    an end that holds the maximum, else to the vertex with a quarter of the
    step (no less than least_step), until the vertex at least_step stays
    within tolerance of the centre.
    """
    gains = {}

    def point(u):
        if u not in gains:
            gains[u] = gain_at(math.exp(u))
        return u, gains[u]

    centre = math.log(f_start)
    for _ in range(iterations):
        points = [point(centre - step), point(centre), point(centre + step)]
        top = max(points, key=lambda p: p[1])[0]
        if abs(top - math.log(f_start)) > math.log(2):
            raise ModelError(f"peak search left the band at {math.exp(top):.4g} Hz")
        if top != centre:
            centre = top
            continue
        (u, gain), curvature = bandpass.vertex(points)
        if abs(u - centre) < tolerance and step <= least_step:
            return math.exp(u), gain, curvature
        centre, step = u, max(step / 4, least_step)
    raise ModelError("peak search did not converge")


def q_of_curvature(curvature):
    """Return the Q of a second-order band-pass from the curvature of its peak in dB per (ln f)^2.

    Near the peak |H|^2 = 1 / (1 + 4 Q^2 u^2) with u = ln(f / f0), so the
    gain falls by 40 / ln 10 Q^2 u^2 dB.
    """
    return math.sqrt(-curvature * math.log(10) / 40)


def band_pass_f0(image, param_file, workdir, params, code=CODE):
    """Return (f0 in Hz, Q) of the model's band-pass output at a code.

    f0 is the frequency of the peak of |vbp/vin|, and Q comes from the
    curvature of the peak.
    """
    def gain_at(freq):
        tone = run_model(image, param_file, Path(workdir) / "model_search.txt", "tone", freq, code=code)
        gain = 20 * math.log10(abs(tone_response(tone, freq)[0]))
        log(f"model tone at {freq / 1e3:.3f} kHz, code {code}: BP {gain:.6f} dB")
        return gain

    f0, _gain, curvature = peak_search(gain_at, expected(params, code)[0])
    return f0, q_of_curvature(curvature)


def model_figures(workdir, params):
    """Write the parameters, run the model and return its f0 and responses."""
    workdir = Path(workdir)
    param_file = workdir / "rudder_quad_rnm.params"
    write_params(param_file, params)
    image = compile_model(workdir)

    # step: the low-pass DC gain, and the band-pass back at VCM
    rows = run_model(image, param_file, workdir / "model_step.txt", "step")
    amplitude = rows[-1][1]
    lp_dc_db = 20 * math.log10(rows[-1][3] / amplitude)
    if abs(rows[-1][2]) > 1e-3 * abs(amplitude):
        raise ModelError("model band-pass output does not return to VCM after the step")
    log(f"model step: LP DC gain {lp_dc_db:.4f} dB")

    # 1 MHz tone
    rows = run_model(image, param_file, workdir / "model_tone.txt", "tone", FREQ_TEST)
    h_bp, h_lp = tone_response(rows, FREQ_TEST)
    log(f"model tone at 1 MHz: BP {20 * math.log10(abs(h_bp)):.3f} dB {math.degrees(cmath.phase(h_bp)):.3f} deg, "
        f"LP {20 * math.log10(abs(h_lp)):.3f} dB")

    f0_model, q_model = band_pass_f0(image, param_file, workdir, params)
    return {
        "f0_model_khz": f0_model / 1e3,
        "q_model": q_model,
        "lp_dc_db_model": lp_dc_db,
        "bp_1mhz_db": 20 * math.log10(abs(h_bp)),
        "lp_1mhz_db": 20 * math.log10(abs(h_lp)),
    }


# Transistor decks

RTRIM_BENCH = """\
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
VT vt 0 {vdd/2}
"""


def rtrim_deck(vdd):
    """Return the deck of one rtrim instance per code between VCM and a test source."""
    lines = [RTRIM_BENCH]
    for code in CODES:
        s_pins = " ".join("vdd" if k == code else "0" for k in CODES)
        sb_pins = " ".join("0" if k == code else "vdd" for k in CODES)
        lines.append(f"VA{code} vt a{code} 0")
        lines.append(f"XR{code} a{code} vcm {s_pins}\n+ {sb_pins} vdd 0 rtrim")
    low, high = vdd / 2 - DC_STEP / 2, vdd / 2 + DC_STEP / 2
    lines.append(".control\nset num_threads=1")
    lines.append("save " + " ".join(f"va{code}#branch" for code in CODES))
    lines.append(f"dc vt {low:.6g} {high:.6g} {DC_STEP:.6g}")
    for code in CODES:
        lines.append(f"let r = {DC_STEP:.6g}/abs(i(va{code})[1]-i(va{code})[0])")
        lines.append(f'echo "r_code_{code} = $&r"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


NODE_BENCH = """\
.include design/rudder_quad.sp
.include benches/fixture.sp
.include benches/store_hold.sp
.param code=8
.option klu

* whole filter held in precharge, offset stores frozen at their calibration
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
IBP 0 xdut.bp DC 0 AC 0
ILP 0 xdut.lp DC 0 AC 0

.control
set num_threads=1
op
let hold_b = v(xdut.xpchg.xsb.vh)
let hold_l = v(xdut.xpchg.xsl.vh)
alter vholdb dc=$&hold_b
alter vholdl dc=$&hold_l
alter rholdb=1
alter rholdl=1
destroy all
save xdut.bp xdut.lp
"""


def node_deck():
    """Return the deck that injects into node BP, then node LP."""
    runs = []
    for source, tag in (("ibp", "b"), ("ilp", "l")):
        runs.append(f"alter @{source}[acmag]=1\nac lin 1 {FREQ_TEST:g} {FREQ_TEST:g}")
        for node, name in (("xdut.bp", "b"), ("xdut.lp", "l")):
            runs.append(f"let z = v({node})\nlet zr = real(z)\nlet zi = imag(z)\n"
                        f'echo "z{name}{tag}_re = $&zr"\necho "z{name}{tag}_im = $&zi"')
        runs.append(f"alter @{source}[acmag]=0\ndestroy all")
    return NODE_BENCH + "\n".join(runs) + "\n.endc\n"


NODE_NAMES = [f"z{a}{b}_{part}" for a in "bl" for b in "bl" for part in ("re", "im")]


def node_capacitance(figures, freq=FREQ_TEST):
    """Return (C of node BP, C of node LP) from the injection runs.

    zab is v(a) for a unit current into b; the admittance matrix is the
    inverse of these, and each node's own capacitance is Im(Y)/w.
    """
    def z(a, b):
        return complex(figures[f"z{a}{b}_re"], figures[f"z{a}{b}_im"])

    det = z("b", "b") * z("l", "l") - z("b", "l") * z("l", "b")
    if det == 0:
        raise ModelError("singular node impedance matrix")
    y_bb = z("l", "l") / det
    y_ll = z("b", "b") / det
    w = 2 * math.pi * freq
    return y_bb.imag / w, y_ll.imag / w


CELL_BENCH = """\
.include benches/fixture.sp
.option klu

* test cell on its own bias, both X outputs into 40 kOhm, both Z held at VCM
VDD vdd 0 {vdd}
XIB vdd ibias ibias_source
XCM vcm 0 vcm_source
XBIAS ibias nb nbt nc pb pc irep irepu irepv vdd 0 vdd 0 bias
RIU vdd irepu 10k
RIV vdd irepv 10k
VY3 y3 vcm DC 0 AC 0
VY4 y4 vcm DC 0 AC 0
XT1 vcm vcm y3 y4 xp xn zp zn vcm vdd 0 nb nbt nc pb pc irep vdd fdccii
VIXP xp xpl 0
RXP xpl vcm 40k
VIXN xn xnl 0
RXN xnl vcm 40k
VIZP zp vcm 0
VIZN zn vcm 0
IRXP 0 xp DC 0 AC 0
IRXN 0 xn DC 0 AC 0

.control
set num_threads=1
save xp xn y3 y4 vcm vixp#branch vixn#branch vizp#branch vizn#branch
"""


def cell_deck():
    """Return the deck of the voltage and current gains, then the X impedance."""
    sweep = f"ac lin 1 {FREQ_TEST:g} {FREQ_TEST:g}"
    lines = [CELL_BENCH, "alter @vy3[acmag]=1", "alter @vy4[acmag]=1", sweep]
    for side, y in (("p", "y3"), ("n", "y4")):
        lines += [f"let av = (v(x{side})-v(vcm))/(v({y})-v(vcm))",
                  f"let ai = i(viz{side})/i(vix{side})"]
        for name in ("av", "ai"):
            lines += [f"let part = real({name})", f'echo "{name}_{side}_re = $&part"',
                      f"let part = imag({name})", f'echo "{name}_{side}_im = $&part"']
    lines += ["alter @vy3[acmag]=0", "alter @vy4[acmag]=0", "destroy all"]
    for side in ("p", "n"):
        lines += [f"alter @irx{side}[acmag]=1", sweep,
                  f"let z = v(x{side})-v(vcm)",
                  "let part = real(z)", f'echo "zx_{side}_re = $&part"',
                  "let part = imag(z)", f'echo "zx_{side}_im = $&part"',
                  f"alter @irx{side}[acmag]=0", "destroy all"]
    return "\n".join(lines) + "\n.endc\n"


CELL_NAMES = [f"{name}_{side}_{part}" for name in ("av", "ai", "zx") for side in "pn" for part in ("re", "im")]


def cell_gains(figures, side="p"):
    """Return (voltage gain, current gain, X resistance, X delay in ns) at 1 MHz.

    The loaded gain is av RL / (RL + Zx), so the open gain is taken back out
    of it, and its phase lag becomes a delay. The current gain and the X
    resistance are the in-phase parts, because the quadrature part of the Z
    current is the X-node capacitance, which the node admittance already
    counts.
    """
    def value(name):
        return complex(figures[f"{name}_{side}_re"], figures[f"{name}_{side}_im"])

    z_total = value("zx")
    if z_total == 0:
        raise ModelError("no X voltage in the impedance run")
    z_x = 1 / (1 / z_total - 1 / R_LOAD)
    av_open = value("av") * (1 + z_x / R_LOAD)
    lag = -cmath.phase(av_open)
    if lag < 0:
        sign = "+" if side == "p" else "-"
        raise ModelError(f"X{sign} voltage gain leads by {math.degrees(-lag):.3f} deg, which the model has no term for")
    return abs(av_open), value("ai").real, z_x.real, lag / (2 * math.pi * FREQ_TEST) * 1e9


def ac_without_loop(body):
    """Cut the per-code peak sweep out of the ac deck, keeping its code 8 figures."""
    try:
        return spice.cut_code_sweep(body)
    except spice.SpiceError as error:
        raise ModelError(str(error))


# Bench

def transistor_params(env, root):
    """Simulate the blocks and return the model's parameters."""
    workdir = env["SIGNOFF_DIR"]
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]
    params = {}

    log("rtrim alone at every code")
    names = [f"r_code_{code}" for code in CODES]
    params.update(spice.run("RUDDER-QUAD rtrim at every code", header, netlist,
                            rtrim_deck(float(env["SIGNOFF_VDD"])), workdir, "model_rtrim", names, root))
    resistances = [params[name] for name in names]
    if not all(b > a for a, b in zip(resistances, resistances[1:])):
        raise ModelError("R does not rise with the code")

    log("FDCCII test cell at 1 MHz")
    figures = spice.run("RUDDER-QUAD FDCCII gains at 1 MHz", header, netlist, cell_deck(),
                        workdir, "model_cell", CELL_NAMES, root)
    params["av"], params["ai"], params["rx_ohm"], params["x_delay_ns"] = cell_gains(figures, "p")
    av_n, ai_n, rx_n, delay_n = cell_gains(figures, "n")
    log(f"X- side: av {av_n:.5f}, ai {ai_n:.5f}, rx {rx_n:.1f} Ohm, delay {delay_n:.3f} ns (not used)")

    log("admittance of node BP and node LP in precharge")
    figures = spice.run("RUDDER-QUAD integrating nodes", header, netlist, node_deck(),
                        workdir, "model_nodes", NODE_NAMES, root)
    params["c_bp_f"], params["c_lp_f"] = node_capacitance(figures)

    log("bias and replica start-up")
    probed = probe.insert_probes(Path(netlist).read_text(), STARTUP_PROBES, where=Path(netlist).name)[0]
    probed_path = Path(workdir) / "model_cells_probed.spice"
    probed_path.write_text(probed)
    body = spice.deck_body("benches/startup.sp", {})
    figures = spice.run("RUDDER-QUAD bias start-up", header, probed_path, body, workdir, "model_startup",
                        ["t_start_us"], root)
    params["t_wake_us"] = figures["t_start_us"]
    return params


def transistor_figures(env, root):
    """Return the whole filter's band-pass f0 in kHz and LP DC gain in dB at code 8 from the ac deck."""
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    body = ac_without_loop(spice.deck_body("benches/ac.sp", {"code": CODE}))
    response = ac.response_file(env["SIGNOFF_DIR"], CODE)
    response.unlink(missing_ok=True)
    figures = spice.run("RUDDER-QUAD small-signal response, code 8 only", header, env["SIGNOFF_NETLIST"], body,
                        env["SIGNOFF_DIR"], "model_ac", ["lp_dc_db"], root)
    return bandpass.f0_khz(response), figures["lp_dc_db"]


def main():
    env = spice.signoff_env()
    root = os.getcwd()
    workdir = Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}")

    params = transistor_params(env, root)
    f0_equations, q_equations = expected(params)
    log(f"R {params[f'r_code_{CODE}']:.1f} Ohm at code {CODE}, C_BP {params['c_bp_f'] * 1e12:.4f} pF, "
        f"C_LP {params['c_lp_f'] * 1e12:.4f} pF, av {params['av']:.5f}, ai {params['ai']:.5f}, "
        f"rx {params['rx_ohm']:.1f} Ohm, X delay {params['x_delay_ns']:.3f} ns, wake-up {params['t_wake_us']:.3f} us")
    log(f"equations without the X delay give f0 {f0_equations / 1e3:.3f} kHz and Q {q_equations:.4f}")

    # model first, so that its figures never depend on the whole filter
    figures = model_figures(workdir, params)

    log("whole filter ac deck at code 8, per-code sweep cut")
    f0_transistor, figures["lp_dc_db_transistor"] = transistor_figures(env, root)

    figures["f0_transistor_khz"] = f0_transistor
    figures["f0_err_pct"] = (figures["f0_model_khz"] / f0_transistor - 1) * 100
    for name in ("av", "ai", "rx_ohm", "x_delay_ns", "t_wake_us"):
        figures[name] = params[name]
    figures["r_code8_kohm"] = params[f"r_code_{CODE}"] / 1e3
    figures["c_bp_pf"] = params["c_bp_f"] * 1e12
    figures["c_lp_pf"] = params["c_lp_f"] * 1e12
    for name in ("r_code8_kohm", "c_bp_pf", "c_lp_pf", "av", "ai", "rx_ohm", "x_delay_ns", "t_wake_us",
                 "q_model", "lp_dc_db_model", "lp_dc_db_transistor", "bp_1mhz_db", "lp_1mhz_db",
                 "f0_model_khz", "f0_transistor_khz", "f0_err_pct"):
        print(f"{name} = {figures[name]:.6g}")


def read_params(path):
    """Read a parameter file as the model does, into a dictionary."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3 or fields[1] != "=":
            raise ModelError(f"{path} line {number}: not a 'name = number' line")
        params[fields[0]] = float(fields[2])
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise ModelError(f"{path}: no value for " + " ".join(missing))
    return params


def sweep_codes(param_file, workdir):
    """Print the model's f0 and Q at every trim code from a parameter file of the bench."""
    params = read_params(param_file)
    Path(workdir).mkdir(parents=True, exist_ok=True)
    image = compile_model(workdir)
    for code in CODES:
        f0, q = band_pass_f0(image, param_file, workdir, params, code)
        print(f"code {code}: f0_khz = {f0 / 1e3:.3f}, q = {q:.4f}", flush=True)


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "--codes":
            sweep_codes(sys.argv[2], sys.argv[3])
        elif len(sys.argv) == 1:
            main()
        else:
            raise ModelError("usage: model.py, or model.py --codes PARAM_FILE WORKDIR")
    except (ModelError, spice.SpiceError, probe.ProbeError, OSError, ValueError) as error:
        log(f"failed: {error}")
        sys.exit(1)
