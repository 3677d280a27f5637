import pytest

from hoofold.trim import FrameError, decode_frame

CODES = [8, 7, 0, 15, 9, 3, 12, 5]
FLAGS = [0, 0, 1, 1, 0, 0, 0, 0]


def frame(codes, flags):
    return [1] + [code >> b & 1 for code in codes for b in range(4)] + list(flags)


def samples(bits, idle_before=5, idle_after=2):
    """TRIM_SO and TRIM_DONE once a clock, around one frame."""
    so = [0] * idle_before + bits + [0] * idle_after
    done = [0] * (idle_before + len(bits)) + [1] * idle_after
    return so, done


def test_known_frame():
    assert decode_frame(*samples(frame(CODES, FLAGS))) == (CODES, FLAGS)


def test_frame_right_at_the_start():
    so, done = samples(frame(CODES, FLAGS), idle_before=0, idle_after=1)
    assert decode_frame(so, done) == (CODES, FLAGS)


def test_no_start_bit():
    so, done = samples([0] * 41)
    with pytest.raises(FrameError, match="no start bit"):
        decode_frame(so, done)


def test_missing_start_bit_shifts_the_frame():
    # A code bit taken for the start bit leaves too few bits before TRIM_DONE
    bits = frame([1] + CODES[1:], FLAGS)
    bits[0] = 0
    with pytest.raises(FrameError, match="TRIM_DONE rose after 40 of the 41"):
        decode_frame(*samples(bits))


def test_too_few_bits():
    with pytest.raises(FrameError, match="TRIM_DONE rose after 37 of the 41"):
        decode_frame(*samples(frame(CODES, FLAGS)[:37]))


def test_cut_short():
    so, done = samples(frame(CODES, FLAGS), idle_after=0)
    with pytest.raises(FrameError, match="TRIM_DONE missing"):
        decode_frame(so, done)
    with pytest.raises(FrameError, match="stops after 30 of its 41"):
        decode_frame(so[:35], done[:35])


def test_done_missing():
    so, done = samples(frame(CODES, FLAGS))
    with pytest.raises(FrameError, match="TRIM_DONE missing"):
        decode_frame(so, [0] * len(done))
