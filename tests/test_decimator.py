# ============================================================================
# test_decimator.py: sinc2 decimator outputs and rejected inputs
# ============================================================================

import random

import pytest

from balpfm.decimator import sinc2

FRAME = 64


def direct(counts, frame):
    """Output of one frame from the triangle weights, without the CIC form."""
    previous = counts[FRAME * (frame - 1):FRAME * frame] if frame else [0] * FRAME
    current = counts[FRAME * frame:FRAME * (frame + 1)]
    return (sum(m * count for m, count in enumerate(previous))
            + sum((FRAME - m) * count for m, count in enumerate(current)))


# ----------------------------------------------------------------------------
# Known outputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("count", [0, 1, 17, 31])
def test_constant(count):
    # frame 0 sees only its own weights 64 down to 1, which add to 2080
    assert sinc2([count] * FRAME * 4) == [2080 * count] + [4096 * count] * 3


def test_rising_ramp():
    # Count n // 4 for n = 0..127, so value v fills counts 4v..4v+3.
    # Output 0, weights 64 - n: sum of v (250 - 16 v), v = 0..15
    #   = 250 x 120 - 16 x 1240 = 10160.
    # Output 1, weights n then 128 - n: sum of v (16 v + 6), v = 0..15, plus
    #   sum of v (506 - 16 v), v = 16..31 = 20560 + 43440 = 64000.
    # A reversed triangle (peak on the last count of frame 0) gives 62976.
    counts = [n // 4 for n in range(2 * FRAME)]
    assert sinc2(counts) == [10160, 64000]


def test_falling_ramp():
    # 31 - n // 4, so each output is 31 times the weight sum less the ramp's
    counts = [31 - n // 4 for n in range(2 * FRAME)]
    assert sinc2(counts) == [31 * 2080 - 10160, 31 * 4096 - 64000]
    assert sinc2(counts) == [54320, 62976]


def test_step():
    # A reversed triangle would give 2016 on the first full frame
    counts = [0] * FRAME + [1] * FRAME * 2
    assert sinc2(counts) == [0, 2080, 4096]


@pytest.mark.parametrize("position", [0, 1, 31, 62, 63])
def test_single_count(position):
    counts = [0] * FRAME * 3
    counts[FRAME + position] = 1
    assert sinc2(counts) == [0, FRAME - position, position]


def test_matches_triangle_weights():
    generator = random.Random(7)
    counts = [generator.randint(0, 31) for _ in range(FRAME * 6)]
    assert sinc2(counts) == [direct(counts, frame) for frame in range(6)]


def test_other_length():
    assert sinc2([3] * 12, length=4) == [30, 48, 48]


def test_empty():
    with pytest.raises(ValueError, match="empty count stream"):
        sinc2([])


# ----------------------------------------------------------------------------
# Rejected inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("count", [32, -1, 100])
def test_count_out_of_range(count):
    counts = [5] * FRAME
    counts[9] = count
    with pytest.raises(ValueError, match=rf"count {count} at index 9 is outside 0\.\.31"):
        sinc2(counts)


@pytest.mark.parametrize("count", [True, False, 3.0, "3", None])
def test_count_not_integer(count):
    counts = [5] * FRAME
    counts[4] = count
    with pytest.raises(ValueError, match=r"at index 4 is not an integer"):
        sinc2(counts)


@pytest.mark.parametrize("size", [1, FRAME - 1, FRAME + 1, 3 * FRAME - 5])
def test_truncated(size):
    with pytest.raises(ValueError, match=rf"{size} counts is not a whole number.*truncated"):
        sinc2([5] * size)


@pytest.mark.parametrize("length", [0, -64, True, 64.0])
def test_bad_length(length):
    with pytest.raises(ValueError, match="decimation length"):
        sinc2([5] * FRAME, length=length)
