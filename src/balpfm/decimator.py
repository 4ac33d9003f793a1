# ============================================================================
# decimator.py: bit-exact sinc2 decimator of the sub-integration counts
# ============================================================================

FRAME     = 64     # sub-integrations a frame
COUNT_MAX = 31     # saturated 5-bit count


def check_counts(counts, length=FRAME):
    """Return counts as a list after checking every value and the frame count."""
    if isinstance(length, bool) or not isinstance(length, int) or length < 1:
        raise ValueError(f"decimation length {length!r} is not a positive integer")

    counts = list(counts)
    if not counts:
        raise ValueError("empty count stream")
    for index, count in enumerate(counts):
        if isinstance(count, bool) or not isinstance(count, int):
            raise ValueError(f"count {count!r} at index {index} is not an integer")
        if not 0 <= count <= COUNT_MAX:
            raise ValueError(f"count {count} at index {index} is outside 0..{COUNT_MAX}")

    frames, rest = divmod(len(counts), length)
    if rest:
        raise ValueError(f"stream of {len(counts)} counts is not a whole number of "
                         f"{length}-count frames ({frames} frames and {rest} counts, "
                         f"truncated)")
    return counts


def sinc2(counts, length=FRAME):
    """Decimate the counts by length with a sinc2 filter, one output a frame.

    The filter is the CIC form: two integrators at the count rate, one
    output kept after the last count of each frame, then two combs at the
    frame rate. Python integers never wrap, so no register width is
    modelled and the outputs are exact.

    Alignment: output k is taken after the last count of frame k and is

        sum(m * x[L*(k-1) + m] for m in 0..L-1)
      + sum((L - m) * x[L*k + m] for m in 0..L-1)

    with L = length. In time order the weights run 1, 2, ..., L from the
    second count of frame k-1 to the first count of frame k, then L-1, ...,
    1 to the last count of frame k. The first count of frame k-1 has weight
    0, and the weights add to L*L (4096 for L = 64), so a constant count c
    gives exactly 4096 c once two frames have been seen. Counts before the
    stream are taken as zero, so output 0 covers frame 0 alone (2080 c for
    a constant c). An empty stream is an error, as is a truncated one.
    """
    counts = check_counts(counts, length)

    integrator1 = 0
    integrator2 = 0
    comb1_delay = 0
    comb2_delay = 0
    outputs = []

    for index, count in enumerate(counts):
        integrator1 += count
        integrator2 += integrator1
        if index % length != length - 1:
            continue

        comb1 = integrator2 - comb1_delay
        comb1_delay = integrator2
        comb2 = comb1 - comb2_delay
        comb2_delay = comb1
        outputs.append(comb2)

    return outputs
