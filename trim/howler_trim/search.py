"""Choice of the trim code from measured offsets."""

MID_CODE = 32
TOP_CODE = 63


def pick_code(offset, step):
    """The code that best cancels the offset measured at mid-scale, for a DAC step in the same unit per code."""
    if step == 0:
        raise ValueError("the DAC step is zero, so no code can be chosen")
    code = round(MID_CODE - offset / step)
    return max(0, min(TOP_CODE, code))


def spare_pct(offset, step):
    """How far the trim range reaches beyond the untrimmed offset, in percent of that offset."""
    if step == 0:
        raise ValueError("the DAC step is zero")
    # the codes left on the side that cancels this offset
    codes = MID_CODE if offset / step > 0 else TOP_CODE - MID_CODE
    if offset == 0:
        return float("inf")
    return 100.0 * (codes * abs(step) / abs(offset) - 1.0)


def drift_mv(reference, others):
    """Largest change from the reference offset."""
    if not others:
        raise ValueError("no offsets to compare")
    return max(abs(value - reference) for value in others)


def binary_search(offset_at, low=0, high=TOP_CODE):
    """The code whose offset is nearest zero, for an offset that falls or rises with the code.

    The search brackets the zero crossing and then compares the codes on both sides of it, so a
    response that is not monotonic near the crossing (a major carry) still gets its best code.
    """
    rising = offset_at(high) > offset_at(low)
    while high - low > 1:
        middle = (low + high) // 2
        if (offset_at(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    candidates = range(max(0, low - 1), min(TOP_CODE, high + 1) + 1)
    return min(candidates, key=lambda code: (abs(offset_at(code)), code))
