# ------------------------------------------------------------------
# test_measure.py  bench measurement code
# ------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from umbcsa import measure, post

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------

def test_read_values_takes_the_last_print():
    text = "noise_v = 1e-3\nnoise_v = 2e-3\npeak_v = 0.05\n"
    assert measure.read_values(text, ["noise_v", "peak_v"]) == {"noise_v": 2e-3, "peak_v": 0.05}


@pytest.mark.parametrize("text", ["peak_v = 0.05\n", "noise_v = failed\npeak_v = 0.05\n", "noise_v = nan\npeak_v = 1\n"])
def test_read_values_fails_on_a_missing_or_garbled_line(text):
    with pytest.raises(measure.MeasureError):
        measure.read_values(text, ["noise_v", "peak_v"])


# ------------------------------------------------------------------
# ENC arithmetic
# ------------------------------------------------------------------

def test_enc_of_a_known_gain():
    # 100 fC gives 27 mV, so 1 mV rms of noise is 100 fC / 27 = 23117 electrons
    enc = measure.enc_electrons(1e-3, 27e-3, 100e-15)
    assert enc == pytest.approx(100e-15 / 27 / 1.602176634e-19, rel=1e-9)


def test_enc_scales_with_noise_and_inversely_with_gain():
    base = measure.enc_electrons(1e-3, 27e-3, 100e-15)
    assert measure.enc_electrons(2e-3, 27e-3, 100e-15) == pytest.approx(2 * base)
    assert measure.enc_electrons(1e-3, 54e-3, 100e-15) == pytest.approx(base / 2)


def test_enc_ignores_the_sign_of_the_peak():
    assert measure.enc_electrons(1e-3, -27e-3, 100e-15) == measure.enc_electrons(1e-3, 27e-3, 100e-15)


@pytest.mark.parametrize("values", [(-1e-3, 27e-3, 1e-13), (1e-3, 0, 1e-13), (1e-3, 27e-3, 0), (float("nan"), 1, 1), ("x", 1, 1)])
def test_enc_refuses_bad_inputs(values):
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(*values)


def test_enc_post_reads_a_bench_log():
    text = (CASES / "enc_run.log").read_text()
    figures = post.enc(text)
    assert figures["enc_e"] == pytest.approx(0.2e-3 * 100e-15 / 27e-3 / 1.602176634e-19, rel=1e-6)


# ------------------------------------------------------------------
# INL fit
# ------------------------------------------------------------------

def test_inl_of_a_straight_line_is_zero():
    charges = np.arange(0, 301, 50)
    assert measure.inl_percent(charges, 1.1 + 0.64e-3 * charges) == pytest.approx(0, abs=1e-9)


def test_inl_of_a_known_bow():
    # A parabola's best line leaves about a sixth of its sag at the ends
    charges = np.linspace(0, 300, 7)
    sag = 0.01
    outputs = 0.64e-3 * charges - sag * (charges / 300) ** 2
    inl = measure.inl_percent(charges, outputs)
    fitted_span = np.polyfit(charges, outputs, 1)[0] * 300
    residual = outputs - np.polyval(np.polyfit(charges, outputs, 1), charges)
    assert inl == pytest.approx(np.max(np.abs(residual)) / fitted_span * 100)
    assert 0.6 < inl < 1.0


def test_inl_does_not_depend_on_polarity_or_order():
    charges = np.array([0, 50, 100, 150, 200, 250, 300.0])
    outputs = 0.64e-3 * charges + np.array([0, 1e-3, 0, 0, 0, -2e-3, 0])
    forward = measure.inl_percent(charges, outputs)
    assert measure.inl_percent(charges, -outputs) == pytest.approx(forward)
    assert measure.inl_percent(charges[::-1], outputs[::-1]) == pytest.approx(forward)


def test_inl_picks_the_larger_of_two_unequal_errors_in_either_order():
    charges = np.array([0, 50, 100, 150, 200, 250, 300.0])
    small, large = np.zeros(7), np.zeros(7)
    small[1], large[5] = 0.5e-3, 2e-3
    first = measure.inl_percent(charges, 0.64e-3 * charges + small + large)
    swapped_small, swapped_large = np.zeros(7), np.zeros(7)
    swapped_small[5], swapped_large[1] = 0.5e-3, 2e-3
    second = measure.inl_percent(charges, 0.64e-3 * charges + swapped_small + swapped_large)
    assert first == pytest.approx(second, rel=0.2)
    assert first > 0.5


@pytest.mark.parametrize("charges, outputs", [([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([0, 1, 2], [1, 1, 1]), ([0, 1, 2], [0, "x", 2])])
def test_inl_refuses_bad_inputs(charges, outputs):
    with pytest.raises(measure.MeasureError):
        measure.inl_percent(charges, outputs)


def test_post_command_fails_on_a_missing_log(tmp_path):
    assert post.main(["enc", str(tmp_path / "absent.log")]) == 1


# ------------------------------------------------------------------
# Peak search and hold count (the ngspice include that the benches use)
# ------------------------------------------------------------------

def _run_hold_count(tmp_path, waveform, t0="1u"):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = (CASES / "hold_count.sp").read_text().replace("WAVEFORM", waveform).replace("START", t0)
    deck = deck.replace("INCLUDE", str(ROOT / "benches" / "inc" / "hold_count.inc"))
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def _hold_count(tmp_path, waveform, t0="1u"):
    code, log = _run_hold_count(tmp_path, waveform, t0)
    assert code == 0, log
    return log


def _voided(tmp_path, waveform, t0="1u"):
    code, log = _run_hold_count(tmp_path, waveform, t0)
    assert code != 0, log
    assert "Error" in log
    assert not any(line.strip().startswith(("hold_count", "bitsum")) for line in log.splitlines()), log


def _printed(log, name):
    return float(next(line.split("=")[1] for line in log.splitlines() if line.strip().startswith(name)).split()[0])


def test_hold_count_nearest_the_peak(tmp_path):
    log = _hold_count(tmp_path, "0 0 1u 0 3.96u 1 8u 0")
    assert _printed(log, "hold_count") == 30
    assert _printed(log, "bitsum") == 30


def test_hold_count_rounds_to_the_nearest_edge(tmp_path):
    assert _printed(_hold_count(tmp_path, "0 0 1u 0 3.94u 1 8u 0"), "hold_count") == 29
    assert _printed(_hold_count(tmp_path, "0 0 1u 0 3.96u 1 8u 0"), "hold_count") == 30


def test_hold_count_takes_the_higher_of_two_peaks_in_either_order(tmp_path):
    early_high = _hold_count(tmp_path, "0 0 1u 0 2u 1 2.5u 0.2 4u 0.8 5u 0")
    late_high = _hold_count(tmp_path, "0 0 1u 0 2u 0.8 2.5u 0.2 4u 1 5u 0")
    assert _printed(early_high, "hold_count") == 10
    assert _printed(late_high, "hold_count") == 30


def test_hold_count_voids_the_run_when_the_peak_precedes_the_start(tmp_path):
    _voided(tmp_path, "0 0 0.5u 1 8u 0", t0="1u")


def test_hold_count_voids_the_run_when_the_output_still_rises(tmp_path):
    _voided(tmp_path, "0 0 1u 0 9u 1", t0="1u")


def test_hold_count_voids_the_run_beyond_the_counter(tmp_path):
    _voided(tmp_path, "0 0 0.1u 0 7.6u 1 8u 0", t0="0.1u")


# ------------------------------------------------------------------
# Loop gain (the ngspice include that the loop benches use)
# ------------------------------------------------------------------

def _two_pole_margin(pole2_hz):
    frequency = np.logspace(0, 9, 400001)
    s = 2j * np.pi * frequency
    gain = 1e3 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * pole2_hz)))
    index = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.angle(gain[index], deg=True)


@pytest.mark.parametrize("pole2", ["100k", "20k"])
def test_loop_gain_margin_of_a_two_pole_amplifier(tmp_path, pole2):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = (CASES / "loop_gain.sp").read_text().replace("INCLUDE", str(ROOT / "benches" / "inc" / "loop_gain.inc"))
    deck = deck.replace(".param pole2 = 100k", f".param pole2 = {pole2}")
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    expected = _two_pole_margin({"100k": 100e3, "20k": 20e3}[pole2])
    assert _printed(done.stdout, "pm_deg") == pytest.approx(expected, abs=1.0)


# ------------------------------------------------------------------
# Noise contributions by device
# ------------------------------------------------------------------

def test_noise_by_device_sums_array_units_in_power():
    devices = measure.noise_by_device((CASES / "noise_run.log").read_text())
    assert devices["xfront.xcsa.xmf[]"] == pytest.approx(5.0e-5)
    assert devices["xfront.xcsa.xmin"] == pytest.approx(1.2e-4)
    assert devices["xfront.xshape.xota.xm7"] == pytest.approx(6.0e-5)
    assert len(devices) == 3


def test_noise_by_device_skips_the_generators_of_a_device():
    text = (CASES / "noise_run.log").read_text()
    without = "\n".join(line for line in text.splitlines() if ".id =" not in line and ".1overf =" not in line)
    assert measure.noise_by_device(text) == measure.noise_by_device(without)


@pytest.mark.parametrize("text", ["noise_v = 1e-4\n", "onoise_total.m.x1.xm1.msky130_fd_pr__nfet_01v8 = nan\n"])
def test_noise_by_device_fails_on_a_missing_or_garbled_list(text):
    with pytest.raises(measure.MeasureError):
        measure.noise_by_device(text)


def test_enc_post_fails_without_device_contributions():
    text = "\n".join(line for line in (CASES / "enc_run.log").read_text().splitlines() if not line.startswith("onoise_total."))
    with pytest.raises(measure.MeasureError):
        post.enc(text)


# ------------------------------------------------------------------
# Variance shares
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_variance_shares_of_independent_terms(order):
    a = [1.0, -1.0, 1.0, -1.0]
    b = [2.0, 2.0, -2.0, -2.0]
    series = {"a": a, "b": b}
    terms = {name: series[name] for name in order}
    total = [x + y for x, y in zip(a, b)]
    shares = measure.variance_shares(terms, total)
    assert shares["a"][1] == pytest.approx(0.2)
    assert shares["b"][1] == pytest.approx(0.8)
    assert shares["b"][0] == pytest.approx(2 * shares["a"][0])


def test_a_term_that_cancels_another_has_a_negative_share():
    a = [1.0, 2.0, 3.0, 4.0]
    b = [-0.5, -1.0, -1.5, -2.0]
    shares = measure.variance_shares({"a": a, "b": b}, [x + y for x, y in zip(a, b)])
    assert shares["a"][1] == pytest.approx(2.0)
    assert shares["b"][1] == pytest.approx(-1.0)


@pytest.mark.parametrize("terms, total", [
    ({"a": [1.0, 2.0, 3.0]}, [1.0, 2.0, 3.5]),
    ({"a": [1.0, 2.0]}, [1.0, 2.0]),
    ({"a": [1.0, 2.0, 3.0]}, [1.0, 2.0]),
    ({"a": [1.0, float("nan"), 3.0]}, [1.0, 2.0, 3.0]),
    ({"a": [1.0, 1.0, 1.0]}, [1.0, 1.0, 1.0]),
])
def test_variance_shares_fail_on_bad_input(terms, total):
    with pytest.raises(measure.MeasureError):
        measure.variance_shares(terms, total)



def test_noise_by_resistor_sums_body_head_and_array_units():
    text = """onoise_total_r.xa.xrb[0].rbody = 3.0e-06
onoise_total_r.xa.xrb[0].rhead = 4.0e-06
onoise_total_r.xa.xrb[1].rbody = 0.0e+00
onoise_total_r.xa.xrb[1].rbody_thermal = 9.0e-06
onoise_total_r.xa.xr1.r0 = 2.0e-06
"""
    resistors = measure.noise_by_resistor(text)
    assert resistors == pytest.approx({"xa.xrb[]": 5.0e-06, "xa.xr1": 2.0e-06})


def test_noise_by_resistor_fails_on_a_garbled_value():
    with pytest.raises(measure.MeasureError):
        measure.noise_by_resistor("onoise_total_r.xa.xr1.rbody = nan\n")
