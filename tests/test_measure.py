# ============================================================================
# test_measure.py: stream reader, valid flag and reading figures
# ============================================================================

import math

import pytest

from balpfm.measure import (Reading, batch_mean, noise_pa, read_stream,
                            reading_error_pct, reading_na, take_readings, worst)

FRAME = 64


def write_stream(path, counts, cal, over_range=None):
    over_range = over_range or [0] * len(counts)
    path.write_text("".join(f"{count} {flag} {over}\n"
                            for count, flag, over in zip(counts, cal, over_range)))
    return path


def normal(counts):
    return take_readings(counts, [0] * len(counts), [0] * len(counts))


def flags(readings):
    return [reading.valid for reading in readings]


# ----------------------------------------------------------------------------
# Scale
# ----------------------------------------------------------------------------
def test_reading_scale():
    # 8 counts every 10 us of 120 fC each is 96 nA
    assert reading_na(4096 * 8) == pytest.approx(96.0, rel=1e-12)
    assert reading_na(4096 * 100 / 12) == pytest.approx(100.0, rel=1e-12)
    assert reading_na(0) == 0.0


# ----------------------------------------------------------------------------
# Count stream file
# ----------------------------------------------------------------------------
def test_read_stream(tmp_path):
    counts = [n % 32 for n in range(2 * FRAME)]
    cal = [1] * FRAME + [0] * FRAME
    over = [0] * (FRAME + 5) + [1] * (FRAME - 5)
    stream = read_stream(write_stream(tmp_path / "stream.txt", counts, cal, over))
    assert stream.counts == counts
    assert stream.cal == cal
    assert stream.over_range == over


@pytest.mark.parametrize("line", ["5 0", "5 0 1 0", "five 0 0", "5 2 0", "5 0 2",
                                  "32 0 0", "-1 0 0", "5.0 0 0", "5,0,0", "5 0 x", ""])
def test_garbled_line(tmp_path, line):
    lines = ["8 0 0"] * FRAME
    lines[6] = line
    path = tmp_path / "stream.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=rf"stream\.txt:7: "):
        read_stream(path)


def test_truncated_stream(tmp_path):
    path = write_stream(tmp_path / "stream.txt", [8] * (FRAME + 3), [0] * (FRAME + 3))
    with pytest.raises(ValueError, match=r"stream\.txt:67: stream ends inside a frame.*truncated"):
        read_stream(path)


def test_empty_stream(tmp_path):
    path = tmp_path / "stream.txt"
    path.write_text("")
    with pytest.raises(ValueError, match=r"stream\.txt: empty count stream"):
        read_stream(path)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match=r"absent\.txt: count stream not found"):
        read_stream(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Valid flag
# ----------------------------------------------------------------------------
def test_valid_after_calibration():
    # Reading 3 spans the last calibration frame and must stay flagged
    counts = [31] * FRAME * 3 + [8] * FRAME * 4
    cal = [1] * FRAME * 3 + [0] * FRAME * 4
    readings = take_readings(counts, cal, [0] * len(counts))
    assert flags(readings) == [False, False, False, False, True, True, True]
    assert [reading.output for reading in readings[4:]] == [4096 * 8] * 3
    assert reading_error_pct(readings, 100.0) == pytest.approx(-4.0, rel=1e-9)


@pytest.mark.parametrize("position, expected", [
    (2 * FRAME - 1, [False, False, False, True, True, True]),
    (2 * FRAME,     [False, True, False, False, True, True]),
    (3 * FRAME - 1, [False, True, False, False, True, True]),
])
def test_valid_single_calibration_count(position, expected):
    cal = [0] * FRAME * 6
    cal[position] = 1
    assert flags(take_readings([8] * FRAME * 6, cal, [0] * FRAME * 6)) == expected


def test_first_reading_invalid_without_calibration():
    assert flags(normal([8] * FRAME * 3)) == [False, True, True]


def test_cal_length_mismatch():
    with pytest.raises(ValueError, match="cal flags"):
        take_readings([8] * FRAME, [0] * (FRAME - 1), [0] * FRAME)


def test_over_range_length_mismatch():
    with pytest.raises(ValueError, match="over_range flags"):
        take_readings([8] * FRAME, [0] * FRAME, [0] * (FRAME + 1))


def test_over_range_flag_garbled():
    over = [0] * FRAME
    over[3] = 2
    with pytest.raises(ValueError, match="over_range flags must be 0 or 1"):
        take_readings([8] * FRAME, [0] * FRAME, over)


def test_empty_readings():
    with pytest.raises(ValueError, match="empty count stream"):
        take_readings([], [], [])


# ----------------------------------------------------------------------------
# Over-range
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("position", [2 * FRAME, 3 * FRAME - 1])
def test_saturated_count_invalidates_its_readings(position):
    # One count of 31 in frame 2 spoils readings 2 and 3, which span it
    counts = [8] * FRAME * 5
    counts[position] = 31
    readings = normal(counts)
    assert flags(readings) == [False, True, False, False, True]
    assert [reading.over_range for reading in readings] == [False, False, True, True, False]
    assert readings[4].output == 4096 * 8


def test_saturated_count_without_flag_is_still_over_range():
    # A full frame of 31 reads 1190.4 nA, which must not pass as valid
    counts = [8] * FRAME * 2 + [31] * FRAME + [8] * FRAME * 2
    readings = normal(counts)
    assert flags(readings) == [False, True, False, False, True]
    assert readings[2].output == 31 * 2080 + 8 * 2016


def test_over_range_flag_invalidates_its_readings():
    # The flag alone marks frame 1, even with no count of 31 in it
    over = [0] * FRAME * 4
    over[FRAME + 10] = 1
    readings = take_readings([8] * FRAME * 4, [0] * FRAME * 4, over)
    assert flags(readings) == [False, False, False, True]


def test_over_range_only_error():
    counts = [31] * FRAME * 3
    with pytest.raises(ValueError, match="no valid reading"):
        reading_error_pct(normal(counts), 1190.4)


def test_stream_file_to_error(tmp_path):
    # Frames alternate 8 and 9 counts, so readings alternate
    # 8 x 2016 + 9 x 2080 = 34848 and 9 x 2016 + 8 x 2080 = 34784,
    # whose mean 34816 = 8.5 x 4096 is 102 nA
    counts = [31] * FRAME * 2
    for frame in range(7):
        counts += [8 + frame % 2] * FRAME
    cal = [1] * FRAME * 2 + [0] * FRAME * 7
    stream = read_stream(write_stream(tmp_path / "stream.txt", counts, cal))
    readings = take_readings(stream.counts, stream.cal, stream.over_range)
    valid = [reading.output for reading in readings if reading.valid]
    assert valid == [34848, 34784] * 3
    assert reading_error_pct(readings, 100.0) == pytest.approx(2.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def reading(value, valid=True):
    return Reading(output=0, na=value, valid=valid)


def test_noise():
    readings = [reading(100.000), reading(500.0, valid=False), reading(100.002),
                reading(100.004)]
    assert noise_pa(readings) == pytest.approx(2.0, rel=1e-6)


def test_noise_is_sample_deviation():
    # The population deviation would be 1000 pA
    readings = [reading(99.0), reading(101.0)]
    assert noise_pa(readings) == pytest.approx(1000 * math.sqrt(2), rel=1e-12)


def test_noise_too_few():
    readings = [reading(100.0), reading(101.0), reading(102.0, valid=False)]
    with pytest.raises(ValueError, match="at least 3 valid readings, got 2"):
        noise_pa(readings, minimum=3)
    with pytest.raises(ValueError, match="minimum"):
        noise_pa(readings, minimum=1)


def test_error_without_valid_reading():
    with pytest.raises(ValueError, match="no valid reading"):
        reading_error_pct([reading(100.0, valid=False)], 100.0)


@pytest.mark.parametrize("values, expected", [
    ([1.5, -2.0], -2.0),
    ([-2.0, 1.5], -2.0),
    ([-1.0, 3.0], 3.0),
    ([3.0, -1.0, 2.0], 3.0),
    ([2.0, -2.0], 2.0),
    ([-2.0, 2.0], -2.0),
])
def test_worst(values, expected):
    assert worst(values) == expected


def test_batch_mean():
    # batch means 1.5, 3.5, 5.5, 7.5: mean 4.5, sample deviation sqrt(20 / 3),
    # standard error that over the square root of 4
    mean, error = batch_mean([1, 2, 3, 4, 5, 6, 7, 8], 2)
    assert mean == pytest.approx(4.5, rel=1e-12)
    assert error == pytest.approx(math.sqrt(20 / 3) / 2, rel=1e-12)


def test_batch_mean_drops_leading_leftover():
    # 100 lies before the two whole batches, so it is left out: batch means
    # 2 and 7, deviation sqrt(12.5), standard error 2.5
    mean, error = batch_mean([100, 1, 3, 5, 9], 2)
    assert mean == pytest.approx(4.5, rel=1e-12)
    assert error == pytest.approx(2.5, rel=1e-12)


def test_batch_mean_alternating_values_hold_within_batches():
    # Values that alternate as a sinc2 limit cycle does average out in each
    # batch of two, so the error is zero, while the values' own spread is not
    mean, error = batch_mean([10.0, 12.0] * 4, 2)
    assert mean == pytest.approx(11.0, rel=1e-12)
    assert error == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("values, batch", [([1.0, 2.0, 3.0], 2), ([], 1), ([1.0], 1)])
def test_batch_mean_too_few(values, batch):
    with pytest.raises(ValueError, match="a standard error needs two"):
        batch_mean(values, batch)


@pytest.mark.parametrize("batch", [0, -2, 2.0, True])
def test_batch_mean_bad_batch(batch):
    with pytest.raises(ValueError, match="not a positive integer"):
        batch_mean([1.0] * 8, batch)


def test_worst_empty():
    with pytest.raises(ValueError, match="no values"):
        worst([])
