"""Band-pass f0 at the peak of a response"""

import cmath
import math

import pytest

import bandpass

F0 = 1012.3e3


def grid(start=316.227766017e3, stop=3.16227766017e6, per_decade=200):
    # the ac decks' dec 200 grid
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def band_pass(freq, f0=F0, q=1.0, delay_ns=0.0, gain=1.0):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return gain * (s * w0 / q) / (s * s + s * w0 / q + w0 * w0) * cmath.exp(-s * delay_ns * 1e-9)


def gains_db(freqs, response):
    return [20 * math.log10(abs(response(f))) for f in freqs]


def phase_zero(freqs, response):
    # the former f0: where the phase crosses zero, interpolated on the grid
    phases = [cmath.phase(response(f)) for f in freqs]
    for k in range(len(freqs) - 1):
        if phases[k] >= 0 > phases[k + 1]:
            t = phases[k] / (phases[k] - phases[k + 1])
            return freqs[k] * (freqs[k + 1] / freqs[k]) ** t
    raise AssertionError("no phase crossing")


def write(path, freqs, gains, header=" frequency       hbp\n"):
    lines = [f" {f:.8e} {g:.8e} " for f, g in zip(freqs, gains)]
    path.write_text(header + "\n".join(lines) + "\n")
    return path


def test_peak_of_delayed_biquad_is_f0_not_the_phase_zero():
    freqs = grid()

    def response(f):
        return band_pass(f, delay_ns=20.0)

    f_peak, gain = bandpass.peak(freqs, gains_db(freqs, response))
    assert f_peak == pytest.approx(F0, rel=1e-4)
    assert gain == pytest.approx(0.0, abs=1e-4)
    assert phase_zero(freqs, response) < 0.95 * F0


def test_vertex_between_grid_points():
    # f0 half-way between two points: the best point alone is 0.58 % off
    freqs = grid()
    f0 = math.sqrt(freqs[100] * freqs[101])
    f_peak, _ = bandpass.peak(freqs, gains_db(freqs, lambda f: band_pass(f, f0=f0)))
    assert f_peak == pytest.approx(f0, rel=1e-4)


@pytest.mark.parametrize("f0", [506e3, 1012.3e3, 2024.6e3])
def test_peak_an_octave_either_side(f0):
    freqs = grid()
    f_peak, _ = bandpass.peak(freqs, gains_db(freqs, lambda f: band_pass(f, f0=f0, q=2.0, gain=0.9)))
    assert f_peak == pytest.approx(f0, rel=1e-4)


@pytest.mark.parametrize("low_gain, high_gain", [(1.0, 0.5), (0.5, 1.0)])
def test_higher_of_two_peaks_in_either_order(low_gain, high_gain):
    freqs = grid()

    def response(f):
        return band_pass(f, f0=600e3, q=8.0, gain=low_gain) + band_pass(f, f0=1.6e6, q=8.0, gain=high_gain)

    expected = 600e3 if low_gain > high_gain else 1.6e6
    f_peak, _ = bandpass.peak(freqs, gains_db(freqs, response))
    assert f_peak == pytest.approx(expected, rel=2e-3)


def test_notch_has_no_peak_inside_the_sweep():
    freqs = grid()
    with pytest.raises(bandpass.ResponseError):
        bandpass.peak(freqs, [-g for g in gains_db(freqs, band_pass)])


def test_peak_at_the_edge_fails():
    freqs = grid(stop=900e3)
    with pytest.raises(bandpass.ResponseError, match="edge"):
        bandpass.peak(freqs, gains_db(freqs, band_pass))


def test_falling_or_coarse_grid_fails():
    freqs = grid()
    gains = gains_db(freqs, band_pass)
    with pytest.raises(bandpass.ResponseError, match="rise"):
        bandpass.peak(freqs[::-1], gains[::-1])
    with pytest.raises(bandpass.ResponseError, match="coarser"):
        bandpass.peak(freqs[::2], gains[::2])


def test_short_or_non_finite_response_fails():
    with pytest.raises(bandpass.ResponseError):
        bandpass.peak([1e6, 1.01e6], [0.0, -0.1])
    with pytest.raises(bandpass.ResponseError):
        bandpass.peak([1e6, 1.01e6, 1.02e6], [0.0, -0.1])
    freqs = grid()
    gains = gains_db(freqs, band_pass)
    gains[10] = float("nan")
    with pytest.raises(bandpass.ResponseError):
        bandpass.peak(freqs, gains)


def test_f0_in_khz_from_a_wrdata_file(tmp_path):
    freqs = grid()
    path = write(tmp_path / "bp.txt", freqs, gains_db(freqs, band_pass))
    assert bandpass.f0_khz(path) == pytest.approx(F0 / 1e3, rel=1e-4)
    plain = write(tmp_path / "plain.txt", freqs, gains_db(freqs, band_pass), header="")
    assert bandpass.f0_khz(plain) == pytest.approx(F0 / 1e3, rel=1e-4)


def test_missing_or_garbled_file_fails(tmp_path):
    freqs = grid()
    gains = gains_db(freqs, band_pass)
    with pytest.raises(bandpass.ResponseError, match="missing"):
        bandpass.f0_khz(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(bandpass.ResponseError):
        bandpass.f0_khz(tmp_path / "empty.txt")
    text = write(tmp_path / "bp.txt", freqs, gains).read_text().splitlines()
    for number, edit in enumerate([
            lambda line: line.replace("e", "x", 1),
            lambda line: line + " 1.0",
            lambda line: line.split()[0]]):
        lines = list(text)
        lines[100] = edit(lines[100])
        garbled = tmp_path / f"garbled_{number}.txt"
        garbled.write_text("\n".join(lines) + "\n")
        with pytest.raises(bandpass.ResponseError):
            bandpass.f0_khz(garbled)

    # a garbled first line is not taken for the line of vector names
    lines = list(text)
    lines[1] = lines[1].replace("e", "x", 1)
    (tmp_path / "garbled_first.txt").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(bandpass.ResponseError):
        bandpass.f0_khz(tmp_path / "garbled_first.txt")
