# ============================================================================
# measure.py: count stream reader and reading figures
# ============================================================================

import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from balpfm.decimator import COUNT_MAX, FRAME, check_counts, sinc2

# ----------------------------------------------------------------------------
# Scale of a reading
# ----------------------------------------------------------------------------
COUNT_CHARGE_C    = 120e-15   # charge of one count
SUBINTEGRATION_S  = 10e-6     # one sub-integration, gap included
WEIGHT_SUM        = FRAME * FRAME

FIELD = re.compile(r"[0-9]+")


@dataclass(frozen=True)
class Stream:
    counts: list
    cal: list
    over_range: list


@dataclass(frozen=True)
class Reading:
    output: int
    na: float
    valid: bool
    over_range: bool = False


# ----------------------------------------------------------------------------
# Count stream file
# ----------------------------------------------------------------------------
def read_stream(path):
    """Read a count stream of "<count> <cal> <over_range>" lines, one a
    sub-integration, as the logic reads them."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: count stream not found") from None

    counts = []
    cal = []
    over_range = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or not all(FIELD.fullmatch(field) for field in fields):
            raise ValueError(f"{path}:{number}: expected '<count> <cal> <over_range>', "
                             f"got {line!r}")

        count, flag, over = (int(field) for field in fields)
        if count > COUNT_MAX:
            raise ValueError(f"{path}:{number}: count {count} is outside 0..{COUNT_MAX}")
        if flag > 1:
            raise ValueError(f"{path}:{number}: cal {flag} is neither 0 nor 1")
        if over > 1:
            raise ValueError(f"{path}:{number}: over_range {over} is neither 0 nor 1")
        counts.append(count)
        cal.append(flag)
        over_range.append(over)

    if not counts:
        raise ValueError(f"{path}: empty count stream")
    if len(counts) % FRAME:
        raise ValueError(f"{path}:{len(counts)}: stream ends inside a frame "
                         f"({len(counts)} lines, not a whole number of {FRAME}-line "
                         f"frames, truncated)")
    return Stream(counts, cal, over_range)


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------
def reading_na(output):
    """Convert one decimator output to a current in nA."""
    return output * COUNT_CHARGE_C / (WEIGHT_SUM * SUBINTEGRATION_S) * 1e9


def frame_flags(flags, name, size):
    flags = list(flags)
    if len(flags) != size:
        raise ValueError(f"{len(flags)} {name} flags for {size} counts")
    if any(flag not in (0, 1) for flag in flags):
        raise ValueError(f"{name} flags must be 0 or 1")
    return [any(flags[start:start + FRAME]) for start in range(0, size, FRAME)]


def take_readings(counts, cal, over_range):
    """Decimate a stream and flag each reading as the logic's valid does.

    Reading k is valid when frames k-1 and k hold no sub-integration with
    cal high. This is the rule of the logic's valid output, which stays low
    while a reading spans cal and until two whole normal frames have passed
    after the last calibration sub-integration. Reading 0 is never valid,
    because the decimator starts from zero and that reading covers one
    frame only.

    A reading is also invalid, and marked over-range, when either of its
    frames has over_range raised or holds a count of 31. The counter stops
    at 31, so such a frame lost counts whatever the flag says.
    """
    counts = check_counts(counts)
    frame_cal = frame_flags(cal, "cal", len(counts))
    frame_over = frame_flags(over_range, "over_range", len(counts))
    for frame in range(len(frame_over)):
        if COUNT_MAX in counts[frame * FRAME:(frame + 1) * FRAME]:
            frame_over[frame] = True

    result = []
    for frame, output in enumerate(sinc2(counts)):
        over = frame_over[frame] or (frame >= 1 and frame_over[frame - 1])
        valid = frame >= 1 and not frame_cal[frame - 1] and not frame_cal[frame] and not over
        result.append(Reading(output, reading_na(output), valid, over))
    return result


def valid_values(readings):
    return [reading.na for reading in readings if reading.valid]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def reading_error_pct(readings, true_na):
    """Error of the mean valid reading against the true current, in %."""
    values = valid_values(readings)
    if not values:
        raise ValueError("no valid reading to measure the error on")
    if true_na == 0:
        raise ValueError("true current of 0 nA gives no relative error")
    return (statistics.fmean(values) - true_na) / true_na * 100


def noise_pa(readings, minimum=2):
    """Sample standard deviation of the valid readings, in pA."""
    if minimum < 2:
        raise ValueError(f"minimum of {minimum} readings is below the 2 a deviation needs")
    values = valid_values(readings)
    if len(values) < minimum:
        raise ValueError(f"noise needs at least {minimum} valid readings, got {len(values)}")
    return statistics.stdev(values) * 1e3


def batch_mean(values, batch):
    """Mean of values and its standard error from means of whole batches.

    Consecutive readings share a frame and their quantization errors are
    correlated, so the standard error is taken from the spread of the means
    of batches of consecutive values, not from the values themselves. Values
    left over at the start are dropped, since they lie nearest a step.
    """
    values = list(values)
    if isinstance(batch, bool) or not isinstance(batch, int) or batch < 1:
        raise ValueError(f"batch of {batch!r} is not a positive integer")
    batches = len(values) // batch
    if batches < 2:
        raise ValueError(f"{len(values)} values make {batches} batches of {batch}, "
                         f"a standard error needs two")
    kept = values[len(values) - batches * batch:]
    means = [statistics.fmean(kept[n * batch:(n + 1) * batch]) for n in range(batches)]
    return statistics.fmean(means), statistics.stdev(means) / batches ** 0.5


def worst(values):
    """Signed value of the largest magnitude, the first one on a tie."""
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Reset times and trip period
# ----------------------------------------------------------------------------
def read_waveform(path):
    """Read "<time> <value>" lines, as ngspice's wrdata writes one vector."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"waveform not found: {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected '<time> <value>', got {line.strip()!r}")
        if times and time < times[-1]:
            raise ValueError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return times, values


def falling_edges(times, values, level):
    """Times at which the waveform falls through level, interpolated."""
    if len(times) != len(values):
        raise ValueError(f"{len(times)} times for {len(values)} values")
    edges = []
    for k in range(1, len(times)):
        before, after = values[k - 1], values[k]
        if before > level >= after:
            share = (before - level) / (before - after)
            edges.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return edges


def mean_period(edges, start, stop):
    """Mean spacing of the edges that fall inside start to stop."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < 2:
        raise ValueError(f"{len(inside)} edges between {start} and {stop}, a period needs two")
    return (inside[-1] - inside[0]) / (len(inside) - 1)
