import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import probe  # noqa: E402
import stab  # noqa: E402

CASES = ROOT / "tests" / "cases"

SCHEMATIC = """* test cell
.subckt fdccii Y1 XP VDD VSS
XMPXP SPXP GAP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ output
XCPXP1 XP PC SPXP VDD sky130_fd_pr__pfet_01v8 W=20 L=1 $ cascode unit
XCPXP2 XP PC SPXP VDD sky130_fd_pr__pfet_01v8 W=20 L=1 $ cascode unit
XMNXP SNXP GBP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5
.ends fdccii
"""


def extracted(fingers):
    """An extracted cell with XMPXP split into the given fingers."""
    lines = ["* fdccii, extracted", ".subckt fdccii Y1 XP VDD VSS"]
    lines += fingers
    lines += ["X9 snxp gbp VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2 pd=9 as=2 ps=9 w=8 l=0.5",
              "X10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=3 pd=13 as=3 ps=13 w=6 l=0.5",
              "Cw0 spxp VSS 1.5e-15", ".ends"]
    return "\n".join(lines) + "\n"


STRAIGHT = [f"X{k} spxp gap VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=6.6 as=3.6 ps=13.2 w=6 l=0.5"
            for k in range(4)]
SWAPPED = [f"X{k} VDD gap spxp VDD sky130_fd_pr__pfet_01v8_lvt ad=3.6 pd=13.2 as=1.8 ps=6.6 w=6 l=0.5"
           for k in range(4, 6)]


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "fdccii.sp"
    path.write_text(SCHEMATIC)
    return path


def probed(text, schematic, names=("XMPXP",)):
    return probe.insert_probes(text, list(names), schematic=schematic)


def test_schematic_device_is_read(schematic):
    device = probe.schematic_device("xmpxp", path=schematic)
    assert (device.model, device.drain, device.gate, device.source, device.bulk) == \
        ("sky130_fd_pr__pfet_01v8_lvt", "spxp", "gap", "vdd", "vdd")
    assert device.size("w") == 24 and device.size("l") == 0.5


def test_fingers_are_found_and_rewired(schematic):
    print("four fingers of w=6 for W=24")
    text, found = probed(extracted(STRAIGHT), schematic)
    assert found == {"XMPXP": ["X0", "X1", "X2", "X3"]}
    lines = text.splitlines()
    for k in range(4):
        assert f"X{k} spxp_probe_xmpxp gap VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=6.6 as=3.6 " \
               f"ps=13.2 w=6 l=0.5" in lines
    assert "VPROBE_XMPXP spxp spxp_probe_xmpxp 0" in lines
    assert lines.index("VPROBE_XMPXP spxp spxp_probe_xmpxp 0") == lines.index(".ends") - 1
    assert "Cw0 spxp VSS 1.5e-15" in lines
    assert any(line.startswith("X10 VDD VDD VDD VDD ") for line in lines)


def test_swapped_fingers_move_their_source_side(schematic):
    print("two fingers each way round")
    text, found = probed(extracted(STRAIGHT[:2] + SWAPPED), schematic)
    assert found["XMPXP"] == ["X0", "X1", "X4", "X5"]
    lines = text.splitlines()
    assert any(line.startswith("X1 spxp_probe_xmpxp gap VDD VDD ") for line in lines)
    assert any(line.startswith("X4 VDD gap spxp_probe_xmpxp VDD ") for line in lines)
    assert not any(line.split()[1:4] == ["VDD", "gap", "spxp"] for line in lines if line.startswith("X"))


def test_schematic_netlist_probes_the_device_itself(schematic):
    text, found = probed(SCHEMATIC, schematic, ("XMPXP", "XMNXP"))
    assert found == {"XMPXP": ["XMPXP"], "XMNXP": ["XMNXP"]}
    lines = text.splitlines()
    assert any(line.startswith("XMPXP spxp_probe_xmpxp GAP VDD VDD ") for line in lines)
    assert "VPROBE_XMNXP snxp snxp_probe_xmnxp 0" in lines


def test_missing_device_fails(schematic):
    with pytest.raises(probe.ProbeError, match="not found"):
        probed(extracted([line.replace(" gap ", " gbp ") for line in STRAIGHT]), schematic)
    with pytest.raises(probe.ProbeError, match="not found"):
        probed(extracted([line.replace("pfet_01v8_lvt", "pfet_01v8") for line in STRAIGHT]), schematic)
    with pytest.raises(probe.ProbeError):
        probe.schematic_device("XMPZP", path=schematic)


def test_missing_finger_fails(schematic):
    # three fingers of four give W=18, which is not the device
    with pytest.raises(probe.ProbeError, match="fingers missing"):
        probed(extracted(STRAIGHT[:3]), schematic)


def test_ambiguous_device_fails(schematic):
    print("a second device of W=24 on the same nets")
    with pytest.raises(probe.ProbeError, match="ambiguous"):
        probed(extracted(STRAIGHT + SWAPPED + SWAPPED), schematic)
    # parallel schematic devices are two devices, never two fingers
    with pytest.raises(probe.ProbeError, match="ambiguous"):
        probe.insert_probes(SCHEMATIC, ["XCPXP1"], schematic=schematic)


@pytest.mark.parametrize("case", ["probe_no_ends.spice", "probe_no_cell.spice", "probe_bad_width.spice",
                                  "probe_three_nets.spice", "probe_bad_parameter.spice"])
def test_garbled_netlist_fails(schematic, case):
    with pytest.raises(probe.ProbeError):
        probed((CASES / case).read_text(), schematic)


def test_stab_breaks_move_every_finger():
    design = probe.schematic_device("XM2X")
    cell = probe.cell_devices((ROOT / "design" / "fdccii.sp").read_text(), "fdccii", "fdccii.sp")
    text = ["* extracted", ".subckt fdccii Y1 Y2 Y3 Y4 XP XN ZP ZN VCM VDD VSS NB NC PB PC IREP PDB"]
    for _index, device in cell:
        # split every device into two fingers, the second one swapped
        nets = device.nets
        width = device.size("w") / 2
        length = device.size("l")
        text.append(f"{device.name}_A {' '.join(nets)} {device.model} w={width:g} l={length:g}")
        swapped = [nets[2], nets[1], nets[0], nets[3]]
        text.append(f"{device.name}_B {' '.join(swapped)} {device.model} w={width:g} l={length:g}")
    text.append(".ends")
    broken = stab.insert_breaks("\n".join(text) + "\n").splitlines()
    assert f"XM2X_A {design.drain} XP_BRK {design.source} vss {design.model} w=10 l=0.5" in broken
    assert f"XM2X_B {design.source} XP_BRK {design.drain} vss {design.model} w=10 l=0.5" in broken
    for name in ("XQPX", "XM3X", "XQNX", "XSR", "XSM"):
        assert sum(1 for line in broken if line.startswith(name + "_") and "_BRK " in line) == 2
    assert sum(1 for line in broken if "_BRK " in line and line.startswith("X")) == 12
    assert broken.index("VBRKR N_BRK N DC 0 AC 0") < broken.index(".ends")


def test_bench_fails_on_a_missing_device(tmp_path):
    # a cell without XMNR must stop the start-up bench before ngspice runs
    cell = (ROOT / "design" / "fdccii.sp").read_text().replace("XMNR SNR BR VSS", "XMNR SNR BR SNR")
    (tmp_path / "cells.spice").write_text(cell)
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    run_dir = tmp_path / "run"
    env = dict(os.environ, PATH=f"{tmp_path}:{os.environ['PATH']}", SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(run_dir), SIGNOFF_TEMP="27",
               SIGNOFF_VDD="1.8", SIGNOFF_PROCESS="tt", SIGNOFF_CORNER="tt_027C_1v80")
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'final_a_mnr_ua = 0'\nexit 0\n")
    fake.chmod(0o755)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "startup.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "XMNR" in result.stderr and "not found" in result.stderr
    assert result.stdout == ""
