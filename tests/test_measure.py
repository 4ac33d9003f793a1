# ============================================================================
# test_measure.py: stream reader, valid flag and reading figures
# ============================================================================

import math

import pytest

from balpfm.measure import (Reading, noise_pa, read_stream, reading_error_pct,
                            reading_na, take_readings, worst)

FRAME = 64


def write_stream(path, counts, cal):
    path.write_text("".join(f"{count} {flag}\n" for count, flag in zip(counts, cal)))
    return path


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
    stream = read_stream(write_stream(tmp_path / "stream.txt", counts, cal))
    assert stream.counts == counts
    assert stream.cal == cal


@pytest.mark.parametrize("line", ["5", "5 0 1", "five 0", "5 2", "32 0", "-1 0",
                                  "5.0 0", "5,0", ""])
def test_garbled_line(tmp_path, line):
    lines = ["8 0"] * FRAME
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
    readings = take_readings(counts, cal)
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
    assert flags(take_readings([8] * FRAME * 6, cal)) == expected


def test_first_reading_invalid_without_calibration():
    assert flags(take_readings([8] * FRAME * 3, [0] * FRAME * 3)) == [False, True, True]


def test_cal_length_mismatch():
    with pytest.raises(ValueError, match="cal flags"):
        take_readings([8] * FRAME, [0] * (FRAME - 1))


def test_stream_file_to_error(tmp_path):
    # Frames alternate 8 and 9 counts, so readings alternate
    # 8 x 2016 + 9 x 2080 = 34848 and 9 x 2016 + 8 x 2080 = 34784,
    # whose mean 34816 = 8.5 x 4096 is 102 nA
    counts = [31] * FRAME * 2
    for frame in range(7):
        counts += [8 + frame % 2] * FRAME
    cal = [1] * FRAME * 2 + [0] * FRAME * 7
    stream = read_stream(write_stream(tmp_path / "stream.txt", counts, cal))
    readings = take_readings(stream.counts, stream.cal)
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


def test_worst_empty():
    with pytest.raises(ValueError, match="no values"):
        worst([])
