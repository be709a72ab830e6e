import cmath
import math
import subprocess

import pytest

import bandpass
import model
import test_bandpass

R_CODE8 = 40e3
F0 = 800e3
Q = 1.5
AV = 0.98


def known_params():
    # f0 = av ai / (2 pi R sqrt(C_BP C_LP)) and Q = sqrt(C_BP / C_LP) / av
    root_product = AV / (2 * math.pi * R_CODE8 * F0)
    ratio = (Q * AV) ** 2
    params = {f"r_code_{code}": R_CODE8 * (0.76 + 0.032 * code) / 1.016 for code in range(16)}
    params.update(c_bp_f=root_product * math.sqrt(ratio), c_lp_f=root_product / math.sqrt(ratio),
                  av=AV, ai=1.0, rx_ohm=0.0, x_delay_ns=0.0, t_wake_us=2.0)
    return params


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


@pytest.fixture
def param_file(tmp_path):
    path = tmp_path / "known.params"
    model.write_params(path, known_params())
    return path


def run_vvp(image, param_file, samples):
    command = ["vvp", "-n", str(image), f"+samples={samples}", "+record_us=2"]
    if param_file is not None:
        command.append(f"+rudder_quad_params={param_file}")
    return subprocess.run(command, capture_output=True, text=True)


# The model's own arithmetic

def test_equations_of_known_biquad():
    f0, q = model.expected(known_params())
    assert f0 == pytest.approx(F0, rel=1e-9)
    assert q == pytest.approx(Q, rel=1e-9)


def test_step_response_of_known_biquad(image, param_file, tmp_path):
    rows = model.run_model(image, param_file, tmp_path / "step.txt", "step")
    f0, q = model.step_poles([row[0] for row in rows], [row[2] for row in rows])
    assert f0 == pytest.approx(F0, rel=0.01)
    assert q == pytest.approx(Q, rel=0.01)

    # band-pass returns to VCM, low-pass settles at its DC gain
    amplitude = rows[-1][1]
    assert abs(rows[-1][2]) < 1e-4 * amplitude
    assert rows[-1][3] == pytest.approx(AV * AV * amplitude, rel=0.01)


def test_tone_gains_at_f0(image, param_file, tmp_path):
    rows = model.run_model(image, param_file, tmp_path / "tone.txt", "tone", F0)
    h_bp, h_lp = model.tone_response(rows, F0)
    assert abs(h_bp) == pytest.approx(AV, rel=0.01)
    assert abs(math.degrees(cmath.phase(h_bp))) < 0.5
    # H_LP at f0 is Q times its DC gain, 90 degrees behind the input
    assert abs(h_lp) == pytest.approx(Q * AV * AV, rel=0.01)
    assert math.degrees(cmath.phase(h_lp)) == pytest.approx(-90, abs=0.5)


def first_output(image, params, tmp_path):
    # time of the first step at which either output leaves VCM, tone applied from the start
    path = tmp_path / "wake.params"
    model.write_params(path, params)
    samples = tmp_path / "wake.txt"
    result = subprocess.run(["vvp", "-n", str(image), f"+rudder_quad_params={path}", f"+samples={samples}",
                             "+stimulus=tone", "+from_start", "+record_us=4"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = model.read_samples(samples)
    assert any(row[1] != 0 for row in rows if row[0] < 100)
    moved = [row[0] for row in rows if row[2] != 0 or row[3] != 0]
    assert moved, "outputs never left VCM"
    # the samples count from the model's first update, 1 ns after time 0
    return moved[0] + 1.0


@pytest.mark.parametrize("t_wake_us, released_ns", [
    (2.0, 2100.0),    # EN at 100 ns plus the wake-up delay
    (0.5, 1975.0),    # end of precharge at cycle 60 of the 32 MHz clock
])
def test_outputs_at_vcm_until_awake_and_released(image, tmp_path, t_wake_us, released_ns):
    params = known_params()
    params["t_wake_us"] = t_wake_us
    assert first_output(image, params, tmp_path) == pytest.approx(released_ns + 1.0, abs=1.0)


def delayed_band_pass(freq, params, delay_ns):
    # the model's equations in the frequency domain, each X stage a pure delay
    s = 2j * math.pi * freq
    av = params["av"] * cmath.exp(-s * delay_ns * 1e-9)
    g = params["ai"] / (params["r_code_8"] + params["rx_ohm"])
    bp = g * av * av / (s * params["c_bp_f"] + g * av * av + (g * av) ** 2 / (s * params["c_lp_f"]))
    return av * bp


def test_x_delay_against_frequency_domain(image, tmp_path):
    delay = 15.0
    params = known_params()
    params["x_delay_ns"] = delay
    path = tmp_path / "delayed.params"
    model.write_params(path, params)
    f0, q = model.band_pass_f0(image, path, tmp_path, params)

    def gain_at(freq):
        return 20 * math.log10(abs(delayed_band_pass(freq, params, delay)))

    # peak and curvature of the frequency-domain response on a fine grid
    freqs = [600e3 * 10 ** (k / 4000) for k in range(1000)]
    expected_f0, _ = bandpass.peak(freqs, [gain_at(f) for f in freqs])
    step = 0.005
    curvature = (gain_at(expected_f0 * math.exp(step)) + gain_at(expected_f0 * math.exp(-step))
                 - 2 * gain_at(expected_f0)) / (2 * step * step)
    assert f0 == pytest.approx(expected_f0, rel=1e-3)
    assert q == pytest.approx(model.q_of_curvature(curvature), rel=5e-3)

    # the delay moves the peak up and the phase zero down
    phase_zero = test_bandpass.phase_zero(freqs, lambda f: delayed_band_pass(f, params, delay))
    assert f0 > 1.04 * F0
    assert phase_zero < 0.99 * F0


def test_q_of_known_biquad(image, param_file, tmp_path):
    f0, q = model.band_pass_f0(image, param_file, tmp_path, known_params())
    assert f0 == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(Q, rel=0.01)


# Parameter file

def test_missing_parameter_file_stops(image, tmp_path):
    result = run_vvp(image, tmp_path / "absent.params", tmp_path / "samples.txt")
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr
    assert not (tmp_path / "samples.txt").exists() or (tmp_path / "samples.txt").stat().st_size == 0


def test_no_parameter_file_named_stops(image, tmp_path):
    result = run_vvp(image, None, tmp_path / "samples.txt")
    assert result.returncode != 0
    assert "no parameter file" in result.stdout + result.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("av = 0.98", "av = 0.98V"), "text after the number"),
    (lambda text: text.replace("c_bp_f = ", "c_bp_f "), "not a 'name = number' line"),
    (lambda text: text.replace("ai = 1", "ai = one"), "not a 'name = number' line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("rx_ohm")), "rx_ohm is missing"),
    (lambda text: text + "av = 1\n", "av given twice"),
    (lambda text: text + "gain = 1\n", "unknown parameter gain"),
    (lambda text: text.replace("ai = 1", "ai = -1"), "must be positive"),
])
def test_garbled_parameter_file_stops(image, param_file, tmp_path, edit, message):
    garbled = tmp_path / "garbled.params"
    garbled.write_text(edit(param_file.read_text()))
    assert garbled.read_text() != param_file.read_text()
    result = run_vvp(image, garbled, tmp_path / "samples.txt")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    with pytest.raises(model.ModelError):
        model.run_model(image, garbled, tmp_path / "samples.txt", "step")


def test_params_read_back(param_file):
    assert model.read_params(param_file) == pytest.approx(known_params(), rel=1e-8)


def test_write_params_refuses_missing_value(tmp_path):
    params = known_params()
    del params["t_wake_us"]
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "short.params", params)


# f0 extraction from known signals

def ringing(f0, q, step_ns=1.0, count=4000):
    # band-pass step response of a second-order section
    w0 = 2 * math.pi * f0
    sigma = w0 / (2 * q)
    wd = w0 * math.sqrt(1 - 1 / (4 * q * q))
    times = [n * step_ns for n in range(count)]
    return times, [math.exp(-sigma * t * 1e-9) * math.sin(wd * t * 1e-9) for t in times]


@pytest.mark.parametrize("f0, q", [(1e6, 1.0), (950e3, 0.7), (1.2e6, 3.0)])
def test_step_poles_of_known_ringing(f0, q):
    times, values = ringing(f0, q)
    found_f0, found_q = model.step_poles(times, values)
    assert found_f0 == pytest.approx(f0, rel=1e-4)
    assert found_q == pytest.approx(q, rel=1e-4)


def test_tone_response_of_known_signal():
    freq = 1.1e6
    gain, phase = 0.8, math.radians(-25.0)
    rows = []
    for n in range(20000):
        t = float(n)
        angle = 2 * math.pi * freq * t * 1e-9
        rows.append((t, 0.01 * math.sin(angle), 0.01 * gain * math.sin(angle + phase) + 0.003,
                     0.02 * math.cos(angle)))
    h_bp, h_lp = model.tone_response(rows, freq)
    assert abs(h_bp) == pytest.approx(gain, rel=1e-4)
    assert cmath.phase(h_bp) == pytest.approx(phase, abs=1e-4)
    assert abs(h_lp) == pytest.approx(2.0, rel=1e-4)
    assert math.degrees(cmath.phase(h_lp)) == pytest.approx(90.0, abs=1e-3)


def known_gain(f0, q):
    def gain_at(freq):
        x = freq / f0
        return -10 * math.log10(1 + (q * (x - 1 / x)) ** 2)
    return gain_at


@pytest.mark.parametrize("start", [987e3, 800e3, 1.3e6])
def test_peak_search_of_known_band_pass(start):
    f0, q = 987e3, 1.2
    found, gain, curvature = model.peak_search(known_gain(f0, q), start)
    assert found == pytest.approx(f0, rel=1e-4)
    assert gain == pytest.approx(0.0, abs=1e-4)
    assert model.q_of_curvature(curvature) == pytest.approx(q, rel=1e-3)


def test_peak_search_without_a_peak_fails():
    with pytest.raises(model.ModelError):
        model.peak_search(lambda freq: -math.log10(freq), 1e6)
    with pytest.raises(model.ModelError):
        model.peak_search(lambda freq: 0.0, 1e6)


def test_ac_deck_loses_only_its_code_sweep():
    text = (model.ROOT / "benches" / "ac.sp").read_text()
    cut = model.ac_without_loop(text)
    assert "foreach b3" not in cut
    assert 'wrdata $bp_file hbp' in cut
    assert cut.rstrip().endswith(".end")
    with pytest.raises(model.ModelError):
        model.ac_without_loop(cut)
