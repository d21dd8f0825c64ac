"""Power of a sleeping channel: IDLE and HOLD, from the analog run and the logic run."""
import numpy as np

from .measure import MeasureError, column, crossings, logic_threshold, window_mean

WIDTH = 1e-6


def _check_sequence(table, idle_end, hold_start, name):
    """The run must store once between the two windows and be asleep in both."""
    time = column(table, "time")
    smp = column(table, "smp")
    wake = column(table, "wake")
    closes = crossings(time, smp, logic_threshold(smp, f"{name} smp"), "rise")
    if not any(idle_end < t < hold_start for t in closes):
        raise MeasureError(f"{table.path}: S1 never closes between the idle and hold windows")
    threshold = logic_threshold(wake, f"{name} wake")
    for end in (idle_end, hold_start + WIDTH):
        inside = (time > end - WIDTH) & (time < end)
        if np.any(wake[inside] > threshold):
            raise MeasureError(f"{table.path}: awake inside the window ending at {end:.6g} s")


def sleep_power(analog, logic, vdd, vdd_lv, idle_end, hold_end):
    """Channel power (uW) in 1 us of IDLE ending at `idle_end` and 1 us of HOLD ending at
    `hold_end`, each a (analog, logic) pair of instants: vdd with the bias line and the level
    shifters' logic supply from the analog run, the logic's own supply from the logic run."""
    _check_sequence(analog, idle_end[0], hold_end[0] - WIDTH, "analog")
    _check_sequence(logic, idle_end[1], hold_end[1] - WIDTH, "logic")
    figures = {}
    for state, (end, logic_end) in (("idle", idle_end), ("hold", hold_end)):
        time = column(analog, "time")
        supply = window_mean(time, column(analog, "i_supply"), end, WIDTH)
        bias = window_mean(time, column(analog, "i_bias"), end, WIDTH)
        shifters = window_mean(time, column(analog, "i_logic_supply"), end, WIDTH)
        gates = window_mean(column(logic, "time"), column(logic, "i_logic"), logic_end, WIDTH)
        figures[f"p_{state}_vdd_uw"] = 1e6 * vdd * supply
        figures[f"p_{state}_bias_uw"] = 1e6 * vdd * bias
        figures[f"p_{state}_shifters_uw"] = 1e6 * vdd_lv * shifters
        figures[f"p_{state}_logic_uw"] = 1e6 * vdd_lv * gates
        figures[f"p_{state}_uw"] = 1e6 * (vdd * (supply + bias) + vdd_lv * (shifters + gates))
    return figures
