"""Wake of a sleeping channel: vdn and the OTA's currents against their settled values."""
import math

import numpy as np

from .measure import MeasureError, column, window_mean

SETTLED_WIDTH = 1e-6
# the bounds that the clock count below uses (the wake row's own)
VDN_BOUND_UV = 80.0
CURRENT_BOUND_PCT = 0.1


def _settled(time, signal):
    return window_mean(time, signal, time[-1], SETTLED_WIDTH)


def _deviations(table):
    time = column(table, "time")
    out = {}
    vdn = column(table, "vdn")
    out["vdn_uv"] = 1e6 * (vdn - _settled(time, vdn))
    for name in ("tail", "fold_a", "fold_b"):
        current = column(table, name)
        settled = _settled(time, current)
        if not settled > 0:
            raise MeasureError(f"{table.path}: settled {name} current is {settled:.3g} A, not a running OTA")
        out[name] = 100 * (current / settled - 1)
    return time, out


def wake_error(table, end):
    """vdn (uV) and the tail and fold currents (%) at `end` against their settled values, the
    means over the run's last microsecond.

    The fold figure is the larger of the two cascodes' by size, with its sign."""
    time, deviation = _deviations(table)
    if not time[0] <= end <= time[-1] - SETTLED_WIDTH:
        raise MeasureError(f"{table.path}: end of wake {end:.6g} s lies outside {time[0]:.6g}..{time[-1] - SETTLED_WIDTH:.6g} s")
    at = {name: float(np.interp(end, time, values)) for name, values in deviation.items()}
    fold = at["fold_a"] if abs(at["fold_a"]) >= abs(at["fold_b"]) else at["fold_b"]
    return {"vdn_uv": at["vdn_uv"], "tail_pct": at["tail"], "fold_pct": fold}


def wake_cycles(table, start, clock, currents=("tail", "fold_a", "fold_b")):
    """Clocks from `start` after which vdn and the named currents stay inside the row's bounds."""
    time, deviation = _deviations(table)
    inside = np.abs(deviation["vdn_uv"]) <= VDN_BOUND_UV
    for name in currents:
        inside &= np.abs(deviation[name]) <= CURRENT_BOUND_PCT
    stop = time[-1]
    window = (time >= start) & (time <= stop - SETTLED_WIDTH)
    if not np.any(window):
        raise MeasureError(f"{table.path}: no samples after the wake at {start:.6g} s")
    outside = np.nonzero(window & ~inside)[0]
    if len(outside) == 0:
        return 0
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > stop - SETTLED_WIDTH:
        raise MeasureError(f"{table.path}: not settled inside the bounds by {stop - SETTLED_WIDTH:.6g} s")
    return int(math.ceil((time[last + 1] - start) / clock - 1e-9))
