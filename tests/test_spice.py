import pytest

import spice

HEADER = """* tt
.option seed=1
.temp 27
.param vdd=1.8
"""


def test_figures_picked_from_output():
    text = "noise line\nbp_f0_khz = 9.4923e+02\nf0 = 949230 at= 1\n  lp_dc_db = -0.25\n"
    figures = spice.parse_figures(text, ["bp_f0_khz", "lp_dc_db"])
    assert figures == {"bp_f0_khz": pytest.approx(949.23), "lp_dc_db": pytest.approx(-0.25)}


def test_missing_or_garbled_figure_fails():
    with pytest.raises(spice.SpiceError):
        spice.parse_figures("bp_f0_khz = 949\n", ["bp_f0_khz", "lp_dc_db"])
    with pytest.raises(spice.SpiceError):
        spice.parse_figures("bp_f0_khz = nan\n", ["bp_f0_khz"])
    with pytest.raises(spice.SpiceError):
        spice.parse_figures("", ["bp_f0_khz"])


def test_header_moved_to_search_point():
    moved = spice.header_at(HEADER.replace("27", "-40").replace("1.8", "1.62"), 27, 1.8)
    assert ".temp 27\n" in moved
    assert ".param vdd=1.8\n" in moved
    assert "-40" not in moved and "1.62" not in moved


def test_header_without_temperature_fails():
    with pytest.raises(spice.SpiceError):
        spice.header_at(HEADER.replace(".temp 27\n", ""), 27, 1.8)


def test_deck_parameter_set(tmp_path):
    deck = tmp_path / "ac.sp"
    deck.write_text("title\n.param code=8\n.param ctot=4p\nX1 a b top\n")
    body = spice.deck_body(deck, {"code": 3})
    assert body.splitlines()[0] == ".param code=3"
    assert "title" not in body
    with pytest.raises(spice.SpiceError):
        spice.deck_body(deck, {"gain": 2})


def test_env_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.signoff_env()


def test_root_put_into_included_bench_file(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "seq.sp").write_text('.model s d_cosim sim_args=["$ROOT/build/a.vvp"]\n')
    (tmp_path / "benches" / "plain.sp").write_text("R1 a b 1k\n")
    body = ".include benches/seq.sp\n.include benches/plain.sp\nV1 a 0 1\n"
    expanded = spice.expand_root(body, tmp_path)
    assert f'sim_args=["{tmp_path}/build/a.vvp"]' in expanded
    assert ".include benches/plain.sp" in expanded
    assert "$ROOT" not in expanded


def test_missing_included_file_fails(tmp_path):
    with pytest.raises(OSError):
        spice.expand_root(".include benches/none.sp\n", tmp_path)


def test_code_sweep_cut_from_the_deck_signoff_runs():
    body = ("ac dec 200 10k 10meg\n"
            'echo "bp_f0_khz = $&bp_f0_khz"\n'
            "if $&code = 8\nforeach b0 0 1\nac dec 200 10k 10meg\nend\nend\n.endc\n.end\n")
    cut = spice.cut_code_sweep(body)
    assert cut == 'ac dec 200 10k 10meg\necho "bp_f0_khz = $&bp_f0_khz"\n.endc\n.end\n'
    with pytest.raises(spice.SpiceError):
        spice.cut_code_sweep(cut)


OP_NAMES = ["vdd", "xdut.bp", "xdut.xa.n", "vixp#branch", "m.xdut.xa.x1.msky130_fd_pr__nfet_01v8#body"]
OP_VALUES = ["1.8000000000e+00", "9.0125000000e-01", "-2.5000000000e-02", "-1.2000000000e-05",
             "3.0000000000e-01"]


def write_op(workdir, names=OP_NAMES, values=OP_VALUES, name="op_voltages.txt"):
    path = workdir / name
    path.write_text(" " + "  ".join(names) + "\n " + "  ".join(values) + "\n")
    return path


def test_nodesets_known_answer(tmp_path):
    lines = spice.nodesets(write_op(tmp_path))
    print("\n".join(lines))
    assert lines == [".nodeset v(vdd)=1.8", ".nodeset v(xdut.bp)=0.90125", ".nodeset v(xdut.xa.n)=-0.025"]


@pytest.mark.parametrize("case", ["missing", "one line", "short", "number", "nan", "branches only"])
def test_garbled_operating_point_fails(tmp_path, case):
    print(f"operating point file: {case}")
    if case == "one line":
        (tmp_path / "op_voltages.txt").write_text(" ".join(OP_NAMES) + "\n")
    elif case == "short":
        write_op(tmp_path, values=OP_VALUES[:-1])
    elif case == "number":
        write_op(tmp_path, values=OP_VALUES[:2] + ["9.0x-01"] + OP_VALUES[3:])
    elif case == "nan":
        write_op(tmp_path, values=OP_VALUES[:1] + ["nan"] + OP_VALUES[2:])
    elif case == "branches only":
        write_op(tmp_path, names=OP_NAMES[3:], values=OP_VALUES[3:])
    with pytest.raises(spice.SpiceError):
        spice.nodesets(tmp_path / "op_voltages.txt")


def test_nodes_left_out_by_name(tmp_path):
    lines = spice.nodesets(write_op(tmp_path), r"xdut\.x[a-c]\..+|vdd")
    assert lines == [".nodeset v(xdut.bp)=0.90125"]


def test_operating_point_control_writes_what_nodesets_reads():
    control = spice.op_control("op.txt", "alter vpr dc=1.8\n")
    assert control.startswith(".control\n") and control.endswith(".endc\n")
    assert "set wr_singlescale\nset wr_vecnames\n" in control
    assert control.index("alter vpr dc=1.8\nop\n") < control.index("wrdata op.txt all\n")
