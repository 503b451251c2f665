# ------------------------------------------------------------------
# model.py  behavioural model of the channel: gain, INL and noise
# ------------------------------------------------------------------
"""The channel as a chain of linear blocks with measured parameters.

An input charge Q drives the pole-zero node with the current

    I_pz(s) = Q [ N_f / ((1 + s tau_1)(1 + s tau_2)) + N_s / (1 + s tau_s) ]

which is the CSA's charge passed on N times through Cpz and the Mz
stacks: a fast part through the CSA's rise and a slow residual of the
pole-zero cancellation. The rise tau_1 scales with the capacitance at the
CSA input, C_det + C_in. The pole-zero stage turns it into a voltage,

    Z(s) = R_pz / ((1 + s tau_0)(1 + s tau_loop)),

the Sallen-Key shaper adds the double pole of the CR-RC2 shape,

    H(s) = G_sk / ((1 + a_1 s + a_2 s^2)(1 + s tau_sk)),

and the sample-and-hold follower passes the shaper's swing with its
measured DC transfer. The peaking-time code tau_trim[2:0] scales Rfb, R1
and R2, so each code has its own measured Z(s), H(s) and shaper
baseline, while the front does not depend on it.

The noise at the input, for a detector capacitance C, is

    i_n^2(f, C) = 2 q I_leak + alpha(f) + beta(f) C + gamma(f) C^2

which for a plain charge amplifier is i_p^2 + (2 pi f)^2 e_n^2 (C + C_a)^2,
with the parallel density i_p of the feedback, the replicas and the
pedestal current, and the series density e_n of the input array, the
fold and the later stages referred to the input. The three spectra come
from runs at three capacitances, so correlated sources (the bias line
shared by Mf and the Mz stacks) are kept. The output noise is i_n^2
through the front's current transfer and the measured transfers of the
pole-zero stage and the shaper, and so

    ENC^2(C) = ENC_0^2 + k_1 C + k_2 C^2.
"""

import dataclasses
import math

import numpy as np
from scipy import integrate, signal

ELECTRON = 1.602176634e-19
PULSE_S = 10e-9
EDGE_S = 1e-9


class ModelError(ValueError):
    """Parameters or a request that the model can't evaluate."""


def _positive(name, value):
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return number


# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Front:
    """Charge amplifier and pole-zero network, as seen at the pz node."""
    fast_ratio: float
    rise_s: tuple
    slow_ratio: float
    slow_s: float

    def __post_init__(self):
        _positive("fast_ratio", self.fast_ratio)
        if len(self.rise_s) != 2:
            raise ModelError("the CSA rise has two time constants")
        for value in self.rise_s:
            _positive("rise_s", value)
        _positive("slow_s", self.slow_s)
        if not math.isfinite(self.slow_ratio):
            raise ModelError(f"slow_ratio must be finite, not {self.slow_ratio!r}")


class _Positive:
    """A parameter set whose every field must be a positive number."""

    def __post_init__(self):
        for field in dataclasses.fields(self):
            _positive(field.name, getattr(self, field.name))


@dataclasses.dataclass(frozen=True)
class PoleZero(_Positive):
    transresistance_ohm: float
    tau0_s: float
    loop_s: float


@dataclasses.dataclass(frozen=True)
class Shaper(_Positive):
    gain: float
    a1_s: float
    a2_s2: float
    extra_s: float


@dataclasses.dataclass(frozen=True)
class Trim:
    """Pole-zero stage, shaper and shaper baseline at one tau_trim code."""
    pole_zero: PoleZero
    shaper: Shaper
    baseline_v: float

    def __post_init__(self):
        if not math.isfinite(self.baseline_v):
            raise ModelError(f"the baseline must be finite, not {self.baseline_v!r}")


@dataclasses.dataclass(frozen=True)
class Follower:
    """DC transfer of the sample-and-hold and follower, in track mode."""
    input_v: tuple
    output_v: tuple
    baseline_v: float

    def __post_init__(self):
        inputs = np.asarray(self.input_v, float)
        outputs = np.asarray(self.output_v, float)
        if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 3:
            raise ModelError("the follower transfer needs matching input and output sweeps of three points or more")
        if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
            raise ModelError("the follower transfer holds a value that is not finite")
        if np.any(np.diff(inputs) <= 0):
            raise ModelError("the follower sweep must rise")
        if not inputs[0] <= self.baseline_v <= inputs[-1]:
            raise ModelError(f"the baseline {self.baseline_v} V lies outside the follower sweep")

    def output(self, level_v):
        level_v = np.asarray(level_v, float)
        if np.any(level_v > self.input_v[-1]) or np.any(level_v < self.input_v[0]):
            raise ModelError("a level lies outside the follower sweep")
        return np.interp(level_v, self.input_v, self.output_v)

    def gain(self):
        """Small-signal slope at the baseline."""
        step = 0.01
        return float((self.output(self.baseline_v + step) - self.output(self.baseline_v - step)) / (2 * step))


@dataclasses.dataclass(frozen=True)
class Noise:
    """Input noise spectra, A^2/Hz, as constant, linear and square terms in the detector capacitance."""
    frequency_hz: tuple
    alpha_a2: tuple
    beta_a2_per_f: tuple
    gamma_a2_per_f2: tuple
    leakage_a: float = 2e-9

    def __post_init__(self):
        arrays = [np.asarray(getattr(self, name), float)
                  for name in ("frequency_hz", "alpha_a2", "beta_a2_per_f", "gamma_a2_per_f2")]
        if arrays[0].ndim != 1 or len(arrays[0]) < 3 or any(array.shape != arrays[0].shape for array in arrays):
            raise ModelError("the noise spectra need one frequency grid of three points or more")
        if not all(np.all(np.isfinite(array)) for array in arrays):
            raise ModelError("a noise spectrum holds a value that is not finite")
        if np.any(np.diff(arrays[0]) <= 0) or arrays[0][0] <= 0:
            raise ModelError("the noise frequencies must be positive and rise")
        if not math.isfinite(self.leakage_a) or self.leakage_a < 0:
            raise ModelError(f"the leakage must be zero or positive, not {self.leakage_a!r}")

    def _at(self, name, frequency_hz):
        frequency_hz = np.asarray(frequency_hz, float)
        if np.any(frequency_hz < self.frequency_hz[0]) or np.any(frequency_hz > self.frequency_hz[-1]):
            raise ModelError("a frequency lies outside the noise spectra")
        return np.interp(np.log(frequency_hz), np.log(self.frequency_hz), getattr(self, name))

    def input_density(self, frequency_hz, detector_f):
        """Equivalent noise current at the input, A^2/Hz."""
        amplifier = (self._at("alpha_a2", frequency_hz) + self._at("beta_a2_per_f", frequency_hz) * detector_f
                     + self._at("gamma_a2_per_f2", frequency_hz) * detector_f ** 2)
        return 2 * ELECTRON * self.leakage_a + amplifier

    def series_density(self, frequency_hz):
        """e_n, V/rtHz."""
        gamma = self._at("gamma_a2_per_f2", frequency_hz)
        return np.sqrt(np.maximum(gamma, 0)) / (2 * np.pi * np.asarray(frequency_hz, float))

    def amplifier_capacitance(self, frequency_hz):
        """C_a, F."""
        return self._at("beta_a2_per_f", frequency_hz) / (2 * self._at("gamma_a2_per_f2", frequency_hz))

    def parallel_density(self, frequency_hz):
        """i_p of the amplifier, without the leakage, A/rtHz."""
        alpha, beta, gamma = (self._at(name, frequency_hz) for name in ("alpha_a2", "beta_a2_per_f", "gamma_a2_per_f2"))
        return np.sqrt(np.maximum(alpha - beta ** 2 / (4 * gamma), 0))


@dataclasses.dataclass(frozen=True)
class Channel:
    front: Front
    pole_zero: PoleZero
    shaper: Shaper
    follower: Follower
    noise: Noise
    # detector of the fitted front, and the CSA's own input capacitance
    detector_f: float = 100e-12
    input_f: float = 0.0
    # measured transfer of the pole-zero stage and the shaper, pz current to shaper output
    stages_hz: tuple = ()
    stages_ohm: tuple = ()
    # front parameters at each charge, for the gain against charge
    charges_c: tuple = ()
    fronts: tuple = ()
    # Trim at each tau_trim code, indexed by the code
    trims: tuple = ()


# ------------------------------------------------------------------
# Transfer and pulse
# ------------------------------------------------------------------

def _polynomial(*factors):
    result = np.array([1.0])
    for factor in factors:
        result = np.polymul(result, factor)
    return result


def shaper_transfer(channel):
    """(numerator, denominator) from the pz current (A) to the shaper output (V)."""
    front, pz, shaper = channel.front, channel.pole_zero, channel.shaper
    rise = _polynomial([front.rise_s[0], 1], [front.rise_s[1], 1])
    slow = np.array([front.slow_s, 1.0])
    numerator = np.polyadd(front.fast_ratio * slow, front.slow_ratio * rise) * pz.transresistance_ohm * shaper.gain
    denominator = _polynomial(rise, slow, [pz.tau0_s, 1], [pz.loop_s, 1],
                              [shaper.a2_s2, shaper.a1_s, 1], [shaper.extra_s, 1])
    return np.trim_zeros(numerator, "f"), denominator


def with_front(channel, front):
    return dataclasses.replace(channel, front=front)


def shaper_pulse(channel, times_s, charge_c):
    """Shaper output above its baseline after a charge in 10 ns with 1 ns edges, starting at time 0."""
    times_s = np.asarray(times_s, float)
    if times_s.ndim != 1 or len(times_s) < 2 or np.any(np.diff(times_s) <= 0) or times_s[0] != 0:
        raise ModelError("the times must rise from 0")
    numerator, denominator = (in_microseconds(polynomial) for polynomial in shaper_transfer(channel))
    current = charge_c / (PULSE_S) * np.interp(times_s, [0, EDGE_S, PULSE_S, PULSE_S + EDGE_S], [0, 1, 1, 0])
    _, output, _ = signal.lsim((numerator, denominator), current, times_s * 1e6)
    return output


def in_microseconds(polynomial):
    """Coefficients of a polynomial in s for s in rad/us, so that lsim works on numbers near 1."""
    order = len(polynomial) - 1
    return np.asarray(polynomial, float) * 1e6 ** np.arange(order, -1, -1)


def held_signal(channel, charge_c, hold_s, step_s=2e-9):
    """Held output above the held baseline for a charge, read at hold_s after the charge starts."""
    hold_s = _positive("hold_s", hold_s)
    times = np.arange(0, hold_s + step_s / 2, step_s)
    swing = np.interp(hold_s, times, shaper_pulse(channel, times, charge_c))
    baseline = channel.follower.baseline_v
    return float(channel.follower.output(baseline + swing) - channel.follower.output(baseline))


def shaper_peak(channel, charge_c, window_s=12e-6, step_s=2e-9):
    """(peak voltage, peaking time) of the shaper output for a charge."""
    times = np.arange(0, window_s, step_s)
    pulse = shaper_pulse(channel, times, charge_c)
    index = int(np.argmax(pulse))
    if index == len(times) - 1:
        raise ModelError("the pulse is still rising at the end of its window")
    return float(pulse[index]), float(times[index])


def peak_error_pct(model_v, transistor_v):
    """Model against transistors, in percent of the transistors' figure, as a magnitude."""
    if not math.isfinite(model_v) or not math.isfinite(transistor_v) or transistor_v == 0:
        raise ModelError("the peaks to compare must be finite and the transistors' must not be zero")
    return abs(model_v - transistor_v) / abs(transistor_v) * 100


# ------------------------------------------------------------------
# Peaking-time trim
# ------------------------------------------------------------------

def at_code(channel, code):
    """The channel with the pole-zero stage, shaper and baseline of a tau_trim code.

    The measured transfer of the stages is dropped, because the noise is
    known at the untrimmed code only, and an ENC at the code then fails.
    """
    if not isinstance(code, (int, np.integer)) or not 0 <= code < len(channel.trims):
        raise ModelError(f"the channel has no Trim for code {code!r}, only for codes 0 to {len(channel.trims) - 1}")
    trim = channel.trims[code]
    return dataclasses.replace(channel, pole_zero=trim.pole_zero, shaper=trim.shaper,
                               follower=dataclasses.replace(channel.follower, baseline_v=trim.baseline_v),
                               stages_hz=(), stages_ohm=())


def peaking_times(channel, charge_c):
    """Peaking time of the shaper output at each tau_trim code."""
    if not channel.trims:
        raise ModelError("the channel has no Trim for any code")
    return [shaper_peak(at_code(channel, code), charge_c)[1] for code in range(len(channel.trims))]


# ------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------

def front_at(channel, charge_c):
    """Front parameters at a charge, linear between the measured charges and held beyond them."""
    if len(channel.fronts) < 2 or len(channel.fronts) != len(channel.charges_c):
        raise ModelError("the gain against charge needs front parameters at two charges or more")
    charges = np.asarray(channel.charges_c, float)
    if np.any(np.diff(charges) <= 0):
        raise ModelError("the charges of the front parameters must rise")

    def value(get):
        return float(np.interp(charge_c, charges, [get(front) for front in channel.fronts]))

    return Front(fast_ratio=value(lambda f: f.fast_ratio),
                 rise_s=(value(lambda f: f.rise_s[0]), value(lambda f: f.rise_s[1])),
                 slow_ratio=value(lambda f: f.slow_ratio),
                 slow_s=value(lambda f: f.slow_s))


def held_curve(channel, charges_c, hold_s):
    """Held signal at each charge, with the front's parameters at that charge."""
    return np.array([held_signal(with_front(channel, front_at(channel, charge)), charge, hold_s)
                     for charge in charges_c])


def inl_percent(charges, outputs):
    """Largest deviation from the least-squares line, in percent of the fitted full-scale swing."""
    charges = np.asarray(charges, float)
    outputs = np.asarray(outputs, float)
    if charges.shape != outputs.shape or len(np.unique(charges)) < 3:
        raise ModelError("a linearity fit needs outputs at three different charges or more")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(outputs))):
        raise ModelError("a charge or an output is not finite")
    slope, offset = np.polyfit(charges, outputs, 1)
    span = slope * (charges.max() - charges.min())
    if span == 0:
        raise ModelError("the outputs do not change with the charge")
    return float(np.max(np.abs(outputs - (slope * charges + offset))) / abs(span) * 100)


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def at_detector(channel, detector_f):
    """The channel with its CSA rise scaled to another detector capacitance."""
    if not math.isfinite(detector_f) or detector_f < 0:
        raise ModelError(f"the detector capacitance must be zero or positive, not {detector_f!r}")
    scale = (detector_f + channel.input_f) / (channel.detector_f + channel.input_f)
    if scale <= 0:
        raise ModelError("the CSA's input capacitance leaves no rise at this detector")
    front = channel.front
    return with_front(channel, dataclasses.replace(front, rise_s=(front.rise_s[0] * scale, front.rise_s[1])))


def front_transfer(front, frequency_hz):
    """Pz current per input charge, I_pz(j 2 pi f) / Q."""
    s = 2j * np.pi * np.asarray(frequency_hz, float)
    fast = front.fast_ratio / ((1 + s * front.rise_s[0]) * (1 + s * front.rise_s[1]))
    return fast + front.slow_ratio / (1 + s * front.slow_s)


def noise_transfer(channel, frequency_hz):
    """Input current to shaper output, with the measured transfer of the stages after the CSA."""
    stages_hz = np.asarray(channel.stages_hz, float)
    stages = np.asarray(channel.stages_ohm, complex)
    if stages_hz.ndim != 1 or len(stages_hz) < 3 or stages.shape != stages_hz.shape:
        raise ModelError("the noise needs the measured transfer of the stages after the CSA")
    if frequency_hz[0] < stages_hz[0] or frequency_hz[-1] > stages_hz[-1]:
        raise ModelError("the noise band lies outside the measured transfer")
    position = np.log(frequency_hz)
    measured = np.interp(position, np.log(stages_hz), stages.real) + 1j * np.interp(position, np.log(stages_hz), stages.imag)
    return front_transfer(channel.front, frequency_hz) * measured


def enc_electrons(channel, detector_f):
    """ENC of the shaper output for a detector capacitance, in electrons rms.

    The output noise is the input density through the chain's transfer,
    and the signal of one electron is the peak of the model's pulse.
    """
    channel = at_detector(channel, detector_f)
    frequency_hz = np.asarray(channel.noise.frequency_hz, float)
    density = channel.noise.input_density(frequency_hz, detector_f) * np.abs(noise_transfer(channel, frequency_hz)) ** 2
    noise_v = math.sqrt(integrate.trapezoid(density, frequency_hz))
    peak_v, _ = shaper_peak(channel, ELECTRON)
    return noise_v / peak_v


def enc_line(channel, capacitances_f):
    """(intercept e-, slope e-/pF, ENC at each capacitance) of a straight line through ENC against C_det."""
    capacitances_f = np.asarray(capacitances_f, float)
    if len(np.unique(capacitances_f)) < 2:
        raise ModelError("a line needs two capacitances or more")
    values = np.array([enc_electrons(channel, capacitance) for capacitance in capacitances_f])
    slope, intercept = np.polyfit(capacitances_f * 1e12, values, 1)
    return float(intercept), float(slope), values


# ------------------------------------------------------------------
# Line width of a scintillator
# ------------------------------------------------------------------

def line_width_pct(enc_e, energy_kev=662, yield_per_mev=57000, quantum_efficiency=0.8,
                   apd_gain=50, excess_noise=2.2):
    """FWHM of a line in percent, from photoelectron statistics with the APD's excess noise and the ENC.

    The scintillator's own non-proportionality is not part of it.
    """
    for name, value in (("energy_kev", energy_kev), ("yield_per_mev", yield_per_mev),
                        ("quantum_efficiency", quantum_efficiency), ("apd_gain", apd_gain),
                        ("excess_noise", excess_noise)):
        _positive(name, value)
    if not math.isfinite(enc_e) or enc_e < 0:
        raise ModelError(f"the ENC must be zero or positive, not {enc_e!r}")
    electrons = energy_kev / 1000 * yield_per_mev * quantum_efficiency
    statistics = excess_noise / electrons
    electronics = (enc_e / (electrons * apd_gain)) ** 2
    return 2 * math.sqrt(2 * math.log(2)) * math.sqrt(statistics + electronics) * 100
