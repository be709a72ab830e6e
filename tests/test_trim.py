from pathlib import Path

import pytest

import trim

ROOT = Path(__file__).resolve().parents[1]


def law(scale):
    # f0 of an RC integrator pair against the trim law of R
    return lambda code: scale / (0.76 + 0.032 * code)


def batch(f0_of_code, runs=None):
    def f0_of_codes(codes):
        if runs is not None:
            runs.append(list(codes))
        return {code: f0_of_code(code) for code in codes}
    return f0_of_codes


def nearest(f0_of_code, target=trim.TARGET_KHZ):
    # every code, ties to the lower code
    return min(trim.CODES, key=lambda code: (abs(f0_of_code(code) - target), code))


def test_code_for_centred_corner():
    code, f0 = trim.choose_code(batch(law(950.0)))
    assert code == 6
    assert f0 == pytest.approx(997.9, abs=0.1)


def test_nearer_neighbour_either_side():
    # code 6 is nearer in the first case, code 5 in the second
    assert trim.choose_code(batch(law(950.0)))[0] == 6
    assert trim.choose_code(batch(law(935.0)))[0] == 5


def test_same_code_as_every_code_searched():
    for scale in range(700, 1301, 5):
        f0 = law(float(scale))
        assert trim.choose_code(batch(f0))[0] == nearest(f0), scale


def test_law_off_by_a_few_percent_still_finds_nearest():
    # a circuit whose f0 falls 20 % slower or faster than the R law
    for bend in (0.8, 1.2):
        for scale in range(760, 1240, 7):
            f0 = lambda code, scale=scale, bend=bend: scale / (0.76 + 0.032 * bend * code)
            assert trim.choose_code(batch(f0))[0] == nearest(f0), (bend, scale)


def test_pinned_at_both_ends():
    high_code, _ = trim.choose_code(batch(law(1300.0)))
    low_code, _ = trim.choose_code(batch(law(700.0)))
    assert (high_code, trim.pinned(high_code)) == (15, 1)
    assert (low_code, trim.pinned(low_code)) == (0, 1)
    assert trim.pinned(7) == 0


def test_rising_f0_is_refused():
    with pytest.raises(ValueError):
        trim.choose_code(batch(lambda code: 800.0 + 20.0 * code))
    with pytest.raises(ValueError):
        trim.settled({5: 1010.0, 6: 1020.0})


def test_few_runs_and_codes():
    runs = []
    trim.choose_code(batch(law(950.0), runs))
    assert runs[0] == [trim.PROBE]
    assert len(runs) == 2
    assert sum(len(codes) for codes in runs) <= 4


def test_tie_goes_to_lower_code():
    assert trim.settled({5: 1010.0, 6: 990.0}) == 5
    assert trim.settled({5: 1012.0, 6: 990.0}) == 6
    assert trim.settled({5: 1010.0, 6: 988.0}) == 5


def test_law_code_of_known_points():
    assert trim.law_code(8, 1000.0) == pytest.approx(8.0)
    assert trim.law_code(0, 1000.0 * 1.016 / 0.76) == pytest.approx(8.0)
    assert trim.law_code(15, 1000.0 * 0.76 / 1.24) == pytest.approx(0.0)


def test_search_runs_at_the_trim_point():
    runs = []

    def f0_at(codes, temp, vdd):
        runs.append((temp, vdd))
        return {code: law(950.0)(code) for code in codes}

    assert trim.search(f0_at) == (6, pytest.approx(997.9, abs=0.1))
    assert set(runs) == {(27.0, 1.8)}


def test_code_missing_from_a_run_fails():
    def f0_of_codes(codes):
        return {code: law(950.0)(code) for code in codes if code != 6}

    with pytest.raises(ValueError):
        trim.choose_code(f0_of_codes)


def test_codes_set_in_the_deck():
    body = "op\nforeach code 0 1 2 3\n  ac dec 200 10k 10meg\nend\n"
    assert "foreach code 3 9 15\n" in trim.codes_body(body, [3, 9, 15])
    with pytest.raises(ValueError):
        trim.codes_body(body, [3, 16])
    with pytest.raises(ValueError):
        trim.codes_body(body, [])
    with pytest.raises(trim.spice.SpiceError):
        trim.codes_body("op\n", [3])


def test_codes_set_in_the_bench_deck():
    body = trim.codes_body(trim.spice.deck_body(ROOT / trim.DECK, {}), [5, 6])
    loops = [line for line in body.splitlines() if line.strip().startswith("foreach")]
    assert loops == ["foreach code 5 6"]
    assert "wrdata trim_bp_code_{$code}.txt hbp" in body


def write_responses(workdir, f0_of_code, codes):
    # the deck's response files of a known biquad, one per code
    from test_bandpass import band_pass, gains_db, grid, write
    freqs = grid()
    for code in codes:
        f0 = f0_of_code(code) * 1e3
        write(trim.response_file(workdir, code), freqs, gains_db(freqs, lambda f, f0=f0: band_pass(f, f0=f0)))


def test_f0_of_each_code_at_its_peak(tmp_path):
    write_responses(tmp_path, law(950.0), [0, 1])
    assert trim.f0_table(tmp_path, [0, 1]) == {0: pytest.approx(law(950.0)(0), rel=1e-4),
                                               1: pytest.approx(law(950.0)(1), rel=1e-4)}


def test_missing_or_garbled_response_fails(tmp_path):
    write_responses(tmp_path, law(950.0), [4])
    with pytest.raises(ValueError):
        trim.f0_table(tmp_path, [4, 5])
    trim.response_file(tmp_path, 6).write_text(" frequency hbp\n 1e6 nan\n")
    with pytest.raises(ValueError):
        trim.f0_table(tmp_path, [6])


def test_later_decks_at_the_search_point_start_from_the_first(tmp_path, monkeypatch):
    from test_spice import write_op
    calls = []

    def run(title, header, netlist, body, workdir, stem, names, root, seeds=()):
        calls.append((header.count(".temp 27\n"), seeds))
        write_op(Path(workdir), name=trim.OP_VOLTAGES)
        codes = [int(code) for code in body.split("foreach code ")[1].splitlines()[0].split()]
        write_responses(workdir, lambda code: 900.0 + 10 * len(calls), codes)
        return {}

    monkeypatch.setattr(trim.spice, "run", run)
    (tmp_path / "header.spice").write_text(".temp -40\n.param vdd=1.62\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_DIR": str(tmp_path)}
    f0_at = trim.f0_evaluator(env, ROOT)
    f0_at([7], 27.0, 1.8)
    f0_at([5, 6], 27.0, 1.8)
    f0_at([6], -40.0, 1.62)
    f0_at([8], 27.0, 1.8)
    assert [at_search for at_search, _ in calls] == [1, 1, 0, 1]
    assert [bool(seeds) for _, seeds in calls] == [False, True, False, True]
    assert ".nodeset v(xdut.bp)=0.90125" in calls[1][1]


def test_first_deck_without_its_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.spice, "run", lambda *args, **kwargs: {})
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_DIR": str(tmp_path)}
    (tmp_path / trim.OP_VOLTAGES).write_text(" vdd\n 1.8\n")
    with pytest.raises(trim.spice.SpiceError):
        trim.f0_evaluator(env, ROOT)([7], 27.0, 1.8)


def test_stale_response_of_an_earlier_deck_is_not_read(tmp_path, monkeypatch):
    from test_spice import write_op

    def run(title, header, netlist, body, workdir, stem, names, root, seeds=()):
        write_op(Path(workdir), name=trim.OP_VOLTAGES)
        return {}

    monkeypatch.setattr(trim.spice, "run", run)
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_DIR": str(tmp_path)}
    write_responses(tmp_path, law(950.0), [7])
    with pytest.raises(ValueError, match="missing"):
        trim.f0_evaluator(env, ROOT)([7], 27.0, 1.8)
