from pathlib import Path

import numpy as np
import pytest

from hoofold import model
from hoofold.model import ParameterError, runs
from hoofold.spice import SpiceError

CASES = Path(__file__).parent / "cases"
LSB = 12.5
IDEAL = -400 + LSB * np.arange(1, 64)
NO_PREAMP, NO_COMPARATOR, MIDDLE = np.zeros(10), np.zeros(32), [8] * 8


@pytest.fixture(scope="module")
def ideal():
    return model.ideal_parameters()


def preamp(name, offset):
    offsets = np.zeros(10)
    offsets[["E0", "P0", "P1", "P2", "P3", "P4", "P5", "P6", "P7", "E1"].index(name)] = offset
    return offsets


def test_ideal_converter_gives_the_ideal_transitions(ideal):
    levels = model.transitions_mv(ideal, NO_PREAMP, NO_COMPARATOR, MIDDLE)
    assert np.max(np.abs(levels - IDEAL)) < 1e-6


def test_tanh_folders_with_their_own_ring_keep_the_folder_nodes(ideal):
    levels = model.transitions_mv(model.ideal_parameters("tanh"), NO_PREAMP, NO_COMPARATOR, MIDDLE)
    nodes = np.arange(4, 64, 8) - 1
    assert np.max(np.abs(levels[nodes] - IDEAL[nodes])) < 0.01
    assert np.max(np.abs(levels - IDEAL)) > 0.5


def test_ideal_converter_is_quantization_limited(ideal):
    samples, cycles, amplitude = 2048, 1021, 400 * 10 ** (-0.5 / 20)
    codes = model.sine_record(ideal, samples, cycles, amplitude)
    times = np.arange(samples) / 250e6
    held = amplitude * np.sin(2 * np.pi * cycles * 250e6 / samples * times + 0.3)
    quantized = np.clip(np.floor((held + 400) / LSB), 0, 63).astype(int)
    assert np.array_equal(codes, quantized)
    expected, _ = model.spectrum(quantized, cycles)
    sndr, _ = model.spectrum(codes, cycles)
    assert abs(sndr - expected) < 0.1
    assert abs(sndr - (6.02 * 6 + 1.76 - 0.5)) < 1.0


@pytest.mark.parametrize("offset", [4.0, -3.0])
def test_a_preamp_offset_moves_its_transitions_by_the_ring_weights(ideal, offset):
    moved = model.transitions_mv(ideal, preamp("P1", offset), NO_COMPARATOR, MIDDLE) - IDEAL
    expected = np.zeros(63)
    for m in range(1, 9):
        expected[4 + m - 1] = offset * m / 8
    for m in range(8):
        expected[12 + m - 1] = offset * (1 - m / 8)
    assert np.max(np.abs(moved - expected)) < 1e-3


def test_an_edge_preamp_offset_reaches_the_first_three_transitions(ideal):
    moved = model.transitions_mv(ideal, preamp("E0", 8.0), NO_COMPARATOR, MIDDLE) - IDEAL
    assert moved[:3] == pytest.approx([3.0, 2.0, 1.0], abs=1e-3)
    assert np.max(np.abs(moved[3:])) < 1e-3


def test_a_comparator_offset_moves_its_two_transitions_against_the_slope(ideal):
    offsets = NO_COMPARATOR.copy()
    offsets[0] = 6.0
    moved = model.transitions_mv(ideal, NO_PREAMP, offsets, MIDDLE) - IDEAL
    # comparator 0 sits on F0, 2 mV of ring per mV of input, rising at P0 and falling at P4
    assert moved[4 - 1] == pytest.approx(3.0, abs=1e-3)
    assert moved[36 - 1] == pytest.approx(-3.0, abs=1e-3)
    moved[[3, 35]] = 0
    assert np.max(np.abs(moved)) < 1e-3


def test_trim_leaves_each_crossing_less_than_a_step_above_its_tap(ideal):
    step = 2.5
    offsets = np.zeros(10)
    offsets[1:9] = [-13.3, -7.1, -2.6, -0.4, 0.9, 3.2, 6.05, 11.6]
    comparators = NO_COMPARATOR.copy()
    comparators[[0, 8]] = [3.0, -2.0]
    codes, flags = model.search(ideal, offsets, comparators)
    levels = model.transitions_mv(ideal, offsets, comparators, codes)
    residual = levels[np.arange(4, 64, 8) - 1] - IDEAL[np.arange(4, 64, 8) - 1]
    seen = offsets[1:9] + np.array([1.5, -1.0, 0, 0, -1.5, 1.0, 0, 0])
    assert not flags.any()
    assert np.all(residual >= 0) and np.all(residual < step)
    assert residual == pytest.approx(np.mod(seen, step), abs=1e-3)
    assert list(codes) == list(8 - np.floor(seen / step).astype(int))


def test_trim_follows_the_trim_mode_sample_offset(ideal):
    step, offsets = 2.5, np.zeros(10)
    offsets[1:9] = [-13.3, -7.1, -2.6, -0.4, 0.9, 3.2, 6.05, 11.6]
    shifted = dict(ideal, trim_offset_mv=np.linspace(-1.0, 1.75, 8))
    codes, flags = model.search(shifted, offsets, NO_COMPARATOR)
    levels = model.transitions_mv(shifted, offsets, NO_COMPARATOR, codes)
    residual = levels[np.arange(4, 64, 8) - 1] - IDEAL[np.arange(4, 64, 8) - 1]
    sample = shifted["trim_offset_mv"]
    assert not flags.any()
    assert np.all(residual >= sample - 1e-9) and np.all(residual < sample + step)
    assert residual == pytest.approx(sample + np.mod(offsets[1:9] - sample, step), abs=1e-3)


def test_hold_trim_run_gives_the_offset_of_each_preamp():
    found = runs.hold_trim("trim_offset_p0_mv = -0.7\ntrim_offset_p7_mv = 2.8\ntrim_offset_mv = 1.05\n")
    assert found["trim_offset_mv"] == pytest.approx(np.linspace(-0.7, 2.8, 8))


def test_hold_trim_run_with_a_missing_end_fails():
    with pytest.raises(SpiceError, match="hold_trim run printed no trim_offset_p7_mv"):
        runs.hold_trim("trim_offset_p0_mv = -0.7\ntrim_offset_mv = 1.05\n")


def test_trim_saturates_at_both_ends(ideal):
    offsets = np.zeros(10)
    offsets[[1, 2]] = [-30.0, 25.0]
    codes, flags = model.search(ideal, offsets, NO_COMPARATOR)
    assert list(codes[:2]) == [15, 0] and list(flags[:2]) == [1, 1]
    assert not flags[2:].any()


def test_ring_weights_follow_the_resistor_grading():
    lengths = np.ones(32)
    lengths[0:8] = [3, 1, 1, 1, 1, 1, 1, 1]
    weights = model.ring_weights_from_lengths(lengths)
    assert weights[:8] == pytest.approx([0, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    assert weights[8:16] == pytest.approx(np.arange(8) / 8)


def test_yield_is_whole_without_mismatch_and_falls_with_it(ideal):
    assert model.linearity_yield(ideal, draws=5)[0] == 100
    noisy = dict(ideal, comparator_sigma_mv=20.0)
    assert model.linearity_yield(noisy, draws=5)[0] == 0


def test_parameter_file_round_trip(ideal, tmp_path):
    model.save(ideal, tmp_path / "parameters.json")
    loaded = model.load(tmp_path / "parameters.json")
    assert np.array_equal(loaded["folder_mv"], ideal["folder_mv"])


def test_missing_parameter_file_fails():
    with pytest.raises(ParameterError, match="no_such_file.json"):
        model.load(CASES / "no_such_file.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(ParameterError, match="model_garbled.json.*not valid JSON"):
        model.load(CASES / "model_garbled.json")


def test_incomplete_parameter_file_names_the_missing_key():
    with pytest.raises(ParameterError, match="model_incomplete.json.*missing key 'grid_mv'"):
        model.load(CASES / "model_incomplete.json")


def test_short_curve_fails(ideal):
    broken = dict(ideal, folder_mv=np.asarray(ideal["folder_mv"])[:3])
    with pytest.raises(ParameterError, match="folder_mv"):
        model.check(broken)


def chain_log(at_eight, step):
    lines = []
    for k, offset in enumerate(at_eight):
        for code in range(16):
            lines.append(f"chain_{k}_code{code}_mv = {offset + step * (code - 8) + (0.5 if code >= 8 else 0)}")
    return "\n".join(lines) + "\n"


def test_chain_run_gives_the_spread_and_the_shift_per_code():
    at_eight = np.array([1.0, -1.0] * 8) + 2.0
    found = runs.chain_offsets(chain_log(at_eight, 3.0))
    assert found["chain_sigma_mv"] == pytest.approx(np.std(at_eight, ddof=1))
    assert found["trim_step_mv"] == pytest.approx(3.5)
    assert found["trim_shift_mv"][0] == pytest.approx(-24.5)
    assert found["trim_shift_mv"][15] == pytest.approx(21.0)


def test_chain_run_with_a_missing_figure_fails():
    text = chain_log(np.zeros(16), 3.0).replace("chain_5_code11_mv", "chain_5_codeXX_mv")
    with pytest.raises(SpiceError, match="chain_5_code11_mv"):
        runs.chain_offsets(text)


def test_comparator_offset_at_the_end_of_the_bisection_fails():
    text = "\n".join(f"comparator_{k}_mv = {63.875 if k == 3 else 1.0}" for k in range(16))
    with pytest.raises(SpiceError, match="end of the bisection"):
        runs.comparator_offsets(text)


def test_ring_lengths_are_read_in_tap_order(tmp_path):
    lengths = 20 + np.arange(32) * 0.5
    lines = [".subckt interp_ring " + " ".join(f"TP{i}" for i in range(32)) + " " + " ".join(f"TN{i}" for i in range(32)) + " VSS"]
    for i in reversed(range(32)):
        right = f"TP{i + 1}" if i < 31 else "TN0"
        lines.append(f"XRTP{i} TP{i} {right} VSS rsil w=1e-6 l={lengths[i]:.2f}e-6 m=1 b=0")
        lines.append(f"XRTN{i} TN{i} {'TN%d' % (i + 1) if i < 31 else 'TP0'} VSS rsil w=1e-6 l=99e-6 m=1 b=0")
    lines.append(".ends")
    (tmp_path / "ring.spice").write_text("\n".join(lines) + "\n")
    assert runs.ring_lengths(tmp_path / "ring.spice") == pytest.approx(lengths * 1e-6)


def test_ring_with_a_resistor_short_fails(tmp_path):
    (tmp_path / "ring.spice").write_text(".subckt interp_ring TP0 TP1 VSS\nXR0 TP0 TP1 VSS rsil w=1e-6 l=20e-6\n.ends\n")
    with pytest.raises(SpiceError, match="32 resistors"):
        runs.ring_lengths(tmp_path / "ring.spice")


@pytest.mark.parametrize("cubic", [2e-7, -2e-7])
def test_hold_run_gives_the_sign_of_the_third_order_term(cubic):
    index = np.arange(13)
    for phase in (0.0, 0.7, 2.9):
        held = 390 * np.sin(2 * np.pi * 6 * index / 13 + phase)
        held = held + cubic * held ** 3
        parts = [np.sum(held * np.cos(2 * np.pi * 6 * index / 13)), np.sum(held * np.sin(2 * np.pi * 6 * index / 13)),
                 np.sum(held * np.cos(2 * np.pi * 5 * index / 13)), np.sum(held * np.sin(2 * np.pi * 5 * index / 13))]
        assert runs.cubic_sign(*parts) == np.sign(cubic)


def test_model_hold_distortion_has_the_measured_size_and_sign(ideal):
    for sign in (1.0, -1.0):
        parameters = dict(ideal, hold_hd3_dbc=-40.0, hold_hd3_amplitude_mv=380.0, hold_cubic_sign=sign)
        times = np.arange(64) / 250e6
        held = model.held_sine(parameters, 380.0, 31 * 250e6 / 64, times)
        spectrum = np.fft.rfft(held)
        third = spectrum[(3 * 31) % 64 if (3 * 31) % 64 <= 32 else 64 - (3 * 31) % 64]
        assert 20 * np.log10(abs(third) / abs(spectrum[31])) == pytest.approx(-40.0, abs=0.1)
        grown = model.converter.distort(parameters, np.array([300.0]))[0] - 300.0
        assert np.sign(grown) == sign
