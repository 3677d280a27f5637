"""The converter's equations: folder curves, ring interpolation, trim, comparators and hold."""

import numpy as np

from .. import encoder, measure
from .parameters import COMPARATORS, FOLDER_PAIRS, LSB_MV, PAIRS, TRIMMED, ParameterError, pair_tap_mv

TRANSITIONS = 63
START_CODE = 8

# Comparator i sees crossings (i + 4) mod 32 and 32 later, and crossing j lies at -400 + 12.5 j mV.
CROSSING_COMPARATOR = (np.arange(2 * COMPARATORS) + 28) % COMPARATORS
IDEAL_CROSSING_MV = -400.0 + LSB_MV * np.arange(2 * COMPARATORS)
SEARCH_WINDOW_MV = 40.0


class ModelError(RuntimeError):
    pass


def _vector(values, length, name):
    if values is None:
        return np.zeros(length)
    array = np.asarray(values, float)
    if array.shape != (length,) or not np.isfinite(array).all():
        raise ParameterError(f"{name} must be {length} finite numbers, got shape {array.shape}")
    return array


def folder_curves(parameters, pair_shift_mv):
    """The four folder outputs in mV on the parameter grid, each pair's crossing moved up by its
    shift. Near a pair's tap only that pair moves its folder, because the folder's other pairs
    lie 400 mV away and are switched fully."""
    grid = np.asarray(parameters["grid_mv"], float)
    nominal = np.asarray(parameters["folder_mv"], float)
    curves = np.empty_like(nominal)
    for folder, pairs in enumerate(FOLDER_PAIRS):
        taps = np.array([pair_tap_mv(pair) for pair in pairs])
        nearest = np.argmin(np.abs(grid[:, None] - taps[None, :]), axis=1)
        shift = np.asarray(pair_shift_mv)[np.array(pairs)][nearest]
        curves[folder] = np.interp(grid - shift, grid, nominal[folder])
    return curves


def ring_differences(parameters, curves):
    """TP i - TN i of the 32 taps on the grid: each tap divides its segment between folder node 8f
    and the next, and the last segment ends on the inverted F0."""
    weights = np.asarray(parameters["ring_weights"], float)
    nodes = np.vstack([curves, -curves[:1]])
    segment = np.arange(COMPARATORS) // 8
    return (1 - weights)[:, None] * nodes[segment] + weights[:, None] * nodes[segment + 1]


def crossings_mv(parameters, pair_shift_mv, comparator_offset_mv, crossings=None):
    """Input levels in mV of the given crossings (default all 64), each nearest its ideal place.
    A crossing that is not found within the window comes back as NaN."""
    grid = np.asarray(parameters["grid_mv"], float)
    ring = ring_differences(parameters, folder_curves(parameters, pair_shift_mv))
    ring = ring - np.asarray(comparator_offset_mv)[:, None]
    crossings = np.arange(2 * COMPARATORS) if crossings is None else np.atleast_1d(crossings)
    found = np.full(crossings.size, np.nan)
    for index, crossing in enumerate(crossings):
        ideal = IDEAL_CROSSING_MV[crossing]
        window = (grid >= ideal - SEARCH_WINDOW_MV) & (grid <= ideal + SEARCH_WINDOW_MV)
        x, y = grid[window], ring[CROSSING_COMPARATOR[crossing], window]
        change = np.nonzero(np.signbit(y[:-1]) != np.signbit(y[1:]))[0]
        if change.size == 0:
            continue
        levels = x[change] + (x[change + 1] - x[change]) * y[change] / (y[change] - y[change + 1])
        found[index] = levels[np.argmin(np.abs(levels - ideal))]
    return found


def trim_shift(parameters, codes):
    """Input-referred move of a trimmed crossing at each code against code 8."""
    shift = np.asarray(parameters["trim_shift_mv"], float)
    return shift[np.asarray(codes, int)]


def pair_shifts(parameters, preamp_offset_mv, codes):
    """Crossing shift of each of the ten pairs: its own offset, plus the trim of P0 to P7."""
    shifts = _vector(preamp_offset_mv, len(PAIRS), "preamp offsets").copy()
    codes = np.asarray(START_CODE * np.ones(TRIMMED, int) if codes is None else codes)
    if codes.shape != (TRIMMED,) or np.any(codes < 0) or np.any(codes > 15) or np.any(codes != np.round(codes)):
        raise ParameterError(f"trim codes must be 8 whole numbers from 0 to 15, got {codes!r}")
    shifts[1:1 + TRIMMED] += trim_shift(parameters, codes.astype(int))
    return shifts


def transitions_mv(parameters, preamp_offset_mv, comparator_offset_mv, codes):
    """The 63 DC transition levels in mV at the converter's input, without noise or hold dynamics.

    preamp_offset_mv holds the input-referred offsets of E0, P0 to P7 and E1 at code 8, as
    deviations from the nominal chain, whose own offset is already in the folder curves. A
    comparator offset is at the comparator's input, and a positive one means the comparator
    needs that much positive ring difference (TP - TN) before it flips."""
    shifts = pair_shifts(parameters, preamp_offset_mv, codes)
    offsets = _vector(comparator_offset_mv, COMPARATORS, "comparator offsets")
    return crossings_mv(parameters, shifts, offsets, np.arange(1, TRANSITIONS + 1))


def search(parameters, preamp_offset_mv, comparator_offset_mv, rng=None):
    """Trim codes and saturation flags of P0 to P7 as the sequencer finds them. Each search starts
    at code 8 with the calibration tap held, keeps the lowest code that puts the crossing at or
    above the held tap, and stops at code 0 or 15 with a flag. The tap is held through the
    calibration path, whose sample lies trim_offset_mv (input-referred) from the sample that
    the external path takes of the same level. With rng, every decision carries the
    comparator's noise."""
    offsets = _vector(comparator_offset_mv, COMPARATORS, "comparator offsets")
    shifts = pair_shifts(parameters, preamp_offset_mv, None)
    nodes = 4 + 8 * np.arange(TRIMMED)
    at_start = crossings_mv(parameters, shifts, offsets, nodes)
    if np.isnan(at_start).any():
        missing = [f"P{k}" for k in np.nonzero(np.isnan(at_start))[0]]
        raise ModelError(f"no crossing at code 8 for {', '.join(missing)}")
    noise = float(parameters["comparator_noise_mv"])
    held_offsets = _vector(parameters["trim_offset_mv"], TRIMMED, "trim-mode sample offsets")
    codes, flags = np.full(TRIMMED, START_CODE), np.zeros(TRIMMED, int)
    for k in range(TRIMMED):
        tap = pair_tap_mv(k + 1) + held_offsets[k]
        slope = _node_slope(parameters, shifts, k)

        def above(code):
            crossing = at_start[k] + trim_shift(parameters, code)
            if rng is not None and noise > 0:
                crossing += rng.normal(0, noise) / slope
            return crossing >= tap

        code, going_down = START_CODE, None
        while True:
            decision = above(code)
            if going_down is None:
                going_down = decision
            if going_down and decision:
                if code == 0:
                    flags[k] = 1
                    break
                code -= 1
            elif going_down:
                code += 1
                break
            elif decision:
                break
            elif code == 15:
                flags[k] = 1
                break
            else:
                code += 1
        codes[k] = code
    return codes, flags


def _node_slope(parameters, shifts, k):
    """Slope of the folder output at the crossing of Pk, in mV of ring difference per mV of input."""
    grid = np.asarray(parameters["grid_mv"], float)
    curve = folder_curves(parameters, shifts)[k % 4]
    tap = pair_tap_mv(k + 1)
    slope = abs(np.interp(tap + 1, grid, curve) - np.interp(tap - 1, grid, curve)) / 2
    return max(slope, 1e-6)


def ring_slopes(parameters):
    """Slope of each comparator's ring difference at its transitions, nominal curves, in V/V."""
    grid = np.asarray(parameters["grid_mv"], float)
    ring = ring_differences(parameters, folder_curves(parameters, np.zeros(len(PAIRS))))
    slopes = np.gradient(ring, grid, axis=1)
    return np.array([abs(np.interp(IDEAL_CROSSING_MV[j], grid, slopes[CROSSING_COMPARATOR[j]]))
                     for j in range(1, TRANSITIONS + 1)])


# hold

def held_sine(parameters, amplitude_mv, frequency_hz, times_s, phase=0.0):
    """Held differential samples of a sine taken at the given instants: the track phase is a
    first-order low pass of time constant tau, then a static third-order term sized and signed
    from the hold's HD3 at the amplitude it was measured at."""
    omega = 2 * np.pi * frequency_hz
    tau = float(parameters["hold_tau_ps"]) * 1e-12
    gain = 1 / np.sqrt(1 + (omega * tau) ** 2)
    held = amplitude_mv * gain * np.sin(omega * np.asarray(times_s) + phase - np.arctan(omega * tau))
    return distort(parameters, held)


def distort(parameters, held_mv):
    """y = x + s a x^3. The cubic also moves the fundamental by 3 s a A^2 / 4, so a is solved from
    HD3 against the fundamental as measured."""
    sign = float(parameters["hold_cubic_sign"])
    ratio = 10 ** (float(parameters["hold_hd3_dbc"]) / 20)
    third = 4 * ratio / (1 - 3 * sign * ratio) / float(parameters["hold_hd3_amplitude_mv"]) ** 2
    return held_mv + sign * third * held_mv ** 3


def settle(parameters, held_mv, previous_mv=None):
    """What the comparators see of each sample: the chain has not yet settled the last part of the
    step from the previous sample. The residue measured after the step from each side is taken in
    full for larger steps and in proportion for smaller ones."""
    held_mv = np.asarray(held_mv, float)
    previous = np.concatenate(([held_mv[0] if previous_mv is None else previous_mv], held_mv[:-1]))
    step = held_mv - previous
    rising = step > 0
    residue = np.where(rising,
                       float(parameters["settling_from_low_mv"]) * np.minimum(1, step / float(parameters["settling_step_low_mv"])),
                       float(parameters["settling_from_high_mv"]) * np.minimum(1, -step / float(parameters["settling_step_high_mv"])))
    return held_mv - np.sign(step) * residue


# conversion

def convert(parameters, samples_mv, preamp_offset_mv=None, comparator_offset_mv=None, codes=None, rng=None,
            settling=True):
    """Output codes of held samples (mV at the hold nodes, input-referred). The comparators decide on
    the ring differences, with noise when rng is given, and the read channel's encoder makes the code.
    The coarse bit is taken as ideal, which the encoder allows for any offset below 200 mV."""
    samples = np.asarray(samples_mv, float)
    if samples.ndim != 1 or samples.size == 0 or not np.isfinite(samples).all():
        raise ParameterError("samples must be a non-empty series of finite numbers")
    seen = settle(parameters, samples) if settling else samples
    grid = np.asarray(parameters["grid_mv"], float)
    if seen.min() < grid[0] or seen.max() > grid[-1]:
        raise ParameterError(f"samples reach beyond the model's curves ({grid[0]:.0f} to {grid[-1]:.0f} mV)")
    shifts = pair_shifts(parameters, preamp_offset_mv, codes)
    offsets = _vector(comparator_offset_mv, COMPARATORS, "comparator offsets")
    ring = ring_differences(parameters, folder_curves(parameters, shifts))
    levels = np.array([np.interp(seen, grid, ring[i]) for i in range(COMPARATORS)]).T
    threshold = offsets[None, :]
    noise = float(parameters["comparator_noise_mv"])
    if rng is not None and noise > 0:
        threshold = threshold + rng.normal(0, noise, levels.shape)
    fine = (levels > threshold).astype(np.uint8)
    coarse = (seen > 0).astype(np.uint8)
    return encoder.encode(fine, coarse)


# mismatch draws

def draw(parameters, rng):
    """One mismatch draw: offsets of E0, P0 to P7, E1 (input-referred) and of the 32 comparators."""
    sigma = np.full(len(PAIRS), float(parameters["chain_sigma_mv"]))
    sigma[[0, -1]] = float(parameters["edge_sigma_mv"])
    return rng.normal(0, 1, len(PAIRS)) * sigma, rng.normal(0, float(parameters["comparator_sigma_mv"]), COMPARATORS)


def linearity(levels):
    """Worst DNL, worst INL against the least-squares line and against the endpoints, in LSB."""
    if np.isnan(levels).any():
        return {"dnl": np.inf, "inl": np.inf, "inl_endpoint": np.inf}
    return {"dnl": measure.worst(measure.dnl(levels)), "inl": measure.worst(measure.inl(levels)),
            "inl_endpoint": measure.worst(measure.inl(levels, "endpoint"))}


def linearity_yield(parameters, draws=200, seed=1, limit_lsb=0.5):
    """Share of mismatch draws whose DNL and INL (least-squares line) stay within the limit after trim."""
    rng = np.random.default_rng(seed)
    results = []
    for _ in range(draws):
        preamp, comparator = draw(parameters, rng)
        codes, flags = search(parameters, preamp, comparator, rng)
        figures = linearity(transitions_mv(parameters, preamp, comparator, codes))
        figures["saturated"] = int(flags.sum())
        results.append(figures)
    passed = [abs(r["dnl"]) <= limit_lsb and abs(r["inl"]) <= limit_lsb for r in results]
    return 100.0 * np.mean(passed), results


# spectra

SAMPLE_RATE = 250e6


def sine_record(parameters, samples, cycles, amplitude_mv, preamp_offset_mv=None, comparator_offset_mv=None,
                codes=None, rng=None, phase=0.3, start_s=0.0):
    """Codes of a coherent sine of the given cycles in the record, through hold, settling and comparators."""
    times = start_s + np.arange(samples) / SAMPLE_RATE
    frequency = cycles * SAMPLE_RATE / samples
    held = held_sine(parameters, amplitude_mv, frequency, times, phase)
    return convert(parameters, held, preamp_offset_mv, comparator_offset_mv, codes, rng)


def spectrum(codes, cycles):
    return measure.spectrum_figures(np.asarray(codes, float) - 31.5, cycles)
