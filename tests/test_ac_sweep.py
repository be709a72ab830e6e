"""Per-code peak sweep of the ac deck"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

# Parallel RLC band-pass fed through 1 kOhm. The trim pins load the tank, so
# the peak sits at f0 with a gain of 1/(2 + 1.8 code).
TANK = """\
per-code peak sweep of the ac deck on a known tank
.param code=8
.csparam code={{code}}
.csparam vdd=1.8
.option klu
.subckt trim_pins T0 T1 T2 T3 VSS code=8
VT0 T0 VSS {{1.8*(code-2*floor(code/2))}}
VT1 T1 VSS {{1.8*(floor(code/2)-2*floor(code/4))}}
VT2 T2 VSS {{1.8*(floor(code/4)-2*floor(code/8))}}
VT3 T3 VSS {{1.8*floor(code/8)}}
.ends trim_pins
XT t0 t1 t2 t3 0 trim_pins code={{code}}
VIN vin 0 dc 0 ac 1
RIN vin vbp 1k
LT vbp 0 10u
CT vbp 0 {capacitance}
BT vbp 0 I = v(vbp)*(1+v(t0)+2*v(t1)+4*v(t2)+8*v(t3))/1k
.control
set num_threads=1
ac dec 200 10k 10meg
let hbp = vdb(vbp)-vdb(vin)
meas ac peak max hbp
{sweep}.endc
.end
"""


def code_sweep():
    # take the loop exactly as the ac deck has it
    text = (ROOT / "benches" / "ac.sp").read_text()
    return text[text.index("if $&code = 8"):text.index(".endc")]


def run_tank(tmp_path, f0):
    # tune the tank, then run the loop on it
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * 10e-6)
    deck = tmp_path / "tank.sp"
    deck.write_text(TANK.format(capacitance=f"{capacitance:.6e}", sweep=code_sweep()))
    print(f"running the code sweep on a tank at {f0 / 1e3:g} kHz")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def peaks(output):
    table = {}
    code = None
    for line in output.splitlines():
        if line.startswith("code "):
            code = int(line.split()[1])
        elif line.startswith("bp_peak_db = "):
            table[code] = float(line.split("=")[1])
    return table


def test_peak_of_every_code_matches_the_tank(tmp_path):
    returncode, output = run_tank(tmp_path, 1e6)
    assert returncode == 0, output
    table = peaks(output)
    assert sorted(table) == list(range(16))
    for code, peak in table.items():
        assert peak == pytest.approx(20 * math.log10(1 / (2 + 1.8 * code)), abs=1e-3)


@pytest.mark.parametrize("f0", [200e3, 5e6])
def test_peak_outside_the_decade_fails(tmp_path, f0):
    returncode, output = run_tank(tmp_path, f0)
    assert returncode != 0
    assert "error: band-pass peak at the edge of the sweep" in output
