"""Parameter files of the model: what each block run gave, at one corner."""

import json
from pathlib import Path

import numpy as np

LSB_MV = 12.5
FULL_SCALE_MV = 400.0
PAIRS = ("E0", "P0", "P1", "P2", "P3", "P4", "P5", "P6", "P7", "E1")
TRIMMED = 8
CODES = 16
COMPARATORS = 32

# Pair indices (into PAIRS) of each folder. The tied pairs of F1 and F2 cross nowhere.
FOLDER_PAIRS = ((1, 5, 9), (2, 6), (3, 7), (0, 4, 8))


class ParameterError(ValueError):
    pass


def pair_tap_mv(pair):
    """Tap pair level of a pair: E0 on tap pair 0, Pk on k + 1, E1 on 9."""
    return -450.0 + 100.0 * pair


# Key, kind and length (None for a scalar) of every entry that the model reads.
REQUIRED = {
    "corner": ("text", None),
    "grid_mv": ("array", None),
    "folder_mv": ("array", 4),
    "ring_weights": ("array", COMPARATORS),
    "chain_sigma_mv": ("number", None),
    "edge_sigma_mv": ("number", None),
    "comparator_sigma_mv": ("number", None),
    "trim_shift_mv": ("array", CODES),
    "trim_offset_mv": ("array", TRIMMED),
    "comparator_noise_mv": ("number", None),
    "hold_tau_ps": ("number", None),
    "hold_hd3_dbc": ("number", None),
    "hold_hd3_amplitude_mv": ("number", None),
    "hold_cubic_sign": ("number", None),
    "settling_from_low_mv": ("number", None),
    "settling_from_high_mv": ("number", None),
    "settling_step_low_mv": ("number", None),
    "settling_step_high_mv": ("number", None),
}


def check(parameters, source="parameters"):
    """Raise a ParameterError naming the source and the first missing or malformed key."""
    if not isinstance(parameters, dict):
        raise ParameterError(f"{source}: expected an object of parameters, got {type(parameters).__name__}")
    for key, (kind, length) in REQUIRED.items():
        if key not in parameters:
            raise ParameterError(f"{source}: missing key {key!r}")
        value = parameters[key]
        if kind == "text":
            if not isinstance(value, str):
                raise ParameterError(f"{source}: {key!r} must be text")
            continue
        if kind == "number":
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ParameterError(f"{source}: {key!r} must be a finite number, got {value!r}")
            continue
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise ParameterError(f"{source}: {key!r} must be an array of numbers") from None
        if array.size == 0 or not np.isfinite(array).all():
            raise ParameterError(f"{source}: {key!r} must hold finite numbers")
        if length is not None and array.shape[0] != length:
            raise ParameterError(f"{source}: {key!r} must have {length} entries, has {array.shape[0]}")

    grid = np.asarray(parameters["grid_mv"], float)
    folders = np.asarray(parameters["folder_mv"], float)
    if grid.ndim != 1 or grid.size < 100 or np.any(np.diff(grid) <= 0):
        raise ParameterError(f"{source}: 'grid_mv' must rise and hold at least 100 points")
    if folders.shape != (4, grid.size):
        raise ParameterError(f"{source}: 'folder_mv' must be 4 curves of {grid.size} points, is {folders.shape}")
    if grid[0] > -FULL_SCALE_MV - 50 or grid[-1] < FULL_SCALE_MV + 50:
        raise ParameterError(f"{source}: 'grid_mv' must reach past both edge preamps")
    weights = np.asarray(parameters["ring_weights"], float)
    if np.any(weights < 0) or np.any(weights >= 1):
        raise ParameterError(f"{source}: 'ring_weights' must lie in [0, 1)")
    shift = np.asarray(parameters["trim_shift_mv"], float)
    if np.any(np.diff(shift) <= 0) or shift[8] != 0:
        raise ParameterError(f"{source}: 'trim_shift_mv' must rise with the code and be 0 at code 8")
    for key in ("chain_sigma_mv", "edge_sigma_mv", "comparator_sigma_mv", "comparator_noise_mv", "hold_tau_ps",
                "settling_from_low_mv", "settling_from_high_mv"):
        if parameters[key] < 0:
            raise ParameterError(f"{source}: {key!r} must not be negative")
    if parameters["hold_cubic_sign"] not in (-1, 1):
        raise ParameterError(f"{source}: 'hold_cubic_sign' must be 1 or -1")
    for key in ("hold_hd3_amplitude_mv", "settling_step_low_mv", "settling_step_high_mv"):
        if parameters[key] <= 0:
            raise ParameterError(f"{source}: {key!r} must be positive")
    return parameters


def load(path):
    """Parameters from a JSON file; a missing, garbled or incomplete file raises a ParameterError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read the parameter file {path}: {error.strerror or error}") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"the parameter file {path} is not valid JSON: {error}") from None
    return check(parameters, f"parameter file {path}")


def save(parameters, path):
    check(parameters)
    plain = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in parameters.items()}
    Path(path).write_text(json.dumps(plain, indent=1) + "\n")


def ring_weights_from_lengths(lengths):
    """Weight of the far folder node at each of the 32 taps, from the 32 resistor lengths of one
    side of the ring (TP0-TP1 to TP31-TN0). The taps draw no DC current, so each segment is a
    plain divider between its two folder nodes."""
    lengths = np.asarray(lengths, float)
    if lengths.shape != (COMPARATORS,) or np.any(lengths <= 0):
        raise ParameterError("the ring needs 32 positive resistor lengths")
    weights = np.zeros(COMPARATORS)
    for segment in range(4):
        part = lengths[8 * segment:8 * segment + 8]
        weights[8 * segment:8 * segment + 8] = np.concatenate(([0.0], np.cumsum(part)[:-1])) / part.sum()
    return weights


def ideal_parameters(shape="straight", corner="ideal"):
    """A converter with no error of its own: folders built from pairs that are linear over
    +-100 mV ("straight") or tanh-shaped ("tanh"), an evenly graded ring, a 2.5 mV trim step,
    and no noise, hold or settling error."""
    grid = np.arange(-600.0, 600.0 + 0.125, 0.25)

    def pair_curve(offset):
        x = (grid - offset) / 100.0
        return np.clip(x, -1, 1) if shape == "straight" else np.tanh(1.5 * x)

    # Pair A and C raise OUTP - OUTN with their input, pair B lowers it; a tied pair takes one
    # whole share from OUTP, and F3 is wired with its outputs swapped.
    tap = pair_tap_mv
    folders = np.array([
        pair_curve(tap(1)) - pair_curve(tap(5)) + pair_curve(tap(9)),
        pair_curve(tap(2)) - pair_curve(tap(6)) - 1.0,
        pair_curve(tap(3)) - pair_curve(tap(7)) - 1.0,
        -(pair_curve(tap(0)) - pair_curve(tap(4)) + pair_curve(tap(8))),
    ]) * 200.0
    return {
        "corner": corner, "grid_mv": grid, "folder_mv": folders,
        "ring_weights": ring_weights_from_lengths(np.ones(COMPARATORS)),
        "chain_sigma_mv": 0.0, "edge_sigma_mv": 0.0, "comparator_sigma_mv": 0.0,
        "trim_shift_mv": 2.5 * (np.arange(CODES) - 8.0), "trim_offset_mv": np.zeros(TRIMMED), "comparator_noise_mv": 0.0,
        "hold_tau_ps": 0.0, "hold_hd3_dbc": -300.0, "hold_hd3_amplitude_mv": 400.0, "hold_cubic_sign": -1.0,
        "settling_from_low_mv": 0.0, "settling_from_high_mv": 0.0,
        "settling_step_low_mv": 150.0, "settling_step_high_mv": 650.0,
    }
