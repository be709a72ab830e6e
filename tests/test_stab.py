import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import stab  # noqa: E402
from test_spice import write_op  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sweep(start=1e3, stop=3e9, points=40):
    count = int(round(math.log10(stop / start) * points))
    return [start * 10 ** (k / points) for k in range(count + 1)]


def two_pole(gain, pole1, pole2):
    return lambda f: gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def two_pole_answer(gain, pole1, pole2):
    # |T| = 1 gives a quadratic in f squared
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(fc / pole1) + math.atan(fc / pole2))
    return fc, pm


def injections(loop, z_out, y_load):
    """Both injection runs of a one-way break: x = A y - Zo i, i = Yl y."""
    vy = 1 / (1 - loop + z_out * y_load)
    i_xy = (loop - 1) / (z_out * y_load - loop + 1)
    return vy, i_xy


def write_wrdata(path, freqs, *vectors):
    with open(path, "w") as handle:
        for k, f in enumerate(freqs):
            fields = [f]
            for vector in vectors:
                fields += [vector[k].real, vector[k].imag]
            handle.write(" ".join("%.12e" % x for x in fields) + "\n")


def write_loop(workdir, cell, tag, freqs, response):
    """Write the two runs of a loop whose gain is response(f)."""
    z_out = 300.0
    vys, ixys = [], []
    for f in freqs:
        # forward gain that gives exactly response(f) with this loading
        y_load = 2j * math.pi * f * 50e-15
        forward = -response(f) * (1 + z_out * y_load)
        vy, i_xy = injections(forward, z_out, y_load)
        vys.append(vy)
        ixys.append(i_xy)
    zeros = [0j] * len(freqs)
    write_wrdata(workdir / f"{cell}_{tag}_v.txt", freqs, vys, zeros)
    write_wrdata(workdir / f"{cell}_{tag}_i.txt", freqs, zeros, ixys)


def write_cell(workdir, freqs, av_p=1.01, av_n=0.995, ai_p=0.98, ai_n=1.004, rx=100.0):
    ones = [1 + 0j] * len(freqs)
    for name, av, ai in (("yp", av_p, ai_p), ("yn", av_n, ai_n)):
        ix = [25e-6 + 0j] * len(freqs)
        write_wrdata(workdir / f"{name}.txt", freqs, [complex(av)] * len(freqs), ones, ix,
                     [complex(ai) * 25e-6] * len(freqs))
    z = 1 / (1 / rx + 1 / stab.R_LOAD)
    write_wrdata(workdir / "rx.txt", freqs, [z + 0j] * len(freqs), ones, ones, ones)


def placed_two_pole(pm, crossing, pole1):
    """Return a two-pole loop gain that crosses one at crossing with margin pm."""
    lag2 = 180 - pm - math.degrees(math.atan(crossing / pole1))
    pole2 = crossing / math.tan(math.radians(lag2))
    gain = math.hypot(1, crossing / pole1) * math.hypot(1, crossing / pole2)
    return two_pole(gain, pole1, pole2)


def write_all(workdir, pms=None, stores=None):
    """Write a full set of outputs; every loop is a two-pole with its own margin.

    The FDCCII loops cross at 40 MHz. stores maps a store tag to its
    (margin, crossing), by default 70 deg at 3 MHz.
    """
    freqs = sweep()
    pms = pms or {}
    stores = stores or {}
    for cell in stab.CELLS:
        for tag, _devices, _net in stab.BREAKS:
            pole1 = 1e3 if tag == "r" else 1e6
            write_loop(workdir, cell, tag, freqs, placed_two_pole(pms.get((cell, tag), 75.0), 40e6, pole1))
    for tag, _instance in stab.STORES:
        pm, crossing = stores.get(tag, (70.0, 3e6))
        write_loop(workdir, "cal", tag, freqs, placed_two_pole(pm, crossing, 5e3))
    write_cell(workdir, freqs)
    return freqs


# loop gain


def test_double_injection_gives_loop_gain():
    print("one-way break with output resistance and gate capacitance")
    for loop, z_out, y_load in ((-300.0, 200.0, 1e-5j), (-5 + 20j, 1e3, 2e-4 + 1e-4j)):
        vy, i_xy = injections(loop, z_out, y_load)
        expected = -loop / (1 + z_out * y_load)
        assert stab.loop_gain(vy, i_xy) == pytest.approx(expected, rel=1e-9)


def test_ideal_break_reads_minus_forward_gain():
    # no loading: the loop gain is minus the forward gain, sign included
    vy, i_xy = injections(-100.0, 0.0, 1e-12)
    assert i_xy == -1
    assert stab.loop_gain(vy, i_xy) == pytest.approx(100.0, rel=1e-9)
    vy, i_xy = injections(100.0, 0.0, 1e-12)
    assert stab.loop_gain(vy, i_xy) == pytest.approx(-100.0, rel=1e-9)


def test_singular_injection_fails():
    with pytest.raises(stab.StabError):
        stab.loop_gain(0, 0.5)
    with pytest.raises(stab.StabError):
        stab.loop_gain(1.0, -2.0)


# margins


@pytest.mark.parametrize("gain,pole1,pole2", [(1000, 10e3, 20e6), (3000, 1e3, 5e6), (100, 1e5, 200e6)])
def test_two_pole_margin(gain, pole1, pole2):
    freqs = sweep()
    response = two_pole(gain, pole1, pole2)
    fc, pm = two_pole_answer(gain, pole1, pole2)
    print(f"two poles: crossing {fc / 1e6:.3f} MHz, margin {pm:.2f} deg")
    ugb, margin = stab.margin(freqs, [response(f) for f in freqs])
    assert ugb == pytest.approx(fc, rel=0.01)
    assert margin == pytest.approx(pm, abs=0.5)


def test_margin_past_180_is_negative():
    # three coincident poles at 1 MHz and a gain of 27 cross with 180 + 3 * 60.3 deg of lag
    freqs = sweep()
    response = lambda f: 27 / (1 + 1j * f / 1e6) ** 3  # noqa: E731
    ugb, margin = stab.margin(freqs, [response(f) for f in freqs])
    fc = 1e6 * math.sqrt(27 ** (2 / 3) - 1)
    assert ugb == pytest.approx(fc, rel=0.01)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(fc / 1e6)), abs=0.5)
    assert margin < 0


def test_worst_of_several_crossings():
    # a resonance at 200 MHz lifts the gain over one again and adds two crossings
    freqs = sweep()
    base = two_pole(1000, 10e3, 100e6)

    def response(f):
        s = 1j * f / 200e6
        return base(f) * (1 + s + s * s) / (1 + s / 100 + s * s)

    gains = [response(f) for f in freqs]
    ugb, pm = stab.margin(freqs, gains)
    fc, pm_first = two_pole_answer(1000, 10e3, 100e6)
    assert ugb == pytest.approx(fc, rel=0.05)
    assert pm < pm_first - 20


def test_loop_below_one_or_without_crossing_fails():
    freqs = sweep()
    with pytest.raises(stab.StabError):
        stab.margin(freqs, [0.5 / (1 + 1j * f / 1e6) for f in freqs])
    with pytest.raises(stab.StabError):
        stab.margin(freqs, [1e6 + 0j for _f in freqs])
    with pytest.raises(stab.StabError):
        stab.margin(freqs[:1], [10 + 0j])


# worst over the loops


def test_pick_in_both_orders():
    assert stab.pick({"xa p": 62.0, "xb n": 58.0}) == ("xb n", 58.0)
    assert stab.pick({"xb n": 58.0, "xa p": 62.0}) == ("xb n", 58.0)
    assert stab.pick({"yp": 0.3, "yn": 1.2}, largest=True) == ("yn", 1.2)
    assert stab.pick({"yn": 1.2, "yp": 0.3}, largest=True) == ("yn", 1.2)


def test_pick_fails_on_missing_figure():
    with pytest.raises(stab.StabError):
        stab.pick({})
    with pytest.raises(stab.StabError):
        stab.pick({"xa p": float("nan"), "xb p": 70.0})


@pytest.mark.parametrize("worst", [("xa", "p"), ("xc", "n"), ("xb", "r")])
def test_figures_pick_the_worst_loop(tmp_path, worst):
    print(f"worst loop planted in {worst}")
    pms = {worst: 52.0}
    # a second, milder miss in another cell checks the order of the pick
    pms[("xb", "n") if worst != ("xb", "n") else ("xa", "n")] = 57.0
    write_all(tmp_path, pms)
    results = stab.figures(tmp_path)
    if worst[1] == "r":
        assert results["rep_pm_deg"] == pytest.approx(52.0, abs=0.5)
        assert results["x_pm_deg"] == pytest.approx(57.0, abs=0.5)
    else:
        assert results["x_pm_deg"] == pytest.approx(52.0, abs=0.5)
        assert results["rep_pm_deg"] == pytest.approx(75.0, abs=0.5)
    assert results["x_ugb_mhz"] == pytest.approx(40.0, rel=0.02)


@pytest.mark.parametrize("order", ["p worse", "n worse"])
def test_cell_errors_take_the_larger(tmp_path, order):
    freqs = sweep()
    if order == "p worse":
        write_cell(tmp_path, freqs, av_p=1.02, av_n=0.995, ai_p=0.97, ai_n=1.01)
        expected = (2.0, 3.0)
    else:
        write_cell(tmp_path, freqs, av_p=1.005, av_n=0.98, ai_p=0.995, ai_n=1.04)
        expected = (2.0, 4.0)
    results = stab.cell_figures(tmp_path)
    assert results["x_av_err_pct"] == pytest.approx(expected[0], rel=1e-6)
    assert results["x_ai_err_pct"] == pytest.approx(expected[1], rel=1e-6)
    assert results["x_res_ohm"] == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("order", ["p worse", "n worse"])
def test_phase_is_kept_apart_from_magnitude(tmp_path, order):
    # a 1.5 deg lag at unit magnitude against a 0.5 deg lead on a 1% loss
    lag = cmath.exp(-1j * math.radians(1.5))
    lead = 0.99 * cmath.exp(1j * math.radians(0.5))
    first, second = (lag, lead) if order == "p worse" else (lead, lag)
    write_cell(tmp_path, sweep(), av_p=first, av_n=second, ai_p=second, ai_n=first)
    results = stab.cell_figures(tmp_path)
    print(f"{order}: {results}")
    assert results["x_av_err_pct"] == pytest.approx(1.0, rel=1e-6)
    assert results["x_av_phase_deg"] == pytest.approx(1.5, rel=1e-6)
    assert results["x_ai_err_pct"] == pytest.approx(1.0, rel=1e-6)
    assert results["x_ai_phase_deg"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("worse", ["b", "l"])
def test_store_figures_take_the_worse_store(tmp_path, worse):
    print(f"store {worse} planted with the lower margin")
    other = "l" if worse == "b" else "b"
    write_all(tmp_path, stores={worse: (48.0, 2e6), other: (66.0, 5e6)})
    results = stab.figures(tmp_path)
    assert results[f"cal_{worse}_pm_deg"] == pytest.approx(48.0, abs=0.5)
    assert results[f"cal_{other}_pm_deg"] == pytest.approx(66.0, abs=0.5)
    assert results[f"cal_{worse}_ugb_mhz"] == pytest.approx(2.0, rel=0.02)
    assert results[f"cal_{other}_ugb_mhz"] == pytest.approx(5.0, rel=0.02)
    assert results["cal_pm_deg"] == pytest.approx(48.0, abs=0.5)
    # the FDCCII figures do not see the stores
    assert results["x_pm_deg"] == pytest.approx(75.0, abs=0.5)
    assert results["x_ugb_mhz"] == pytest.approx(40.0, rel=0.02)


def test_store_margin_known_answer(tmp_path):
    gain, pole1, pole2 = 2000, 2e3, 4e6
    fc, pm = two_pole_answer(gain, pole1, pole2)
    print(f"store two poles: crossing {fc / 1e6:.3f} MHz, margin {pm:.2f} deg")
    write_all(tmp_path)
    write_loop(tmp_path, "cal", "l", sweep(), two_pole(gain, pole1, pole2))
    results = stab.store_figures(tmp_path)
    assert results["cal_l_ugb_mhz"] == pytest.approx(fc / 1e6, rel=0.01)
    assert results["cal_l_pm_deg"] == pytest.approx(pm, abs=0.5)
    assert results["cal_pm_deg"] == pytest.approx(min(pm, 70.0), abs=0.5)


@pytest.mark.parametrize("name", ["cal_b_v.txt", "cal_l_i.txt"])
def test_missing_store_output_fails(tmp_path, name):
    write_all(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(stab.StabError, match="missing simulator output"):
        stab.figures(tmp_path)


def test_garbled_store_output_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "cal_b_i.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(stab.StabError, match="garbled"):
        stab.figures(tmp_path)


def test_store_below_one_fails(tmp_path):
    # a store whose amplifier is off gives no loop gain to speak of
    freqs = write_all(tmp_path)
    write_loop(tmp_path, "cal", "b", freqs, lambda f: 0.01 / (1 + 1j * f / 1e6))
    with pytest.raises(stab.StabError, match="below 1"):
        stab.store_figures(tmp_path)


# simulator output


def test_real_wrdata_sample_reads():
    freqs, (vy, ixy) = stab.read_wrdata(CASES / "stab_wrdata.txt", 2)
    assert len(freqs) == len(vy) == len(ixy) > 2
    assert freqs[0] == pytest.approx(1e3)


@pytest.mark.parametrize("case", ["stab_garbled_columns.txt", "stab_garbled_number.txt",
                                  "stab_nan.txt", "stab_empty.txt"])
def test_garbled_output_fails(case):
    with pytest.raises(stab.StabError):
        stab.read_wrdata(CASES / case, 2)


def test_missing_output_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "xb_r_i.txt").unlink()
    with pytest.raises(stab.StabError):
        stab.figures(tmp_path)


def test_runs_on_other_frequencies_fail(tmp_path):
    freqs = write_all(tmp_path)
    write_loop(tmp_path, "xa", "p", [f * 1.01 for f in freqs], two_pole(1000, 1e6, 40e6))
    (tmp_path / "xa_p_v.txt").write_text((tmp_path / "xa_n_v.txt").read_text())
    with pytest.raises(stab.StabError):
        stab.figures(tmp_path)


# netlist breaks


CELL = """.subckt fdccii Y1 Y2 Y3 Y4 XP XN ZP ZN VCM VDD VSS NB NC PB PC IREP PDB
XM2X DP XP S2X VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
XQPX QP XP SQPX VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
XM3X DN XN S3X VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
XQNX QN XN SQNX VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
XCPXP1 XP PC SPXP VDD sky130_fd_pr__pfet_01v8 W=20 L=1
XSR IREP N VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1
XSM M N VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1
XSXP GAP N VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1
.ends fdccii
"""


STORE = """.subckt pchg_store NODE VCM PR PRB BST BSTN VPS NB NC PB PC VDD VSS
XCK CKD VH CKS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQK QKD VH QKS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHN OA PR VH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCH VH CHZ sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends pchg_store
.subckt pchg BP LP VCM PR PRB BST NB NC PB PC VDD VSS
XSB BP VCM PR PRB BST BSTN VPS NB NC PB PC VDD VSS pchg_store
XSL LP VCM PR PRB BST BSTN VPS NB NC PB PC VDD VSS pchg_store
.ends pchg
"""

NETLIST = CELL + STORE


def test_breaks_move_only_the_named_gates():
    lines = stab.insert_breaks(NETLIST).splitlines()
    assert "XM2X DP XP_BRK S2X VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5" in lines
    assert "XM3X DN XN_BRK S3X VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5" in lines
    assert any(line.startswith("XSR IREP N_BRK ") for line in lines)
    assert any(line.startswith("XSM M N_BRK ") for line in lines)
    assert any(line.startswith("XQPX QP XP_BRK ") for line in lines)
    assert any(line.startswith("XQNX QN XN_BRK ") for line in lines)
    assert any(line.startswith("XCPXP1 XP PC ") for line in lines)
    assert any(line.startswith("XSXP GAP N ") for line in lines)
    assert "VBRKP XP_BRK XP DC 0 AC 0" in lines
    assert lines.index("VBRKR N_BRK N DC 0 AC 0") < lines.index(".ends fdccii")


def test_store_break_moves_only_the_sink_gate():
    lines = stab.insert_store_breaks(stab.insert_breaks(NETLIST)).splitlines()
    assert any(line.startswith("XCK CKD VH_BRK CKS VSS ") for line in lines)
    # a device on VH with another length, the hold switch and the store stay on VH
    assert any(line.startswith("XQK QKD VH QKS ") for line in lines)
    assert any(line.startswith("XHN OA PR VH ") for line in lines)
    assert "XCH VH CHZ sky130_fd_pr__cap_mim_m3_1 w=20 l=20" in lines
    start, end = lines.index(STORE.splitlines()[0]), lines.index(".ends pchg_store")
    assert start < lines.index("VBRK VH_BRK VH DC 0 AC 0") < end
    assert start < lines.index("IBRK 0 VH_BRK DC 0 AC 0") < end
    assert sum("VH_BRK" in line for line in lines) == 3
    # the FDCCII sources stay in the FDCCII
    assert lines.index("VBRKP XP_BRK XP DC 0 AC 0") < lines.index(".ends fdccii") < start


def test_store_break_control_drives_each_store():
    text = stab.control(10)
    for instance in ("xsb", "xsl"):
        assert f"alter @v.xdut.xpchg.{instance}.vbrk[acmag]=1" in text
        assert f"alter @i.xdut.xpchg.{instance}.ibrk[acmag]=1" in text
        assert f"v(xdut.xpchg.{instance}.vh_brk)" in text
    assert "wrdata cal_b_v.txt vy ixy" in text
    assert "wrdata cal_l_i.txt vy ixy" in text
    # the stores take their own sweep, the FDCCII loops keep theirs
    assert text.count(stab.STORE_SWEEP) == 4
    assert text.count("ac dec 10 1k 3g") == 2 * len(stab.CELLS) * len(stab.BREAKS) + 3


def test_missing_break_point_fails():
    with pytest.raises(stab.StabError):
        stab.insert_breaks(NETLIST.replace("XSM M N ", "XSM M M "))
    with pytest.raises(stab.StabError):
        stab.insert_breaks(NETLIST.replace("fdccii", "other"))


@pytest.mark.parametrize("edit", [
    ("XCK CKD VH CKS", "XCK CKD VX CKS"),       # sink gate on another net
    ("XCK CKD VH CKS VSS", "XCK CKD VH CKD VSS"),  # sink drain and source on one net
    ("w=8 l=1 ", "w=4 l=1 "),                  # half the sink missing
    ("pchg_store", "pchg_cell"),               # no store subckt
    (".ends pchg_store\n", ""),                 # store never closed
])
def test_missing_store_break_fails(edit):
    with pytest.raises(stab.StabError, match="break point"):
        stab.insert_store_breaks(NETLIST.replace(*edit))


# the command as signoff runs it


def run_command(tmp_path, ngspice_script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(ngspice_script)
    fake.chmod(0o755)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(run_dir), SIGNOFF_TEMP="27",
               SIGNOFF_VDD="1.8", SIGNOFF_PROCESS="tt", SIGNOFF_CORNER="tt_027C_1v80")
    return run_dir, env


def test_command_fails_when_ngspice_writes_nothing(tmp_path):
    run_dir, env = run_command(tmp_path, "#!/bin/sh\necho 'ngspice done'\nexit 0\n")
    # stale results of an earlier run must not be read again
    write_all(run_dir)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "stab.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "missing simulator output" in result.stderr
    assert "x_pm_deg" not in result.stdout


def test_command_fails_when_ngspice_fails(tmp_path):
    run_dir, env = run_command(tmp_path, "#!/bin/sh\necho 'Error: no such vector'\nexit 1\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "stab.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_outside_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "stab.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_prints_figures_from_good_output(tmp_path):
    # a stand-in ngspice that writes a known set of outputs
    source = tmp_path / "good"
    source.mkdir()
    write_all(source, {("xc", "p"): 61.0, ("xa", "r"): 64.0}, {"l": (55.0, 4e6)})
    write_op(source, name=stab.OP_VOLTAGES)
    run_dir, env = run_command(tmp_path, f"#!/bin/sh\ncp {source}/*.txt .\nexit 0\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "stab.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["x_pm_deg"]) == pytest.approx(61.0, abs=0.5)
    assert float(printed["rep_pm_deg"]) == pytest.approx(64.0, abs=0.5)
    assert float(printed["x_ai_err_pct"]) == pytest.approx(2.0, rel=1e-6)
    assert cmath.isclose(float(printed["x_res_ohm"]), 100.0, rel_tol=1e-6)
    assert float(printed["cal_b_pm_deg"]) == pytest.approx(70.0, abs=0.5)
    assert float(printed["cal_l_pm_deg"]) == pytest.approx(55.0, abs=0.5)
    assert float(printed["cal_pm_deg"]) == pytest.approx(55.0, abs=0.5)
    assert float(printed["cal_l_ugb_mhz"]) == pytest.approx(4.0, rel=0.02)

    # the operating point runs alone, and the sweeps start from it
    assert "\nop\n" in (run_dir / "stab_op.sp").read_text()
    deck = (run_dir / "stab.sp").read_text()
    assert ".nodeset v(xdut.xa.n)=-0.025" in deck
    assert deck.index(".nodeset v(vdd)=1.8") < deck.index(".control")
    assert "vixp#branch)" not in deck.split(".control")[0]
