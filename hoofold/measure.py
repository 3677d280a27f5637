"""Static and dynamic figures of converter records: histogram, transitions, DNL, INL, SNDR, SFDR."""

import numpy as np

CODES = 64


class MeasureError(ValueError):
    pass


def _codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("the record holds no codes")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= CODES:
        raise MeasureError(f"codes must be whole numbers from 0 to {CODES - 1}")
    return codes


def histogram(codes):
    return np.bincount(_codes(codes), minlength=CODES)


def ramp_transitions(codes, first, last):
    """Transition levels 1 to 63 of a linear ramp sampled evenly from first to last (volts).

    Each sample stands for an equal slice of the ramp, so the level of transition k is where
    the count of samples below code k ends."""
    codes = _codes(codes)
    if not last > first:
        raise MeasureError("the ramp must rise: last must exceed first")
    below = np.cumsum(histogram(codes))[:-1]
    step = (last - first) / (codes.size - 1)
    return first - step / 2 + step * below


def sweep_transitions(inputs, codes):
    """Transition levels of a DC sweep: midway between the last input below code k and the first at or above it."""
    inputs, codes = np.asarray(inputs, float), _codes(codes)
    if inputs.shape != codes.shape:
        raise MeasureError("a sweep needs one input per code")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("sweep inputs must rise")
    levels = np.full(CODES - 1, np.nan)
    for k in range(1, CODES):
        above = np.nonzero(codes >= k)[0]
        if above.size and above[0] > 0:
            levels[k - 1] = (inputs[above[0] - 1] + inputs[above[0]]) / 2
    return levels



def zero_crossing(inputs, values, near):
    """The input at which values crosses zero, by linear interpolation, taking the crossing nearest
    to near where there are several."""
    inputs, values = np.asarray(inputs, float), np.asarray(values, float)
    if inputs.ndim != 1 or inputs.shape != values.shape or inputs.size < 2:
        raise MeasureError("a crossing needs two equal series of at least two points")
    if not (np.isfinite(inputs).all() and np.isfinite(values).all()):
        raise MeasureError("the series hold a value that is not a number")
    sign = np.signbit(values)
    changes = np.nonzero(sign[:-1] != sign[1:])[0]
    if changes.size == 0:
        raise MeasureError("the values never cross zero")
    first, second = values[changes], values[changes + 1]
    found = inputs[changes] + (inputs[changes + 1] - inputs[changes]) * first / (first - second)
    return float(found[np.argmin(np.abs(found - near))])

def _levels(levels):
    levels = np.asarray(levels, float)
    if levels.shape != (CODES - 1,):
        raise MeasureError(f"expected {CODES - 1} transition levels, got {levels.size}")
    if np.isnan(levels).any():
        missing = np.nonzero(np.isnan(levels))[0] + 1
        raise MeasureError(f"transitions never crossed: {missing.tolist()}")
    return levels


def dnl(levels):
    """DNL of codes 1 to 62 in LSB, against the mean code width."""
    levels = _levels(levels)
    widths = np.diff(levels)
    return widths / widths.mean() - 1


def inl(levels, line="fit"):
    """INL of transitions 1 to 63 in LSB, against the least-squares line ("fit") or the endpoints ("endpoint")."""
    levels = _levels(levels)
    index = np.arange(1, CODES)
    if line == "fit":
        slope, offset = np.polyfit(index, levels, 1)
    elif line == "endpoint":
        slope = (levels[-1] - levels[0]) / (CODES - 2)
        offset = levels[0] - slope
    else:
        raise MeasureError(f"unknown line {line!r}: use fit or endpoint")
    return (levels - (slope * index + offset)) / slope


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))])


def spectrum_figures(samples, cycles=None):
    """SNDR and SFDR in dB of a coherent record. The signal is the largest bin unless cycles names it."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or samples.size < 16:
        raise MeasureError("a spectrum needs a record of at least 16 samples")
    if not np.isfinite(samples).all():
        raise MeasureError("the record holds a value that is not a number")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0
    signal = int(cycles) if cycles is not None else int(np.argmax(power))
    if not 0 < signal < power.size:
        raise MeasureError(f"signal bin {signal} lies outside the record")
    rest = np.delete(power, signal)
    if power[signal] == 0:
        raise MeasureError("the record holds no signal")
    sndr = 10 * np.log10(power[signal] / max(rest.sum(), 1e-300))
    sfdr = 10 * np.log10(power[signal] / max(rest.max(), 1e-300))
    return sndr, sfdr
