# ------------------------------------------------------------------
# test_model.py  arithmetic of the channel model and its fits
# ------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from umbcsa import measure, model, model_bench

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
TAU_S = 1.2e-6
RESISTANCE = 500e3


# ------------------------------------------------------------------
# An ideal CR-RC2 chain
# ------------------------------------------------------------------
# Current into R / (1 + s tau), then 1 / (1 + s tau)^2: the impulse
# response is R t^2 exp(-t / tau) / (2 tau^3), which peaks at 2 tau.

def ideal_channel(alpha=0.0, gamma_at_1hz=0.0, frequency_hz=np.logspace(0, 9, 3601)):
    s = 2j * np.pi * frequency_hz
    front = model.Front(fast_ratio=1.0, rise_s=(1e-10, 1e-11), slow_ratio=0.0, slow_s=1e-6)
    sweep = np.linspace(0, 1.8, 19)
    return model.Channel(
        front=front,
        pole_zero=model.PoleZero(transresistance_ohm=RESISTANCE, tau0_s=TAU_S, loop_s=1e-10),
        shaper=model.Shaper(gain=1.0, a1_s=2 * TAU_S, a2_s2=TAU_S ** 2, extra_s=1e-10),
        follower=model.Follower(input_v=tuple(sweep), output_v=tuple(0.9 * sweep + 0.1), baseline_v=0.5),
        noise=model.Noise(frequency_hz=tuple(frequency_hz),
                          alpha_a2=tuple(np.full(len(frequency_hz), alpha)),
                          beta_a2_per_f=tuple(np.zeros(len(frequency_hz))),
                          gamma_a2_per_f2=tuple(gamma_at_1hz * frequency_hz ** 2),
                          leakage_a=0.0),
        input_f=10e-12,
        stages_hz=tuple(frequency_hz),
        stages_ohm=tuple(RESISTANCE / (1 + s * TAU_S) ** 3))


def test_pulse_of_an_ideal_chain_peaks_at_two_tau_with_its_known_height():
    peak_v, peaking_s = model.shaper_peak(ideal_channel(), 100e-15, step_s=1e-9)
    assert peaking_s == pytest.approx(2 * TAU_S + 5.5e-9, abs=5e-9)
    assert peak_v == pytest.approx(100e-15 * 2 * RESISTANCE * math.exp(-2) / TAU_S, rel=2e-3)


def test_held_signal_is_the_pulse_through_the_follower_slope():
    channel = ideal_channel()
    peak_v, peaking_s = model.shaper_peak(channel, 100e-15, step_s=1e-9)
    assert model.held_signal(channel, 100e-15, peaking_s) == pytest.approx(0.9 * peak_v, rel=2e-3)


def test_parallel_white_noise_gives_the_cr_rc2_coefficient():
    density = 1e-26
    enc = model.enc_electrons(ideal_channel(alpha=density), 100e-12)
    # Parseval: the integral of |T|^2 over positive f is 0.09375 R^2 / tau, the peak 2 R exp(-2) / tau
    expected = math.sqrt(0.09375 * math.exp(4) / 4 * density * TAU_S) / model.ELECTRON
    assert expected == pytest.approx(math.sqrt(1.2796 * density * TAU_S) / model.ELECTRON, rel=1e-4)
    assert enc == pytest.approx(expected, rel=0.01)


def test_series_white_noise_gives_the_cr_rc2_coefficient():
    series_v2, capacitance = 2e-18, 100e-12
    gamma = (2 * np.pi) ** 2 * series_v2
    enc = model.enc_electrons(ideal_channel(gamma_at_1hz=gamma), capacitance)
    expected = math.sqrt(0.4265 * series_v2 * capacitance ** 2 / TAU_S) / model.ELECTRON
    assert enc == pytest.approx(expected, rel=0.01)


def test_leakage_adds_its_shot_noise():
    without = model.enc_electrons(ideal_channel(), 100e-12)
    channel = ideal_channel()
    leaky = model.Channel(**{**channel.__dict__, "noise": model.Noise(**{**channel.noise.__dict__, "leakage_a": 2e-9})})
    expected = math.sqrt(1.2796 * 2 * model.ELECTRON * 2e-9 * TAU_S) / model.ELECTRON
    assert without == pytest.approx(0, abs=1e-6)
    assert model.enc_electrons(leaky, 100e-12) == pytest.approx(expected, rel=0.01)


def test_enc_line_of_series_noise_has_zero_intercept_and_its_slope():
    series_v2 = 2e-18
    channel = ideal_channel(gamma_at_1hz=(2 * np.pi) ** 2 * series_v2)
    intercept, slope, values = model.enc_line(channel, np.array([0, 100e-12, 200e-12]))
    per_pf = math.sqrt(0.4265 * series_v2 / TAU_S) * 1e-12 / model.ELECTRON
    assert intercept == pytest.approx(0, abs=0.01 * per_pf * 100)
    assert slope == pytest.approx(per_pf, rel=0.01)
    assert values[2] == pytest.approx(2 * values[1], rel=1e-6)


def test_csa_rise_scales_with_the_capacitance_at_its_input():
    channel = ideal_channel()
    assert model.at_detector(channel, 100e-12).front.rise_s[0] == pytest.approx(1e-10)
    assert model.at_detector(channel, 210e-12).front.rise_s[0] == pytest.approx(2e-10)
    assert model.at_detector(channel, 0).front.rise_s[1] == pytest.approx(1e-11)


@pytest.mark.parametrize("input_f", [5e-12, 15e-12])
def test_input_capacitance_comes_back_from_two_rises(input_f):
    rise = 0.2e-6
    small = rise * (20e-12 + input_f) / (100e-12 + input_f)
    assert model_bench.input_capacitance(rise, small) == pytest.approx(input_f, rel=1e-9)


def test_a_rise_that_does_not_fall_with_the_detector_fails():
    with pytest.raises(measure.MeasureError):
        model_bench.input_capacitance(0.2e-6, 0.25e-6)


# ------------------------------------------------------------------
# Line width and comparisons
# ------------------------------------------------------------------

def test_line_width_without_noise_is_the_photoelectron_statistics():
    electrons = 662 * 57 * 0.8
    assert model.line_width_pct(0) == pytest.approx(235.482 * math.sqrt(2.2 / electrons) , rel=1e-5)
    assert model.line_width_pct(0) == pytest.approx(2.0103, abs=1e-4)


def test_line_width_adds_the_enc_in_quadrature():
    electrons = 662 * 57 * 0.8
    enc = 0.01 * electrons * 50
    expected = 235.482 * math.sqrt(2.2 / electrons + 1e-4)
    assert model.line_width_pct(enc) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("model_v, transistor_v", [(61.0, 60.0), (59.0, 60.0)])
def test_peak_error_is_a_magnitude_in_both_orders(model_v, transistor_v):
    assert model.peak_error_pct(model_v, transistor_v) == pytest.approx(1 / 0.6, rel=1e-9)


@pytest.mark.parametrize("index", [1, 5])
@pytest.mark.parametrize("sign", [1, -1])
def test_inl_finds_the_largest_deviation_wherever_it_lies(index, sign):
    charges = np.arange(7) * 50.0
    outputs = 0.6 * charges
    outputs[index] += sign * 0.9
    outputs[3] -= sign * 0.3
    fitted = np.polyval(np.polyfit(charges, outputs, 1), charges)
    expected = np.max(np.abs(outputs - fitted)) / (np.polyfit(charges, outputs, 1)[0] * 300) * 100
    assert model.inl_percent(charges, outputs) == pytest.approx(expected, rel=1e-9)
    assert model.inl_percent(charges, outputs) > 0.3


def test_gain_against_charge_is_linear_between_the_measured_charges():
    channel = ideal_channel()
    small = model.Front(fast_ratio=1.0, rise_s=(1e-10, 1e-11), slow_ratio=0.0, slow_s=1e-6)
    large = model.Front(fast_ratio=0.98, rise_s=(1e-10, 1e-11), slow_ratio=0.0, slow_s=1e-6)
    channel = model.Channel(**{**channel.__dict__, "charges_c": (100e-15, 300e-15), "fronts": (small, large)})
    assert model.front_at(channel, 200e-15).fast_ratio == pytest.approx(0.99)
    assert model.front_at(channel, 0).fast_ratio == pytest.approx(1.0)


# ------------------------------------------------------------------
# Peaking-time codes
# ------------------------------------------------------------------

PEAKING_S = (2.36e-6, 2.51e-6, 2.67e-6, 2.86e-6, 3.06e-6, 3.35e-6, 3.66e-6, 4.02e-6)


def test_the_code_nearest_the_target_is_trimmed():
    assert model_bench.trimmed_code(PEAKING_S, target_s=2.7e-6) == 2
    assert model_bench.trimmed_code(PEAKING_S, target_s=3.7e-6) == 6


def test_the_untrimmed_code_gives_way_to_the_next_nearest():
    assert model_bench.trimmed_code(PEAKING_S) == 3
    late = tuple(value + 0.1e-6 for value in PEAKING_S)
    assert model_bench.trimmed_code(late, target_s=3.12e-6) == 3
    assert model_bench.trimmed_code(late, target_s=3.3e-6) == 5


def test_of_two_codes_equally_near_the_lower_is_trimmed():
    # quarters and eighths, so that the two distances are exactly equal
    even = tuple(2.0 + 0.25 * code for code in range(8))
    assert model_bench.trimmed_code(even, target_s=2.625) == 2
    assert model_bench.trimmed_code(even, target_s=3.0) == 3


def test_a_code_beyond_the_ends_is_the_end_code():
    assert model_bench.trimmed_code(PEAKING_S, target_s=1e-6) == 0
    assert model_bench.trimmed_code(PEAKING_S, target_s=9e-6) == 7


@pytest.mark.parametrize("peaking_s", [PEAKING_S[:7], PEAKING_S[:3] + (float("nan"),) + PEAKING_S[4:],
                                       PEAKING_S[:4] + (PEAKING_S[3],) + PEAKING_S[5:],
                                       (PEAKING_S[4],) + PEAKING_S[1:4] + (PEAKING_S[0],) + PEAKING_S[5:]])
def test_peaking_times_that_are_missing_or_do_not_rise_fail(peaking_s):
    with pytest.raises(measure.MeasureError):
        model_bench.trimmed_code(peaking_s)


def coded_channel(scales=(0.662, 0.734, 0.814, 0.903, 1.0, 1.131, 1.280, 1.452)):
    channel = ideal_channel()
    trims = [model.Trim(pole_zero=model.PoleZero(transresistance_ohm=RESISTANCE * scale, tau0_s=TAU_S * scale, loop_s=1e-10),
                        shaper=model.Shaper(gain=1.0, a1_s=2 * TAU_S * scale, a2_s2=(TAU_S * scale) ** 2, extra_s=1e-10),
                        baseline_v=0.4 + 0.02 * code)
             for code, scale in enumerate(scales)]
    return model.Channel(**{**channel.__dict__, "trims": tuple(trims)}), scales


def test_each_code_peaks_at_two_of_its_own_tau():
    channel, scales = coded_channel()
    peaking = model.peaking_times(channel, 100e-15)
    assert peaking == pytest.approx([2 * TAU_S * scale + 5.5e-9 for scale in scales], abs=5e-9)


def test_a_code_brings_its_own_stages_and_baseline_and_no_noise_transfer():
    channel, scales = coded_channel()
    coded = model.at_code(channel, 6)
    assert coded.pole_zero.tau0_s == pytest.approx(TAU_S * scales[6])
    assert coded.shaper.a2_s2 == pytest.approx((TAU_S * scales[6]) ** 2)
    assert coded.follower.baseline_v == pytest.approx(0.52)
    assert coded.front == channel.front
    with pytest.raises(model.ModelError, match="measured transfer"):
        model.enc_electrons(coded, 100e-12)


@pytest.mark.parametrize("code", [-1, 8, 2.0])
def test_a_code_outside_the_trims_fails(code):
    channel, _ = coded_channel()
    with pytest.raises(model.ModelError):
        model.at_code(channel, code)


def test_codes_are_fitted_from_their_own_files_and_code_4_from_the_whole_band(tmp_path):
    frequency = np.logspace(2, 6, 81)
    s = 2j * np.pi * frequency
    scales = (0.662, 0.734, 0.814, 0.903, 1.0, 1.131, 1.280, 1.452)
    lines = []
    for code, scale in enumerate(scales):
        if code == model_bench.UNTRIMMED_CODE:
            continue
        tau = TAU_S * scale
        pz_out = -RESISTANCE * scale / ((1 + s * tau) * (1 + s * 30e-9))
        shaper_out = pz_out / ((1 + 2 * tau * s + tau ** 2 * s ** 2) * (1 + 20e-9 * s))
        columns = [frequency, pz_out.real, frequency, pz_out.imag, frequency, shaper_out.real, frequency, shaper_out.imag]
        np.savetxt(tmp_path / f"blocks_ac_code{code}.dat", np.column_stack(columns))
        lines.append(f"shaper_dc_code{code} = {0.4 + 0.02 * code}")

    channel, figures = model_bench.fit_codes(tmp_path, "\n".join(lines), ideal_channel())
    assert [trim.pole_zero.tau0_s for trim in channel.trims] == pytest.approx([TAU_S * scale for scale in scales], rel=1e-3)
    assert channel.trims[4].pole_zero == channel.pole_zero
    assert channel.trims[4].baseline_v == channel.follower.baseline_v
    assert channel.trims[6].baseline_v == pytest.approx(0.52)
    assert figures["shaper_delay_code7_us"] == pytest.approx((2 * TAU_S * 1.452 + 20e-9) * 1e6, rel=1e-3)


def trimmed_logs(channel, code, shift_s, error=0.01):
    hold_s = 2 * TAU_S * 1.0 + 5.5e-9
    trimmed_hold_s = hold_s + shift_s
    held_mv = model.held_signal(model.at_code(channel, code), 100e-15, trimmed_hold_s) * 1e3
    untrimmed = f"peak_after_us = {hold_s * 1e6}\n"
    trimmed = (f"held_signal_mv = {held_mv / (1 + error)}\nhold_after_us = {trimmed_hold_s * 1e6}\n"
               f"peak_after_us = {trimmed_hold_s * 1e6}\n")
    return untrimmed, trimmed


def test_the_held_signal_at_the_trimmed_code_is_compared_with_the_channel():
    channel, scales = coded_channel()
    untrimmed, trimmed = trimmed_logs(channel, 3, 2 * TAU_S * (scales[3] - 1))
    figures = model_bench.evaluate_code(channel, 3, untrimmed, trimmed)
    assert figures["trimmed_code"] == 3
    assert figures["trimmed_peaking_us"] == pytest.approx(figures["peaking_code3_us"])
    assert figures["trimmed_error_pct"] == pytest.approx(1.0, rel=1e-6)


def test_a_channel_whose_peak_ignores_the_code_gives_no_trimmed_figure(capsys):
    channel, _ = coded_channel()
    untrimmed, trimmed = trimmed_logs(channel, 3, 0.0)
    figures = model_bench.evaluate_code(channel, 3, untrimmed, trimmed)
    assert "trimmed_error_pct" not in figures
    said = capsys.readouterr().err
    assert "did not reach the channel" in said
    # A line that starts "Error:" would void the untrimmed figures too.
    assert not any(line.startswith("Error:") for line in said.splitlines())


# ------------------------------------------------------------------
# Fits with known answers
# ------------------------------------------------------------------

def test_front_fit_recovers_its_parameters():
    times = np.linspace(0, 45e-6, 20000)
    rise1, rise2, slow_s = 0.2e-6, 0.02e-6, 7e-6
    charge = 5.7 * (1 - (rise1 * np.exp(-times / rise1) - rise2 * np.exp(-times / rise2)) / (rise1 - rise2))
    charge += 0.3 * (1 - np.exp(-times / slow_s))
    front, residual = model_bench.fit_front(times, charge)
    assert front.fast_ratio == pytest.approx(5.7, rel=1e-3)
    assert front.slow_ratio == pytest.approx(0.3, rel=1e-2)
    assert front.rise_s[0] == pytest.approx(rise1, rel=1e-2)
    assert front.slow_s == pytest.approx(slow_s, rel=1e-2)
    assert residual < 1e-4


def test_pole_zero_and_shaper_fits_recover_their_parameters():
    frequency = np.logspace(1, 8, 141)
    s = 2j * np.pi * frequency
    transimpedance = -500e3 / ((1 + s * 1.2e-6) * (1 + s * 30e-9))
    pole_zero, _ = model_bench.fit_pole_zero(frequency, transimpedance)
    assert pole_zero.transresistance_ohm == pytest.approx(500e3, rel=1e-4)
    assert pole_zero.tau0_s == pytest.approx(1.2e-6, rel=1e-3)
    assert pole_zero.loop_s == pytest.approx(30e-9, rel=1e-2)

    transfer = 0.998 / ((1 + 2.4e-6 * s + 1.44e-12 * s ** 2) * (1 + 20e-9 * s))
    shaper, _ = model_bench.fit_shaper(frequency, transfer)
    assert shaper.gain == pytest.approx(0.998, rel=1e-4)
    assert shaper.a1_s == pytest.approx(2.4e-6, rel=1e-3)
    assert shaper.a2_s2 == pytest.approx(1.44e-12, rel=1e-3)


def test_noise_terms_solve_the_three_capacitances():
    frequency = np.logspace(1, 7, 61)
    omega = 2 * np.pi * frequency
    series, amplifier, parallel = 2e-18, 10e-12, 1e-26
    densities = [np.sqrt(parallel + omega ** 2 * series * (capacitance + amplifier) ** 2)
                 for capacitance in model_bench.DETECTORS_F]
    noise = model_bench.noise_terms(frequency, densities)
    assert float(noise.series_density(1e5)) == pytest.approx(math.sqrt(series), rel=1e-4)
    assert float(noise.amplifier_capacitance(1e5)) == pytest.approx(amplifier, rel=1e-3)
    assert float(noise.parallel_density(1e5)) == pytest.approx(math.sqrt(parallel), rel=1e-2)


# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------

def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="left no"):
        model_bench.read_columns(tmp_path / "absent.dat", 1)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "not_finite.dat"])
def test_a_garbled_data_file_fails(name):
    with pytest.raises(measure.MeasureError):
        model_bench.read_columns(CASES / name, 2)


def test_a_channel_log_without_its_held_signal_fails():
    channel = ideal_channel()
    with pytest.raises(measure.MeasureError, match="held_signal_mv"):
        model_bench.evaluate(channel, "hold_after_us = 3.0\nheld_signal_mv = nan-ish\n")
    with pytest.raises(measure.MeasureError, match="no line"):
        model_bench.evaluate(channel, "hold_after_us = 3.0\n")


def test_parameters_that_are_not_physical_fail():
    with pytest.raises(model.ModelError):
        model.PoleZero(transresistance_ohm=500e3, tau0_s=-1.2e-6, loop_s=30e-9)
    with pytest.raises(model.ModelError):
        model.Follower(input_v=(0.2, 0.1, 0.3), output_v=(0.1, 0.2, 0.3), baseline_v=0.2)
    with pytest.raises(model.ModelError):
        model.Noise(frequency_hz=(1, 2, 3), alpha_a2=(0, float("nan"), 0), beta_a2_per_f=(0, 0, 0),
                    gamma_a2_per_f2=(0, 0, 0))
    with pytest.raises(model.ModelError):
        model.peak_error_pct(60.0, 0.0)
    with pytest.raises(model.ModelError):
        model.inl_percent([0, 100, 100], [0, 1, 1])
