"""The ac bench's operating-point deck and the figures it passes on"""

from pathlib import Path

import pytest

import ac

ROOT = Path(__file__).resolve().parents[1]

BODY = """.param code=8
VPR pre 0 0
.control
set num_threads=1
alter vpr dc=$&vpre
op
ac dec 200 10k 10meg
.endc
.end
"""


def output(peaks=16, extra=""):
    lines = ["Circuit: ac", "resp_err_db = 0.668061", "lp_dc_db = -0.0315324",
             "peak                =  2.385220e-01 at=  9.246e+05"]
    for code in range(peaks):
        lines += [f"code {code}", f"bp_peak_db = {0.24 - 0.03 * code:.4f}"]
    return "\n".join(lines) + "\n" + extra


def test_operating_point_deck_keeps_the_circuit_and_solves_only_the_calibration():
    body = ac.op_body(BODY)
    control = body[body.index(".control"):body.index(".endc")]
    assert body.startswith(".param code=8\nVPR pre 0 0\n")
    assert "alter vpr dc=$&vpre\nop\n" in control
    assert f"wrdata {ac.OP_VOLTAGES} all" in control
    assert "ac dec" not in body
    assert body.rstrip().endswith(".end")


def test_operating_point_deck_of_the_bench_deck():
    body = ac.op_body(ac.spice.deck_body(ROOT / ac.DECK, {}))
    assert "foreach" not in body and "ac dec" not in body
    assert ".include benches/store_hold.sp" in body


def test_deck_without_its_control_or_calibration_fails():
    with pytest.raises(ac.spice.SpiceError):
        ac.op_body(BODY.replace(".control\n", ""))
    with pytest.raises(ac.spice.SpiceError):
        ac.op_body(BODY + ".control\nop\n.endc\n")
    with pytest.raises(ac.spice.SpiceError):
        ac.op_body(BODY.replace("alter vpr dc=$&vpre\n", ""))


def test_every_peak_passed_on_in_order():
    lines = ac.printed_figures(output())
    peaks = [float(line.split("=")[1]) for line in lines if line.startswith("bp_peak_db")]
    assert peaks == pytest.approx([0.24 - 0.03 * code for code in range(16)])
    assert lines[:2] == ["resp_err_db = 0.668061", "lp_dc_db = -0.0315324"]
    assert lines.index("code 0") < lines.index("bp_peak_db = 0.2400") < lines.index("code 1")
    assert not any(line.startswith("peak") for line in lines)


def test_missing_repeated_or_garbled_figure_fails():
    with pytest.raises(ac.spice.SpiceError):
        ac.printed_figures(output(peaks=15))
    with pytest.raises(ac.spice.SpiceError):
        ac.printed_figures(output(extra="resp_err_db = 0.7\n"))
    with pytest.raises(ac.spice.SpiceError):
        ac.printed_figures(output().replace("lp_dc_db = -0.0315324", "lp_dc_db = nan"))
    with pytest.raises(ac.spice.SpiceError):
        ac.printed_figures("")


def test_response_files_named_as_the_deck_writes_them():
    text = (ROOT / ac.DECK).read_text()
    assert 'set bp_file = "ac_bp_code_{$&code}.txt"' in text
    assert "wrdata ac_bp_code_{$trim_code}.txt hbp" in text
    assert ac.response_file(ROOT, 8).name == "ac_bp_code_8.txt"
