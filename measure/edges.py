# =============================================================================
# edges.py  Swing and edge time of an edged clock
# =============================================================================

from __future__ import annotations

import numpy as np

from measure.harmonics import N_PERIODS, MeasureError, _window, checked_arrays

LOW_SHARE  = 0.1
HIGH_SHARE = 0.9


def _last_periods(t, x, f, n_periods, source):
    t, x = checked_arrays(t, x, source)
    t_start, first = _window(t, f, n_periods, source)
    return t[first:], x[first:]


def swing(t, x, f, n_periods=N_PERIODS, source="signal"):
    """Peak-to-peak of x over the last n_periods whole input periods."""
    _, window = _last_periods(t, x, f, n_periods, source)
    return float(window.max() - window.min())


def _crossings(t, x, level):
    below = x[:-1] < level
    above = x[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - x[index]) / (x[index + 1] - x[index])
    return t[index] + share * (t[index + 1] - t[index])


def rise_time(t, x, f, n_periods=N_PERIODS, source="signal"):
    """Mean 10 to 90 % rise time of x over the last n_periods input periods,
    with the levels taken from the window's own minimum and maximum."""
    t, x = _last_periods(t, x, f, n_periods, source)
    low, high = x.min(), x.max()
    if high - low <= 0:
        raise MeasureError(f"{source}: the signal is flat, so it has no edge")
    starts = _crossings(t, x, low + LOW_SHARE * (high - low))
    ends = _crossings(t, x, low + HIGH_SHARE * (high - low))

    # Pair each 10 % crossing with the first 90 % crossing after it, and
    # refuse a pair that runs past the next 10 % crossing (a ringing edge).
    rises = []
    for position, start in enumerate(starts):
        later = ends[ends > start]
        if later.size == 0:
            break
        if position + 1 < starts.size and later[0] > starts[position + 1]:
            raise MeasureError(f"{source}: an edge crosses 10 % twice before "
                               f"it reaches 90 %")
        rises.append(later[0] - start)
    if not rises:
        raise MeasureError(f"{source}: no whole rising edge in the last "
                           f"{n_periods} periods")
    return float(np.mean(rises))
