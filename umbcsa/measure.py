# ------------------------------------------------------------------
# measure.py  figures computed from bench results
# ------------------------------------------------------------------

import math
import re

import numpy as np

ELECTRON = 1.602176634e-19
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """A bench result that can't give a figure."""


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


# ------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------

def read_values(text, names):
    """The last value printed as 'name = number' for each name; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log has no line for {', '.join(missing)}")
    values = {}
    for name in names:
        if not re.fullmatch(NUMBER, found[name]):
            raise MeasureError(f"{name} is printed as {found[name]!r}, not a number")
        values[name] = _finite(name, found[name])
    return values


# ------------------------------------------------------------------
# Hold timing
# ------------------------------------------------------------------

def nearest_count(peak_s, start_s, period_s, largest=63):
    """The hold_dly count whose hold edge lies nearest the peak, counted from the start edge."""
    peak_s, start_s, period_s = (_finite(name, value) for name, value in
                                 (("peak time", peak_s), ("start time", start_s), ("clock period", period_s)))
    if period_s <= 0:
        raise MeasureError(f"the clock period must be positive, not {period_s}")
    if peak_s < start_s:
        raise MeasureError(f"the peak at {peak_s} s comes before the start edge at {start_s} s")
    count = int(math.floor((peak_s - start_s) / period_s + 0.5))
    if count > largest:
        raise MeasureError(f"the peak lies {count} clock periods after the start, beyond the counter's {largest}")
    return count


# ------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------

def inl_percent(charges, outputs):
    """Largest deviation from the least-squares line, in percent of the fitted full-scale swing."""
    charges = np.array([_finite("charge", value) for value in charges])
    outputs = np.array([_finite("output", value) for value in outputs])
    if len(charges) != len(outputs):
        raise MeasureError(f"{len(charges)} charges but {len(outputs)} outputs")
    if len(charges) < 3 or len(set(charges)) < 3:
        raise MeasureError("a linearity fit needs at least three different charges")
    slope, offset = np.polyfit(charges, outputs, 1)
    span = slope * (charges.max() - charges.min())
    if abs(span) <= 1e-9 * max(np.max(np.abs(outputs)), 1e-30):
        raise MeasureError("the outputs do not change with the charge")
    residual = outputs - (slope * charges + offset)
    return float(np.max(np.abs(residual)) / abs(span) * 100)


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal"}


def noise_by_device(text):
    """{device: rms output noise} of the MOS devices in ngspice's integrated contributions.

    The generators of one device are summed in power, and so are the units of an
    instance array (x1.xmf[3] and x1.xmf[4] are x1.xmf[]).
    """
    power = {}
    for name, value in re.findall(r"(?m)^onoise_total\.(\S+)\s*=\s*(\S+)", text):
        parts = name.split(".")
        if parts[-1].lower() in GENERATORS:
            continue
        if not re.fullmatch(NUMBER, value):
            raise MeasureError(f"the contribution of {name} is printed as {value!r}")
        path = ".".join(part for part in parts if part.lower().startswith("x")) or name
        device = re.sub(r"\[\d+\]", "[]", path)
        power[device] = power.get(device, 0.0) + float(value) ** 2
    if not power:
        raise MeasureError("the log lists no noise contribution of any device")
    return {device: math.sqrt(total) for device, total in power.items()}


def noise_by_resistor(text):
    """{resistor: rms output noise} of the resistors in ngspice's integrated contributions.

    The body and head of one kit resistor are summed in power, and so are the
    units of an instance array. An empty dict means the log lists none.
    """
    power = {}
    for name, value in re.findall(r"(?m)^onoise_total_r\.(\S+)\.(?:rbody|rhead|r0)\s*=\s*(\S+)", text):
        if not re.fullmatch(NUMBER, value):
            raise MeasureError(f"the contribution of {name} is printed as {value!r}")
        device = re.sub(r"\[\d+\]", "[]", name)
        power[device] = power.get(device, 0.0) + float(value) ** 2
    return {device: math.sqrt(total) for device, total in power.items()}


def enc_electrons(noise_v, peak_v, charge_c):
    """Equivalent noise charge from the rms output noise and the peak for a known charge."""
    noise_v, peak_v, charge_c = (_finite(name, value) for name, value in
                                 (("noise", noise_v), ("peak", peak_v), ("charge", charge_c)))
    if noise_v < 0:
        raise MeasureError(f"an rms noise can't be negative: {noise_v}")
    if peak_v == 0 or charge_c == 0:
        raise MeasureError("the gain needs a nonzero peak and charge")
    return noise_v * abs(charge_c) / abs(peak_v) / ELECTRON


# ------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------

def variance_shares(terms, total, tolerance=0.01):
    """{name: (sigma, share)} of terms that add up to total over the samples.

    The share is cov(term, total) / var(total), so the shares add up to one
    and a term that cancels another has a negative share.
    """
    total = np.array([_finite("total", value) for value in total])
    if len(total) < 3:
        raise MeasureError("the shares need three samples or more")
    values = {name: np.array([_finite(name, value) for value in series]) for name, series in terms.items()}
    if not values or any(len(series) != len(total) for series in values.values()):
        raise MeasureError("every term needs one value for each sample")
    if np.max(np.abs(np.sum(list(values.values()), axis=0) - total)) > tolerance:
        raise MeasureError("the terms do not add up to the total")
    variance = np.var(total, ddof=1)
    if variance == 0:
        raise MeasureError("the total does not move over the samples")
    return {name: (float(np.std(series, ddof=1)), float(np.cov(series, total)[0, 1] / variance))
            for name, series in values.items()}

