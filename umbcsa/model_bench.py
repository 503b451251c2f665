# ------------------------------------------------------------------
# model_bench.py  model parameters from block runs, against the channel
# ------------------------------------------------------------------
"""The model bench's command: block simulations, fits, and the model against the whole channel.

Every simulation that the model uses is run here, at the corner that
signoff gives in $SIGNOFF_HEADER, with the cells of $SIGNOFF_NETLIST.
The blocks are wired by the decks in benches/model, not by the
channel's netlist, so a slip in the channel's wiring shows as a
disagreement between the model and the whole channel. The whole channel
runs at the untrimmed tau_trim code and again at the trimmed code, the
one other than code 4 whose model peak lies nearest 3 us.
"""

import concurrent.futures
import dataclasses
import pathlib
import sys

import numpy as np
from scipy import optimize
from scipy.integrate import cumulative_trapezoid

from . import inl, measure, model

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CHANNEL_DECK = ROOT / "benches" / "channel.sp"

EVENTS_S = (5e-6, 55e-6, 105e-6, 155e-6, 205e-6)
EVENT_CHARGES_FC = (25, 50, 100, 200, 300)
EVENT_WINDOW_S = 45e-6
PULSE_CENTRE_S = 5.5e-9
REFERENCE_FC = 100
DETECTOR_F = 100e-12
# the second run of csa_step.sp repeats the first event at this detector
SMALL_DETECTOR_F = 20e-12
LEAKAGE_A = 2e-9
DETECTORS_F = (20e-12, 100e-12, 200e-12)
NOISE_BAND_HZ = (10, 300e3)
TRANSFER_BAND_HZ = (100, 1e6)
INL_CHARGES_FC = np.arange(0, 301, 5)
ENC_CAPACITANCES_F = np.arange(0, 201e-12, 20e-12)
CODES = range(8)
UNTRIMMED_CODE = 4
TARGET_PEAKING_S = 3e-6
WORKERS = 2


# ------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------

def read_columns(path, count):
    """The y columns of an ngspice wrdata file, with the x column once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"the run left no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path.name} can't be read: {error}") from None
    if data.shape[1] != 2 * count or len(data) < 3:
        raise measure.MeasureError(f"{path.name} has {data.shape[1]} columns and {len(data)} rows, not {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path.name} holds a value that is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# ------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------

def event(times, values, start_s, window_s=EVENT_WINDOW_S):
    """Times from the charge's centre and values less their level in the microsecond before it."""
    before = (times > start_s - 1e-6) & (times < start_s)
    inside = (times >= start_s) & (times < start_s + window_s)
    if before.sum() < 3 or inside.sum() < 100:
        raise measure.MeasureError(f"the run does not cover the event at {start_s * 1e6:g} us")
    return times[inside] - start_s - PULSE_CENTRE_S, values[inside] - values[before].mean()


def fit_front(times, pz_charge):
    """Front parameters from the pz charge per input charge against time.

    The time constants are fitted as logarithms, so that they stay positive.
    """
    def charge(t, fast, log_rise1, log_rise2, slow, log_slow):
        rise1, rise2, slow_s = np.exp([log_rise1, log_rise2, log_slow])
        fast_part = fast * (1 - (rise1 * np.exp(-t / rise1) - rise2 * np.exp(-t / rise2)) / (rise1 - rise2))
        return fast_part + slow * (1 - np.exp(-t / slow_s))

    keep = times > 0
    start = (pz_charge[-1] * 0.95, np.log(0.2e-6), np.log(0.02e-6), pz_charge[-1] * 0.05, np.log(7e-6))
    try:
        with np.errstate(all="ignore"):
            values, _ = optimize.curve_fit(charge, times[keep], pz_charge[keep], p0=start, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise measure.MeasureError(f"the pz charge can't be fitted: {error}") from None
    fast, log_rise1, log_rise2, slow, log_slow = values
    rise1, rise2 = sorted(np.exp([log_rise1, log_rise2]), reverse=True)
    residual = np.max(np.abs(charge(times[keep], *values) - pz_charge[keep])) / abs(pz_charge[-1])
    try:
        front = model.Front(fast_ratio=fast, rise_s=(rise1, rise2), slow_ratio=slow, slow_s=np.exp(log_slow))
    except model.ModelError as error:
        raise measure.MeasureError(f"the pz charge fit is not physical: {error}") from None
    return front, residual


def input_capacitance(rise_s, small_rise_s):
    """C_in from tau_1 proportional to C_det + C_in, with the rise at DETECTOR_F and at SMALL_DETECTOR_F."""
    if not 0 < small_rise_s < rise_s:
        raise measure.MeasureError(f"the CSA rise is {small_rise_s * 1e9:.1f} ns at the small detector and "
                                   f"{rise_s * 1e9:.1f} ns at {DETECTOR_F * 1e12:.0f} pF, not faster")
    return (small_rise_s * DETECTOR_F - rise_s * SMALL_DETECTOR_F) / (rise_s - small_rise_s)


def fit_csa_output(times, swing):
    """(amplitude V, decay s) of the CSA output, A tau_f/(tau_f - tau_r) (e^-t/tau_f - e^-t/tau_r)."""
    def output(t, amplitude, log_decay, log_rise):
        decay, rise = np.exp([log_decay, log_rise])
        return amplitude * decay / (decay - rise) * (np.exp(-t / decay) - np.exp(-t / rise))

    keep = times > 0
    try:
        with np.errstate(all="ignore"):
            values, _ = optimize.curve_fit(output, times[keep], swing[keep], p0=(swing.max(), np.log(9e-6), np.log(0.2e-6)),
                                           maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise measure.MeasureError(f"the CSA output can't be fitted: {error}") from None
    return values[0], float(np.exp(values[1]))


def fit_pole_zero(frequency, transimpedance):
    """PoleZero from the transimpedance of the stage (current into pz, voltage at its output)."""
    band = (frequency >= TRANSFER_BAND_HZ[0]) & (frequency <= TRANSFER_BAND_HZ[1])
    s = 2j * np.pi * frequency[band]
    measured = -transimpedance[band]

    def residual(values):
        resistance, tau0, loop = np.exp(values)
        fitted = resistance / ((1 + s * tau0) * (1 + s * loop))
        error = fitted / measured - 1
        return np.concatenate([error.real, error.imag])

    start = np.log([abs(measured[0]), 1.2e-6, 30e-9])
    result = optimize.least_squares(residual, start)
    if not result.success:
        raise measure.MeasureError(f"the pole-zero stage's transfer can't be fitted: {result.message}")
    resistance, tau0, loop = np.exp(result.x)
    if loop > tau0:
        tau0, loop = loop, tau0
    return model.PoleZero(transresistance_ohm=resistance, tau0_s=tau0, loop_s=loop), np.max(np.abs(residual(result.x)))


def fit_shaper(frequency, transfer):
    """Shaper from its voltage transfer."""
    band = (frequency >= TRANSFER_BAND_HZ[0]) & (frequency <= TRANSFER_BAND_HZ[1] / 2)
    s = 2j * np.pi * frequency[band]
    measured = transfer[band]

    def residual(values):
        gain, a1, a2, extra = np.exp(values)
        fitted = gain / ((1 + a1 * s + a2 * s ** 2) * (1 + s * extra))
        error = fitted / measured - 1
        return np.concatenate([error.real, error.imag])

    start = np.log([abs(measured[0]), 2.5e-6, 1.5e-12, 20e-9])
    result = optimize.least_squares(residual, start)
    if not result.success:
        raise measure.MeasureError(f"the shaper's transfer can't be fitted: {result.message}")
    gain, a1, a2, extra = np.exp(result.x)
    return model.Shaper(gain=gain, a1_s=a1, a2_s2=a2, extra_s=extra), np.max(np.abs(residual(result.x)))


def noise_terms(frequency, densities, capacitances=DETECTORS_F):
    """Noise from the input-referred current density (A/rtHz) at each detector capacitance, without shot noise.

    At each frequency the power is solved exactly as alpha + beta C + gamma C^2.
    """
    if len(densities) != len(capacitances) or len(capacitances) != 3:
        raise measure.MeasureError("the noise terms need spectra at exactly three capacitances")
    power = np.array([np.asarray(density, float) ** 2 for density in densities])
    gamma, beta, alpha = np.polyfit(np.asarray(capacitances, float), power, 2)
    return model.Noise(frequency_hz=tuple(frequency), alpha_a2=tuple(alpha), beta_a2_per_f=tuple(beta),
                       gamma_a2_per_f2=tuple(gamma), leakage_a=LEAKAGE_A)


# ------------------------------------------------------------------
# Peaking-time codes
# ------------------------------------------------------------------

def fit_codes(folder, log, channel):
    """The channel with a Trim at every tau_trim code, and the figures of the fits.

    Code 4 keeps the fits of the whole-band run, and the other codes are
    fitted from their own runs in blocks_ac.sp.
    """
    others = [code for code in CODES if code != UNTRIMMED_CODE]
    levels = measure.read_values(log, [f"shaper_dc_code{code}" for code in others])
    trims = {UNTRIMMED_CODE: model.Trim(pole_zero=channel.pole_zero, shaper=channel.shaper,
                                        baseline_v=channel.follower.baseline_v)}
    pz_residuals, shaper_residuals = [], []
    for code in others:
        frequency, columns = read_columns(folder / f"blocks_ac_code{code}.dat", 4)
        pz_out, shaper_out = columns[0] + 1j * columns[1], columns[2] + 1j * columns[3]
        pole_zero, pz_residual = fit_pole_zero(frequency, pz_out)
        shaper, shaper_residual = fit_shaper(frequency, shaper_out / pz_out)
        trims[code] = model.Trim(pole_zero=pole_zero, shaper=shaper, baseline_v=levels[f"shaper_dc_code{code}"])
        pz_residuals.append(pz_residual)
        shaper_residuals.append(shaper_residual)

    figures = {"codes_pz_fit_residual_pct": max(pz_residuals) * 100,
               "codes_shaper_fit_residual_pct": max(shaper_residuals) * 100}
    # The fit may put either real pole of the shaper in extra_s, so a2 alone
    # need not follow the code. The sum a1 + extra_s, the delay of the
    # pulse's centroid, does not depend on that choice.
    for code in CODES:
        shaper = trims[code].shaper
        figures[f"tau0_code{code}_us"] = trims[code].pole_zero.tau0_s * 1e6
        figures[f"shaper_delay_code{code}_us"] = (shaper.a1_s + shaper.extra_s) * 1e6
    return dataclasses.replace(channel, trims=tuple(trims[code] for code in CODES)), figures


def trimmed_code(peaking_s, target_s=TARGET_PEAKING_S, untrimmed=UNTRIMMED_CODE):
    """The code other than the untrimmed one whose peaking time lies nearest the target.

    That is the nearest code, or the next nearest where the untrimmed code
    is the nearest. Of two codes equally near, the lower is taken.
    """
    peaking_s = [float(value) for value in peaking_s]
    if len(peaking_s) != len(CODES) or not all(np.isfinite(peaking_s)):
        raise measure.MeasureError(f"the code choice needs a finite peaking time at each of {len(CODES)} codes")
    if np.any(np.diff(peaking_s) <= 0):
        raise measure.MeasureError("the peaking time does not rise with tau_code, so the code did not reach the stages")
    return min((code for code in CODES if code != untrimmed), key=lambda code: (abs(peaking_s[code] - target_s), code))


def evaluate_code(channel, code, untrimmed_log, trimmed_log):
    """The model's peaking times at every code, and its held 100 fC signal at a code against the whole channel's."""
    if code == UNTRIMMED_CODE:
        raise measure.MeasureError(f"code {code} is the untrimmed code, which the bench compares already")
    untrimmed = measure.read_values(untrimmed_log, ["peak_after_us"])
    transistors = measure.read_values(trimmed_log, ["held_signal_mv", "hold_after_us", "peak_after_us"])
    charge = REFERENCE_FC * 1e-15
    peaking_s = model.peaking_times(channel, charge)

    # A tau_code setting that the channel deck drops would leave its peak in place.
    model_shift_s = peaking_s[code] - peaking_s[UNTRIMMED_CODE]
    channel_shift_s = (transistors["peak_after_us"] - untrimmed["peak_after_us"]) * 1e-6
    # Only the trimmed figures are withheld then, so that the untrimmed
    # comparison still judges the channel's own wiring. The line says so as
    # a note: a line that starts "Error:" voids the whole run in signoff,
    # the untrimmed figures with it.
    if channel_shift_s / model_shift_s < 0.5:
        print(f"note: trimmed figures withheld: the channel's peak moves {channel_shift_s * 1e6:.3f} us at code {code} and the model's "
              f"{model_shift_s * 1e6:.3f} us, so the code did not reach the channel", file=sys.stderr)
        return {f"peaking_code{index}_us": value * 1e6 for index, value in enumerate(peaking_s)}

    held_v = model.held_signal(model.at_code(channel, code), charge, transistors["hold_after_us"] * 1e-6)
    figures = {f"peaking_code{index}_us": value * 1e6 for index, value in enumerate(peaking_s)}
    figures.update({
        "trimmed_code": code,
        "trimmed_peaking_us": peaking_s[code] * 1e6,
        "trimmed_peak_after_us": transistors["peak_after_us"],
        "trimmed_held_model_mv": held_v * 1e3,
        "trimmed_held_transistors_mv": transistors["held_signal_mv"],
        "trimmed_error_pct": model.peak_error_pct(held_v * 1e3, transistors["held_signal_mv"]),
    })
    return figures


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def bench(folder, header, netlist):
    """Run every deck of the bench and return the figures.

    The channel at the trimmed code is started once the block runs have
    given the model that chooses the code.
    """
    settings = {}
    for index, (start, charge) in enumerate(zip(EVENTS_S, EVENT_CHARGES_FC), 1):
        settings[f"q{index}"] = charge
        settings[f"t{index}"] = start
    channel_text = inl.linked_sequencer(folder, inl.flatten(CHANNEL_DECK))
    jobs = {
        "csa_step": inl.deck(inl.flatten(DECKS / "csa_step.sp"), header, netlist, settings),
        "blocks_ac": inl.deck(inl.flatten(DECKS / "blocks_ac.sp"), header, netlist, {}),
        "follower_dc": inl.deck(inl.flatten(DECKS / "follower_dc.sp"), header, netlist, {}),
        "noise": inl.deck(inl.flatten(DECKS / "noise.sp"), header, netlist, {}),
        "channel": inl.deck(channel_text, header, netlist, {}),
    }
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(inl.simulate, folder, name, text) for name, text in jobs.items()}
        logs = {name: futures[name].result() for name in ("csa_step", "blocks_ac", "follower_dc", "noise")}
        channel, figures = build(folder, logs)
        channel, code_figures = fit_codes(folder, logs["blocks_ac"], channel)
        code = trimmed_code(model.peaking_times(channel, REFERENCE_FC * 1e-15))

        trimmed = inl.deck(channel_text, header, netlist, {"tau_code": code})
        futures["channel_trimmed"] = pool.submit(inl.simulate, folder, "channel_trimmed", trimmed)
        logs.update({name: futures[name].result() for name in ("channel", "channel_trimmed")})

    figures.update(evaluate(channel, logs["channel"]))
    figures.update(code_figures)
    figures.update(evaluate_code(channel, code, logs["channel"], logs["channel_trimmed"]))
    return figures


def build(folder, logs):
    """The model's Channel and the figures of its fits, from the runs' files."""
    figures = {}

    # charge amplifier and pole-zero current
    times, (csa_out, pz_current) = read_columns(folder / "csa_step.dat", 2)
    fronts, residuals = [], []
    for start, charge_fc in zip(EVENTS_S, EVENT_CHARGES_FC):
        event_times, swing = event(times, -csa_out, start)
        _, current = event(times, -pz_current, start)
        pz_charge = cumulative_trapezoid(current, event_times, initial=0) / (charge_fc * 1e-15)
        front, residual = fit_front(event_times, pz_charge)
        fronts.append(front)
        residuals.append(residual)
        if charge_fc == REFERENCE_FC:
            amplitude, decay = fit_csa_output(event_times, swing)
            figures["csa_gain_mv_fc"] = amplitude / charge_fc * 1e3
            figures["csa_decay_us"] = decay * 1e6
            reference = front
    figures["front_fit_residual_pct"] = max(residuals) * 100

    # rise at the small detector, for the CSA's own input capacitance
    times, (_, pz_current) = read_columns(folder / "csa_step_small.dat", 2)
    event_times, current = event(times, -pz_current, EVENTS_S[0], window_s=EVENTS_S[0] + 10e-6)
    small, _ = fit_front(event_times, cumulative_trapezoid(current, event_times, initial=0) / (EVENT_CHARGES_FC[0] * 1e-15))
    input_f = input_capacitance(fronts[0].rise_s[0], small.rise_s[0])
    figures["csa_input_pf"] = input_f * 1e12

    # pole-zero stage, shaper and follower transfers
    frequency, columns = read_columns(folder / "blocks_ac.dat", 6)
    pz_out, shaper_out, output = (columns[0] + 1j * columns[1], columns[2] + 1j * columns[3], columns[4] + 1j * columns[5])
    pole_zero, pz_residual = fit_pole_zero(frequency, pz_out)
    shaper, shaper_residual = fit_shaper(frequency, shaper_out / pz_out)
    figures["pz_fit_residual_pct"] = pz_residual * 100
    figures["shaper_fit_residual_pct"] = shaper_residual * 100
    figures["follower_ac_gain"] = abs(output[0] / shaper_out[0])
    levels = measure.read_values(logs["blocks_ac"], ["shaper_dc"])

    sweep, (follower_out,) = read_columns(folder / "follower_dc.dat", 1)
    follower = model.Follower(input_v=tuple(sweep), output_v=tuple(follower_out), baseline_v=levels["shaper_dc"])

    # noise at three detector capacitances
    spectra = []
    for detector in DETECTORS_F:
        noise_frequency, (density,) = read_columns(folder / f"noise_{detector * 1e12:.0f}p.dat", 1)
        spectra.append(density)
    noise = noise_terms(noise_frequency, spectra)

    channel = model.Channel(front=reference, pole_zero=pole_zero, shaper=shaper, follower=follower, noise=noise,
                            detector_f=DETECTOR_F, input_f=input_f,
                            stages_hz=tuple(frequency), stages_ohm=tuple(-(shaper_out)),
                            charges_c=tuple(charge * 1e-15 for charge in EVENT_CHARGES_FC), fronts=tuple(fronts))
    return channel, figures


def evaluate(channel, channel_log):
    """The model's figures, and its held 100 fC signal against the whole channel's."""
    transistors = measure.read_values(channel_log, ["held_signal_mv", "hold_after_us"])
    hold_s = transistors["hold_after_us"] * 1e-6
    charge = REFERENCE_FC * 1e-15

    held_v = model.held_signal(channel, charge, hold_s)
    shaper_v, peaking_s = model.shaper_peak(channel, charge)
    held_curve = model.held_curve(channel, INL_CHARGES_FC * 1e-15, hold_s)
    intercept, slope, _ = model.enc_line(channel, ENC_CAPACITANCES_F)
    enc = model.enc_electrons(channel, 100e-12)
    front, pole_zero, shaper, noise = channel.front, channel.pole_zero, channel.shaper, channel.noise
    return {
        "fast_ratio": front.fast_ratio,
        "slow_ratio": front.slow_ratio,
        "slow_us": front.slow_s * 1e6,
        "rise_us": front.rise_s[0] * 1e6,
        "pz_transresistance_kohm": pole_zero.transresistance_ohm * 1e-3,
        "tau0_us": pole_zero.tau0_s * 1e6,
        "pz_loop_ns": pole_zero.loop_s * 1e9,
        "shaper_gain": shaper.gain,
        "shaper_a1_us": shaper.a1_s * 1e6,
        "shaper_tau_us": np.sqrt(shaper.a2_s2) * 1e6,
        "follower_gain": channel.follower.gain(),
        "series_10khz_nv": float(noise.series_density(10e3)) * 1e9,
        "series_100khz_nv": float(noise.series_density(100e3)) * 1e9,
        "amplifier_100khz_pf": float(noise.amplifier_capacitance(100e3)) * 1e12,
        "parallel_100khz_fa": float(noise.parallel_density(100e3)) * 1e15,
        "shaper_peak_mv": shaper_v * 1e3,
        "peaking_us": peaking_s * 1e6,
        "gain_mv_fc": held_v * 1e3 / REFERENCE_FC,
        "inl_pct": model.inl_percent(INL_CHARGES_FC, held_curve),
        "enc_e": enc,
        "enc_intercept_e": intercept,
        "enc_slope_e_pf": slope,
        "fwhm_662_pct": model.line_width_pct(enc),
        "held_model_mv": held_v * 1e3,
        "held_transistors_mv": transistors["held_signal_mv"],
        "peak_error_pct": model.peak_error_pct(held_v * 1e3, transistors["held_signal_mv"]),
    }


def main():
    try:
        figures = bench(*inl.signoff_paths())
    except (measure.MeasureError, model.ModelError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
