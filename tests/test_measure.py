import numpy as np
import pytest

from hoofold import measure
from hoofold.measure import MeasureError

LSB = 12.5
IDEAL = -400 + LSB * np.arange(1, 64)


def ramp_codes(levels, first, last, count):
    vin = np.linspace(first, last, count)
    return np.searchsorted(levels, vin, side="right"), vin


def known_levels():
    levels = IDEAL.copy()
    levels[10] += 0.4 * LSB   # transition 11 up: code 10 wide, code 11 narrow
    levels[40] -= 0.25 * LSB  # transition 41 down
    return levels


def test_ramp_transitions_recover_known_levels():
    levels = known_levels()
    codes, _ = ramp_codes(levels, -420, 420, 64 * 400)
    found = measure.ramp_transitions(codes, -420, 420)
    assert np.max(np.abs(found - levels)) < 0.05


def test_ramp_transitions_scale_with_the_ramp():
    codes, _ = ramp_codes(known_levels(), -420, 420, 64 * 400)
    doubled = measure.ramp_transitions(codes, -840, 840)
    assert np.max(np.abs(doubled - 2 * known_levels())) < 0.1


def test_sweep_transitions_recover_known_levels():
    levels = known_levels()
    codes, vin = ramp_codes(levels, -420, 420, 8401)
    assert np.max(np.abs(measure.sweep_transitions(vin, codes) - levels)) < 0.1


def test_dnl_sign_and_size():
    dnl = measure.dnl(known_levels())
    assert dnl[9] == pytest.approx(0.4, abs=0.01)     # code 10
    assert dnl[10] == pytest.approx(-0.4, abs=0.01)   # code 11
    assert dnl[39] == pytest.approx(-0.25, abs=0.01)  # code 40
    assert dnl[40] == pytest.approx(0.25, abs=0.01)


def test_inl_of_a_symmetric_bow():
    bow = 0.001 * LSB
    levels = IDEAL + bow * (np.arange(1, 64) - 32) ** 2
    fit = measure.inl(levels, "fit")
    mean_square = np.mean((np.arange(1, 64) - 32) ** 2)
    assert fit[31] == pytest.approx(-bow * mean_square / LSB, rel=0.01)
    endpoint = measure.inl(levels, "endpoint")
    assert endpoint[0] == pytest.approx(0, abs=1e-9) and endpoint[-1] == pytest.approx(0, abs=1e-9)
    assert endpoint[31] == pytest.approx(-bow * 31 ** 2 / LSB, rel=0.01)


def test_inl_sign_of_a_shifted_level():
    levels = IDEAL.copy()
    levels[31] += 0.3 * LSB
    assert measure.inl(levels, "endpoint")[31] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("values, expected", [([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5), ([0.5, -0.3], 0.5), ([-0.3, 0.5], 0.5)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert measure.worst(values) == expected


def test_sndr_of_an_ideal_six_bit_quantizer():
    count, cycles = 4096, 1021
    sine = np.sin(2 * np.pi * cycles * np.arange(count) / count)
    codes = np.clip(np.floor((sine + 1) * 32), 0, 63)
    sndr, sfdr = measure.spectrum_figures(codes, cycles)
    assert sndr == pytest.approx(6.02 * 6 + 1.76, abs=1.0)
    half = np.clip(np.floor((0.5 * sine + 1) * 32), 0, 63)
    assert measure.spectrum_figures(half, cycles)[0] == pytest.approx(sndr - 6.02, abs=1.0)


def test_sfdr_of_a_known_spur():
    count, cycles = 1024, 101
    time = np.arange(count) / count
    record = np.sin(2 * np.pi * cycles * time) + 0.01 * np.sin(2 * np.pi * 3 * cycles * time)
    sndr, sfdr = measure.spectrum_figures(record)
    assert sfdr == pytest.approx(40.0, abs=0.01)
    assert sndr == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("call", [
    lambda: measure.histogram([]),
    lambda: measure.histogram([0, 64]),
    lambda: measure.ramp_transitions([1, 2, 3], 1.0, 0.5),
    lambda: measure.dnl(np.zeros(10)),
    lambda: measure.inl(np.full(63, np.nan)),
    lambda: measure.inl(IDEAL, "middle"),
    lambda: measure.spectrum_figures([1.0, 2.0]),
    lambda: measure.spectrum_figures(np.full(64, np.nan)),
    lambda: measure.sweep_transitions([0.0, 0.0], [0, 1]),
    lambda: measure.zero_crossing([0.0, 1.0], [1.0, 2.0], 0.5),
    lambda: measure.zero_crossing([0.0, 1.0], [1.0], 0.5),
    lambda: measure.zero_crossing([0.0, 1.0], [1.0, np.nan], 0.5),
])
def test_bad_records_fail_clearly(call):
    with pytest.raises(MeasureError):
        call()


def test_zero_crossing_interpolates_in_either_direction():
    inputs = np.linspace(-10.0, 10.0, 21)
    assert measure.zero_crossing(inputs, 2.0 * (inputs - 3.3), 0.0) == pytest.approx(3.3)
    assert measure.zero_crossing(inputs[::-1], -2.0 * (inputs[::-1] - 3.3), 0.0) == pytest.approx(3.3)


@pytest.mark.parametrize("near, expected", [(-5.0, -4.2), (6.0, 7.5)])
def test_zero_crossing_takes_the_one_nearest(near, expected):
    inputs = np.linspace(-10.0, 10.0, 201)
    values = (inputs + 4.2) * (inputs - 7.5)
    assert measure.zero_crossing(inputs, values, near) == pytest.approx(expected, abs=1e-6)
