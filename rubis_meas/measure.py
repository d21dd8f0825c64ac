import math
from pathlib import Path

import numpy as np

# a logic level that never passes this has not gone high (the 1.2 V domain is 1.08 V at least)
LOGIC_MINIMUM = 0.5

# wrdata prints nine significant digits
PRINT_RESOLUTION = 1e-8

# ngspice's default absolute current tolerance
CURRENT_TOLERANCE = 1e-12

MINIMUM_POINTS = 4


class MeasureError(Exception):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
    if len(rows) < MINIMUM_POINTS:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {MINIMUM_POINTS} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise MeasureError(f"{path}: line {row} holds NaN or infinity")
    return Table(path, {name: data[:, index] for index, name in enumerate(names)})


class Table(dict):
    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = str(path)


def column(table, name):
    if name not in table:
        raise MeasureError(f"{getattr(table, 'path', 'table')}: no column {name!r} (columns: {' '.join(table)})")
    return table[name]


def crossings(time, signal, threshold, direction):
    before, after = signal[:-1], signal[1:]
    if direction == "rise":
        index = np.nonzero((before < threshold) & (after >= threshold))[0]
    elif direction == "fall":
        index = np.nonzero((before > threshold) & (after <= threshold))[0]
    else:
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge(time, signal, threshold, direction, after=-math.inf, name="signal"):
    times = crossings(time, signal, threshold, direction)
    times = times[times >= after]
    if times.size == 0:
        raise MeasureError(f"{name} never goes {direction} through {threshold:.6g} after t = {after:.6g}")
    return float(times[0])


def window_mean(time, signal, end, width):
    start = end - width
    if width <= 0 or start < time[0] or end > time[-1]:
        raise MeasureError(f"window {start:.6g}..{end:.6g} lies outside the data {time[0]:.6g}..{time[-1]:.6g}")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / width)


def logic_threshold(signal, name):
    high = float(np.max(signal))
    if high < LOGIC_MINIMUM:
        raise MeasureError(f"{name} never goes high (highest level {high:.6g} V)")
    return high / 2


def falling_edge_of(table, name):
    signal = column(table, name)
    return edge(column(table, "time"), signal, logic_threshold(signal, name), "fall", name=name)


def percent_error(value, reference):
    if reference <= 0:
        raise MeasureError(f"reference current {reference:.6g} A is not positive")
    return 100 * abs(value - reference) / reference


def copy_error(table):
    time = column(table, "time")
    stim_end = falling_edge_of(table, "stim")
    figures = {}
    for code, label in (("fs", "err_fs_pct"), ("low", "err_low_pct")):
        # the stored current is the one that flows when S1 opens
        sample = falling_edge_of(table, f"s1_{code}")
        reference = window_mean(time, column(table, f"i_dac_{code}"), sample, 100e-9)
        output = window_mean(time, column(table, f"i_out_{code}"), stim_end, 1e-6)
        figures[label] = percent_error(output, reference)
    return figures


# a twin stores the same code as its swept channel from a dac of its own, so at the start
# of the sweep the two agree far closer than this; a wider gap is a wrong code or a wrong column
TWIN_TOLERANCE_PCT = 1
# with the output below 0.3 V the swept channel cannot carry more than its twin (its output
# resistance gives a few nA at most); more than this means the two columns are swapped
NEGATIVE_LOSS_PCT = 0.5


class Sweep:
    """One channel swept down from 1.5 V beside its twin, held at 1.5 V through the sweep."""

    def __init__(self, table):
        self.time = column(table, "time")
        self.voltage = column(table, "v_out")
        self.current = column(table, "i_out")
        self.twin = column(table, "i_twin")
        self.flag = column(table, "flag")
        self.twin_flag = column(table, "flag_twin")
        self.path = getattr(table, "path", "sweep")
        self.top = int(np.argmax(self.voltage))
        self.start = self.time_at(1.5)
        swept, twin = self.currents_at(self.start)
        if twin <= 0:
            raise MeasureError(f"{self.path}: twin current at the start of the sweep is {twin:.6g} A, not positive")
        if percent_error(swept, twin) > TWIN_TOLERANCE_PCT:
            raise MeasureError(f"{self.path}: swept channel {swept * 1e6:.6g} uA and twin {twin * 1e6:.6g} uA "
                               f"differ by more than {TWIN_TOLERANCE_PCT} % at the start of the sweep")
        self.threshold = logic_threshold(self.flag, f"{self.path}: flag")
        late = self.time >= self.start
        if np.max(self.twin_flag[late]) >= self.threshold:
            raise MeasureError(f"{self.path}: the twin's flag rises during the sweep, so it is no reference")

    def time_at(self, level):
        voltage = self.voltage[self.top:]
        index = np.nonzero((voltage[:-1] >= level) & (voltage[1:] < level))[0]
        if index.size == 0:
            raise MeasureError(f"{self.path}: v_out never falls through {level:.6g} V "
                               f"(sweep {self.voltage.min():.6g}..{self.voltage.max():.6g} V)")
        k = self.top + int(index[0])
        fraction = (level - self.voltage[k]) / (self.voltage[k + 1] - self.voltage[k])
        return float(self.time[k] + fraction * (self.time[k + 1] - self.time[k]))

    def currents_at(self, time):
        return float(np.interp(time, self.time, self.current)), float(np.interp(time, self.time, self.twin))

    def error_at(self, level):
        """Swept current's departure from its twin's at the instant the output passes level, in %."""
        swept, twin = self.currents_at(self.time_at(level))
        return percent_error(swept, twin)


def flag_trip(table):
    """Output voltage at the flag's rise, and the current lost there against the twin, in %."""
    sweep = Sweep(table)
    if np.interp(sweep.start, sweep.time, sweep.flag) >= sweep.threshold:
        raise MeasureError(f"{sweep.path}: flag is already high at the start of the sweep")
    trip = edge(sweep.time, sweep.flag, sweep.threshold, "rise", after=sweep.start, name=f"{sweep.path}: flag")
    trip_voltage = float(np.interp(trip, sweep.time, sweep.voltage))
    swept, twin = sweep.currents_at(trip)
    loss = 100 * (twin - swept) / twin
    if loss < -NEGATIVE_LOSS_PCT:
        raise MeasureError(f"{sweep.path}: swept channel carries {-loss:.3g} % more than its twin at the flag "
                           f"(twin and swept columns swapped?)")
    return trip_voltage, loss


def headroom(table, suffix=""):
    sweep = Sweep(table)
    return {f"hr_err{suffix}_pct": sweep.error_at(0.3), f"hr150_err{suffix}_pct": sweep.error_at(0.15)}


def compliance(table_fs, table_low, table_fs_fast, table_low_fast):
    """Rows' figures from the slow sweeps; the sweeps at the electrode's slew get names of their own."""
    figures = {}
    for suffix, fs, low in (("", table_fs, table_low), ("_fast", table_fs_fast, table_low_fast)):
        figures.update(headroom(fs, suffix))
        figures[f"flag_fs{suffix}_v"], figures[f"flag_fs_loss{suffix}_pct"] = flag_trip(fs)
        figures[f"flag_low{suffix}_v"], figures[f"flag_low_loss{suffix}_pct"] = flag_trip(low)
    return figures


def plateaus(time, voltage):
    middle = (voltage.min() + voltage.max()) / 2
    rise = edge(time, voltage, middle, "rise", name="v_out")
    fall = edge(time, voltage, middle, "fall", after=rise, name="v_out")
    bounds = [(time[0], rise), (rise, fall), (fall, time[-1])]
    step = voltage.max() - voltage.min()
    steady_parts = []
    for start, end in bounds:
        part = (time >= start) & (time <= end)
        level = np.median(voltage[part])
        settled = time[part & (np.abs(voltage - level) <= 1e-3 * step)]
        if settled.size < 2:
            raise MeasureError(f"plateau {start:.6g}..{end:.6g} s has no steady part")
        steady_parts.append((settled[0], settled[-1]))

    # one width for all three windows keeps a linear drift cancelling exactly; each window
    # ends one width before its plateau does, because the first points of the next ramp
    # still lie within the tolerance while the current already answers the ramp
    width = min(last - first for first, last in steady_parts) / 4
    return [(last - 2 * width, last - width) for _, last in steady_parts]


def noise_floor(time, current, windows):
    floor = CURRENT_TOLERANCE
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        times, values = time[inside], current[inside]
        floor = max(floor, PRINT_RESOLUTION * float(np.max(np.abs(values))))
        if values.size > 2:
            slope, offset = np.polyfit(times - start, values, 1)
            residual = values - (offset + slope * (times - start))
            floor = max(floor, 3 * float(np.sqrt(np.mean(residual ** 2))))
    return floor


def output_resistance(table):
    time = column(table, "time")
    voltage = column(table, "v_out")
    current = column(table, "i_out")
    windows = plateaus(time, voltage)
    volts = [window_mean(time, voltage, end, end - start) for start, end in windows]
    amperes = [window_mean(time, current, end, end - start) for start, end in windows]
    delta_voltage = volts[1] - (volts[0] + volts[2]) / 2
    delta_current = amperes[1] - (amperes[0] + amperes[2]) / 2
    floor = noise_floor(time, current, windows)
    if abs(delta_current) < floor:
        raise MeasureError(f"current step {delta_current:.3g} A is below the noise floor {floor:.3g} A")
    return {"rout_mohm": delta_voltage / delta_current / 1e6}


# the codes that the storage-speed bench stores, and how far a stored current may lie from its
# code before the bench is known to be wired wrong (two dacs on one source store half)
SETTLE_CODES = {"fs": 500e-6, "low": 31e-6}
STORED_TOLERANCE_PCT = 5
# storage lengths: 500 ns (the rows), 5 us (their reference) and 250 ns (printed only).
# After 250 ns the line current has not settled to the code, so there only the first storage
# (about 1.9 us of the other code) tells whether the channel's dac is wired right
SETTLE_LENGTHS = ("short", "long", "250ns")
SETTLED_LENGTHS = ("short", "long")


def line_currents(table, channel, before):
    """DAC line current over the 100 ns before each opening of the channel's S1 ahead of `before`."""
    time = column(table, "time")
    switch = column(table, f"s1_{channel}")
    opens = crossings(time, switch, logic_threshold(switch, f"s1_{channel}"), "fall")
    opens = opens[opens < before]
    if opens.size < 2:
        raise MeasureError(f"{table.path}: s1_{channel} does not open twice before stim rises (the other "
                           f"code, then the own): {opens.size} openings")
    line = column(table, f"i_dac_{channel}")
    return [window_mean(time, line, float(instant), 100e-9) for instant in opens]


def check_stored(table, channel, stored, value):
    if percent_error(stored, value) > STORED_TOLERANCE_PCT:
        raise MeasureError(f"{table.path}: channel {channel} stored {stored * 1e6:.4g} uA, not within "
                           f"{STORED_TOLERANCE_PCT} % of the code {value * 1e6:.4g} uA")


def settle_error(table):
    time = column(table, "time")
    stim = column(table, "stim")
    threshold = logic_threshold(stim, "stim")
    stim_start = edge(time, stim, threshold, "rise", name="stim")
    stim_end = edge(time, stim, threshold, "fall", after=stim_start, name="stim")
    figures = {}
    for code, value in SETTLE_CODES.items():
        other = next(level for name, level in SETTLE_CODES.items() if name != code)
        for length in SETTLE_LENGTHS:
            channel = f"{code}_{length}"
            currents = line_currents(table, channel, stim_start)
            check_stored(table, channel, currents[0], other)
            figures[f"other_{channel}_ua"] = currents[0] * 1e6
            if length in SETTLED_LENGTHS:
                check_stored(table, channel, currents[-1], value)
                figures[f"stored_{channel}_ua"] = currents[-1] * 1e6
    for code in SETTLE_CODES:
        long = window_mean(time, column(table, f"i_{code}_long"), stim_end, 1e-6)
        short = window_mean(time, column(table, f"i_{code}_short"), stim_end, 1e-6)
        quarter = window_mean(time, column(table, f"i_{code}_250ns"), stim_end, 1e-6)
        figures[f"err_{code}_pct"] = percent_error(short, long)
        figures[f"err_{code}_250ns_pct"] = percent_error(quarter, long)
    return figures


# four-cycle run
FULL_SCALE = 500e-6
CYCLE_LIMIT_PCT = 3
OFF_LIMIT = 0.01 * FULL_SCALE
FLAG_BLANKING = 1e-6
# the logic needs a few clock edges to act on an input, so off windows start later
SETTLING = 0.5e-6
S2_LEAD = 50e-9


def all_edges(table, name, direction, threshold):
    time = column(table, "time")
    return list(crossings(time, column(table, name), threshold, direction))


def integral(time, signal, start, end):
    return window_mean(time, signal, end, end - start) * (end - start)


def interval_peak(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        return float(np.max(np.abs(np.interp([start, end], time, signal))))
    return float(np.max(np.abs(signal[inside])))


def cycle_figures(table):
    time = column(table, "time")
    i_dac = column(table, "i_dac")
    i_out = column(table, "i_out")
    flag = column(table, "flag")
    stim = column(table, "stim")
    store = column(table, "store")
    threshold = logic_threshold(stim, "stim")
    store_rises = all_edges(table, "store", "rise", threshold)
    store_falls = all_edges(table, "store", "fall", threshold)
    switch = column(table, "s1")
    s1_falls = all_edges(table, "s1", "fall", logic_threshold(switch, "s1"))
    # the pulse is S2's closure, which starts a wake after the stim request rises
    output_switch = column(table, "s2")
    stim_rises = all_edges(table, "s2", "rise", logic_threshold(output_switch, "s2"))
    stim_falls = all_edges(table, "s2", "fall", logic_threshold(output_switch, "s2"))
    if not store_falls:
        raise MeasureError(f"{table.path}: store never falls")
    if len(store_rises) != len(store_falls):
        raise MeasureError(f"{table.path}: {len(store_rises)} store rises against {len(store_falls)} falls")

    cycles = []
    for index, (store_rise, store_fall) in enumerate(zip(store_rises, store_falls)):
        cycle_end = store_rises[index + 1] if index + 1 < len(store_rises) else float(time[-1])
        rises = [t for t in stim_rises if store_fall < t < cycle_end]
        falls = [t for t in stim_falls if rises and rises[0] < t < cycle_end]
        figures = {"good": False}
        cycles.append(figures)
        if not rises or not falls:
            figures["reason"] = "no stimulation"
            continue
        stim_rise, stim_fall = rises[0], falls[0]
        samples = [t for t in s1_falls if store_fall < t < stim_rise]
        if not samples:
            figures["reason"] = "S1 never opened"
            continue
        reference = window_mean(time, i_dac, samples[0], 100e-9)
        end_current = window_mean(time, i_out, stim_fall, 1e-6)
        charge = integral(time, i_out, stim_rise, min(stim_fall + SETTLING, cycle_end))
        figures["end_pct"] = percent_error(end_current, reference)
        figures["charge_pct"] = percent_error(charge, reference * (stim_fall - stim_rise))

        # S2 conducts before its gate crosses the logic threshold, so the window ends earlier
        off_windows = [(store_fall + SETTLING, stim_rise - S2_LEAD), (stim_fall + SETTLING, cycle_end)]
        figures["off_ua"] = 1e6 * max(interval_peak(time, i_out, start, end) for start, end in off_windows)

        flag_windows = [(store_rise, stim_rise), (stim_rise + FLAG_BLANKING, stim_fall), (stim_fall, cycle_end)]
        figures["flag_v"] = max(interval_peak(time, flag, start, end) for start, end in flag_windows)

        figures["good"] = (figures["end_pct"] <= CYCLE_LIMIT_PCT and figures["charge_pct"] <= CYCLE_LIMIT_PCT
                           and figures["off_ua"] * 1e-6 < OFF_LIMIT and figures["flag_v"] < threshold)
    return cycles


def good_cycles(table):
    cycles = cycle_figures(table)
    figures = {"good_cycles": sum(1 for cycle in cycles if cycle["good"])}
    for number, cycle in enumerate(cycles, start=1):
        for name in ("end_pct", "charge_pct", "off_ua", "flag_v"):
            if name in cycle:
                figures[f"cycle{number}_{name}"] = cycle[name]
    return figures


# hold droop: each late channel against the twin, stimulated at once after the same store
DROOP_CODE = 31e-6
DROOP_CASES = ("out03", "out15", "outvdd")
# the twin's current carries its copy error and the bench dac's mirror error (a few % at
# 31 uA); a half or a wrong code lies far outside this
DROOP_CODE_TOLERANCE_PCT = 10
MINIMUM_HOLD = 0.5e-3
# each current is the mean over the 10th microsecond after S2 closes, when the loop has settled
DROOP_READ = 10e-6
DROOP_WINDOW = 1e-6


def stimulated_current(table, channel):
    """When S2 closes, and the current over the window that ends DROOP_READ later."""
    time = column(table, "time")
    switch = column(table, f"s2_{channel}")
    closes = edge(time, switch, logic_threshold(switch, f"s2_{channel}"), "rise", name=f"s2_{channel}")
    return closes, window_mean(time, column(table, f"i_{channel}"), closes + DROOP_READ, DROOP_WINDOW)


def droop(table):
    """Drift of each held current against the twin, in % a millisecond, and the worst of them."""
    time = column(table, "time")
    start, reference = stimulated_current(table, "low_twin")
    if percent_error(reference, DROOP_CODE) > DROOP_CODE_TOLERANCE_PCT:
        raise MeasureError(f"{table.path}: twin carries {reference * 1e6:.4g} uA, not within "
                           f"{DROOP_CODE_TOLERANCE_PCT} % of the code {DROOP_CODE * 1e6:.4g} uA")
    figures = {"twin_ua": reference * 1e6}
    drifts = []
    for case in DROOP_CASES:
        channel = f"low_{case}"
        closes, current = stimulated_current(table, channel)
        hold = closes - start
        if hold < MINIMUM_HOLD:
            raise MeasureError(f"{table.path}: {channel} is stimulated {hold * 1e6:.4g} us after the twin, "
                               f"not {MINIMUM_HOLD * 1e3:.4g} ms or more")
        drift = 100 * (current - reference) / reference / (hold / 1e-3)
        figures[f"{channel}_pct"] = drift
        # x as it floats at the end of the hold
        figures[f"x_{channel}_v"] = float(np.interp(closes - 100e-9, time, column(table, f"x_{channel}")))
        drifts.append(abs(drift))
    figures["droop_low_pct"] = max(drifts)
    return figures
