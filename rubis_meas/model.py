"""Fit of the Verilog-A model (model/rubis.va) to transistor runs, and its comparison.

The functions here mirror the model's equations in numpy (output_current, knee, flag_level),
fit its parameters from the waveforms of the model bench's transistor runs, and compare
the compiled model's output current with the transistors'. benches/model.py runs the
simulations and calls them; tests/test_model.py tests them on made-up waveforms.
"""
import math

import numpy as np
from scipy.optimize import brentq, least_squares

from .measure import MeasureError, column, edge, logic_threshold, output_resistance, window_mean

FULL_SCALE = 500e-6

# fixed shape parameters of the model (not fitted), as in model/rubis.va
V_SOFT = 0.05        # rounding of the dac line's foot (V)
I_MIN = 100e-9       # held current below which the output fades out (A)
N_FLAG = 10          # sharpness of the flag against the loss: about 25 % of loss from 10 to 90 %
V0 = 1.5             # output voltage of the copy (V)

# comparison range: 0.3 V to vdd, as the specification says
COMPARE_FROM = 0.3

# the stimulation's first microsecond settles the loop; no figure reads it
STIM_SETTLING = 1e-6

# the stored current and the dac line's voltage: mean over 200 ns, ending 200 ns before
# Sdac opens, that is 100 ns before Sbp opens (the sample instant)
STORE_WINDOW = 200e-9
STORE_BEFORE_SDAC = 200e-9

# knee: the fit run's staircase below this voltage; each level is read over its last
# LEVEL_WINDOW, and a level whose current still moves by more than UNSETTLED of itself
# against the window before is left out of the fit (the loop is slowest at the corner)
KNEE_FROM = 0.55
LEVEL_WINDOW = 0.4e-6
UNSETTLED = 2e-4

# storage time constant: the first-order tau that settles to 1 % in the time that the
# slower code's storage step takes to stay within 1 % of its step
SETTLE_BAND = 0.01

# the model's parameters in the order of model/rubis.va; the fit sets these
FITTED = ("g_dac", "v_dac", "tau", "e_copy", "i_off", "rout", "vk0", "rk", "nk0", "nk1",
          "loss_flag", "p_flag")


# the fitted parameters as the model bench prints them: figure name, (parameter, scale)
PRINTED = {"g_dac_us": ("g_dac", 1e6), "v_dac_v": ("v_dac", 1), "tau_ns": ("tau", 1e9),
           "e_copy_pct": ("e_copy", 100), "i_off_na": ("i_off", 1e9), "rout_mohm": ("rout", 1e-6),
           "vk0_mv": ("vk0", 1e3), "rk_ohm": ("rk", 1), "nk0": ("nk0", 1), "nk1": ("nk1", 1),
           "loss_flag_pct": ("loss_flag", 100), "p_flag": ("p_flag", 1)}


def softplus(u):
    u = np.asarray(u, dtype=float)
    return np.where(u > 30, u, np.log1p(np.exp(np.minimum(u, 30))))


def dac_current(voltage, g_dac, v_dac, v_soft=V_SOFT):
    """Current that the dac terminal takes in storage at this voltage (the diode-connected M1)."""
    return g_dac * v_soft * softplus((np.asarray(voltage, dtype=float) - v_dac) / v_soft)


def fit_dac_line(points, v_soft=V_SOFT):
    """g_dac and v_dac of the dac line through two (voltage, current) storage points."""
    (v_a, i_a), (v_b, i_b) = sorted(points)
    if not (v_b > v_a and i_b > i_a > 0):
        raise MeasureError(f"storage points ({v_a:.4g} V, {i_a:.4g} A) and ({v_b:.4g} V, {i_b:.4g} A) "
                           "do not rise together")

    def mismatch(v_dac):
        return math.log(softplus((v_b - v_dac) / v_soft) / softplus((v_a - v_dac) / v_soft)) - math.log(i_b / i_a)

    # the ratio of the two currents falls from infinity (v_dac far above v_a) to 1 (far below)
    v_dac = brentq(mismatch, v_a - 50 * (v_b - v_a), v_a + 30 * v_soft)
    g_dac = i_b / (v_soft * float(softplus((v_b - v_dac) / v_soft)))
    return g_dac, v_dac


def knee(voltage, i_c, p, i_fs=FULL_SCALE):
    """Share of the current that the compliance knee lets through, as in model/rubis.va."""
    voltage = np.asarray(voltage, dtype=float)
    magnitude = math.sqrt(i_c * i_c + I_MIN * I_MIN)
    v_knee = p["vk0"] + p["rk"] * magnitude
    n = p["nk0"] + p["nk1"] * magnitude / i_fs
    u = voltage / v_knee
    return u / (1 + np.sqrt(u * u + 1e-6) ** n) ** (1 / n)


def copied(i_hold, p):
    """The copy of a held current before the output's voltage acts on it."""
    s_on = i_hold / math.sqrt(i_hold * i_hold + I_MIN * I_MIN)
    return i_hold * (1 + p["e_copy"]) + p["i_off"] * s_on, s_on


def output_current(voltage, i_hold, p):
    """Current that out sinks in stimulation with i_hold held, as in model/rubis.va."""
    i_c, s_on = copied(i_hold, p)
    voltage = np.asarray(voltage, dtype=float)
    return (i_c + s_on * (voltage - p.get("v0", V0)) / p["rout"]) * knee(voltage, i_c, p)


def flag_share(voltage, i_hold, p, i_fs=FULL_SCALE):
    """How far the model's flag is up (0 to 1) in stimulation, as in model/rubis.va."""
    i_c, _ = copied(i_hold, p)
    loss = np.abs(1 - knee(voltage, i_c, p) + 1e-15)
    threshold = p["loss_flag"] * (i_fs / math.sqrt(i_c * i_c + I_MIN * I_MIN)) ** p["p_flag"]
    return 0.5 * (1 + np.tanh(0.5 * N_FLAG * np.log(loss / threshold + 1e-30)))


# ---- reading the transistor runs ----

def storage_point(table, code):
    """(V(dac), current into dac) at the end of the storage of the channel 'code'."""
    time = column(table, "time")
    sdac_opens = edge(time, column(table, "smp"), logic_threshold(column(table, "smp"), "smp"), "fall", name="smp")
    end = sdac_opens - STORE_BEFORE_SDAC
    return (window_mean(time, column(table, f"v_dac_{code}"), end, STORE_WINDOW),
            window_mean(time, column(table, f"i_dac_{code}"), end, STORE_WINDOW))


def stimulation_start(table):
    stim = column(table, "stim")
    return edge(column(table, "time"), stim, logic_threshold(stim, "stim"), "rise", name="stim")


def plateau_current(table, code, width=1e-6):
    """Mean output current over the last width of the first steady output level in stimulation."""
    time, voltage = column(table, "time"), column(table, "v_out")
    start = stimulation_start(table)
    level = float(np.interp(start, time, voltage))
    leaves = time[(time > start) & (np.abs(voltage - level) > 1e-3)]
    if leaves.size == 0:
        raise MeasureError(f"{table.path}: the output never leaves {level:.4g} V in stimulation")
    end = float(leaves[0]) - 0.1e-6
    if end - width < start + STIM_SETTLING:
        raise MeasureError(f"{table.path}: the {level:.4g} V plateau is shorter than {width + STIM_SETTLING:.3g} s")
    return level, window_mean(time, column(table, f"i_{code}"), end, width)


def settle_time(time, signal, start, initial, band=SETTLE_BAND):
    """Time after start until signal stays within band of its step, from initial to its last value."""
    final = float(signal[-1])
    step = final - initial
    if step == 0:
        raise MeasureError("the signal makes no step")
    after = time > start
    outside = np.nonzero(after & (np.abs(signal - final) > band * abs(step)))[0]
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])
    if k + 1 >= time.size:
        raise MeasureError("the signal never settles within its band")
    return float(time[k + 1]) - start


def storage_tau(table, code, line):
    """First-order time constant of the held current, from the code step during storage.

    The held current is read as the dac line's current at V(dac) (the fitted line); the DAC
    steps where the current into dac first passes half way between the two codes."""
    time = column(table, "time")
    sdac_opens = edge(time, column(table, "smp"), logic_threshold(column(table, "smp"), "smp"), "fall", name="smp")
    inside = time < sdac_opens - STORE_BEFORE_SDAC
    current = column(table, f"i_dac_{code}")[inside]
    held = dac_current(column(table, f"v_dac_{code}")[inside], *line)
    stored_from = edge(time, column(table, "smp"), logic_threshold(column(table, "smp"), "smp"), "rise", name="smp")
    t = time[inside]
    late = t > stored_from + 0.5e-6
    before, after = float(np.median(current[late][:5])), float(current[-1])
    direction = "rise" if after > before else "fall"
    step_at = edge(t, current, (before + after) / 2, direction, after=stored_from + 0.5e-6, name=f"i_dac_{code}")
    initial = float(np.median(held[late][:5]))
    return settle_time(t[late], held[late], step_at, initial) / math.log(1 / SETTLE_BAND)


def levels(table):
    """(start, end) of each level of the fit run's staircase below KNEE_FROM, in stimulation."""
    time, voltage = column(table, "time"), column(table, "v_out")
    start = stimulation_start(table) + STIM_SETTLING
    inside = (time > start) & (voltage <= KNEE_FROM)
    if not np.any(inside):
        raise MeasureError(f"{table.path}: no level below {KNEE_FROM} V in stimulation")
    first = int(np.nonzero(inside)[0][0])
    t, v = time[first:], voltage[first:]
    # a level is where the source stands still: consecutive points within 0.1 mV
    still = np.abs(np.diff(v)) < 1e-4
    found, begin = [], None
    for k, flat in enumerate(still):
        if flat and begin is None:
            begin = k
        elif not flat and begin is not None:
            found.append((float(t[begin]), float(t[k])))
            begin = None
    if begin is not None:
        found.append((float(t[begin]), float(t[-1])))
    found = [(a, b) for a, b in found if b - a >= 2 * LEVEL_WINDOW + 0.1e-6]
    if len(found) < 8:
        raise MeasureError(f"{table.path}: {len(found)} levels below {KNEE_FROM} V, at least 8 needed")
    return found


def level_values(table, code):
    """[(voltage, current, settled)] at the end of each staircase level, for the channel 'code'."""
    time, voltage = column(table, "time"), column(table, "v_out")
    current = column(table, f"i_{code}")
    values = []
    for _, end in levels(table):
        last = window_mean(time, current, end, LEVEL_WINDOW)
        before = window_mean(time, current, end - LEVEL_WINDOW - 0.1e-6, LEVEL_WINDOW)
        settled = abs(last - before) <= UNSETTLED * max(abs(last), 1e-9)
        values.append((window_mean(time, voltage, end, LEVEL_WINDOW), last, settled))
    return values


def knee_curve(table, code, plateau):
    """(voltages, currents normalised to the plateau) of the settled staircase levels."""
    points = [(v, i / plateau) for v, i, settled in level_values(table, code) if settled]
    if len(points) < 6:
        raise MeasureError(f"{table.path}: {len(points)} settled levels for {code}, at least 6 needed")
    voltage, share = zip(*points)
    return np.array(voltage), np.array(share)


def flag_voltage(table, code):
    """Output voltage at which the flag rises on the staircase: between the last level where
    it is low and the first where it is high."""
    time = column(table, "time")
    flag = column(table, f"flag_{code}")
    threshold = logic_threshold(column(table, "stim"), "stim")
    spans = levels(table)
    high = [float(np.interp(end, time, flag)) >= threshold for _, end in spans]
    if high[0]:
        raise MeasureError(f"{table.path}: flag_{code} is already high at {KNEE_FROM} V")
    if not any(high):
        raise MeasureError(f"{table.path}: flag_{code} never rises on the staircase")
    first = high.index(True)
    volts = [float(np.interp(end, time, column(table, "v_out"))) for _, end in spans]
    return (volts[first - 1] + volts[first]) / 2


def sweep_flag_voltage(table, code):
    """Output voltage at which the flag first rises on a falling sweep in stimulation."""
    time, voltage = column(table, "time"), column(table, "v_out")
    flag = column(table, f"flag_{code}")
    threshold = logic_threshold(column(table, "stim"), "stim")
    start = stimulation_start(table) + STIM_SETTLING
    if float(np.interp(start, time, flag)) >= threshold:
        raise MeasureError(f"{table.path}: flag_{code} is already high {STIM_SETTLING:.3g} s into stimulation")
    rise = edge(time, flag, threshold, "rise", after=start, name=f"flag_{code}")
    return float(np.interp(rise, time, voltage))


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no values to compare")
    return max(values, key=abs)


# ---- fitting ----

KNEE_START = {"vk0": 0.05, "rk": 150.0, "nk0": 3.0, "nk1": 10.0}
KNEE_BOUNDS = {"vk0": (1e-3, 0.5), "rk": (0, 2000), "nk0": (1, 30), "nk1": (0, 30)}
KNEE_NAMES = tuple(KNEE_START)


def fit_knee(curves, rout):
    """Knee parameters from {i_c: (voltages, normalised currents)}, one curve a code.

    Each curve is the current divided by the current at V0, so the copy does not enter; the
    model's output resistance is taken as fitted. Least squares on each code's own scale."""

    def params(x):
        return dict(zip(KNEE_NAMES, x), rout=rout, e_copy=0.0, i_off=0.0)

    def residuals(x):
        p = params(x)
        parts = []
        for i_c, (voltage, share) in curves.items():
            shape = knee(voltage, i_c, p) * (1 + (voltage - V0) / (rout * i_c)) / knee(V0, i_c, p)
            parts.append(shape - share)
        return np.concatenate(parts)

    low, high = zip(*(KNEE_BOUNDS[name] for name in KNEE_NAMES))
    found = least_squares(residuals, [KNEE_START[name] for name in KNEE_NAMES], bounds=(low, high))
    if not found.success:
        raise MeasureError(f"the knee fit failed: {found.message}")
    errors = residuals(found.x)
    return {name: float(value) for name, value in zip(KNEE_NAMES, found.x)}, float(np.max(np.abs(errors)))


def fit_copy(points, p):
    """e_copy and i_off from [(held current, output current at V0)] of two codes.

    The output at V0 is (i_h (1 + e) + i_off s_on) kn(V0); kn depends on the copy a little, so
    two rounds."""
    e_copy, i_off = 0.0, 0.0
    for _ in range(3):
        rows, right = [], []
        for i_hold, i_out in points:
            trial = dict(p, e_copy=e_copy, i_off=i_off)
            i_c, s_on = copied(i_hold, trial)
            rows.append([i_hold, s_on])
            right.append(i_out / float(knee(V0, i_c, trial)))
        gain, i_off = np.linalg.solve(np.array(rows), np.array(right))
        e_copy = float(gain) - 1
    return e_copy, float(i_off)


def fit_flag(crossings, p, i_fs=FULL_SCALE):
    """loss_flag and p_flag from [(held current, transistor flag voltage)] of two codes.

    The model's flag is half way where its knee's loss equals loss_flag (i_fs / i)^p_flag; so
    that it rises where the transistors' does, take the model's own loss at those voltages."""
    (h_a, v_a), (h_b, v_b) = crossings
    logs = []
    for i_hold, voltage in crossings:
        i_c, _ = copied(i_hold, p)
        loss = 1 - float(knee(voltage, i_c, p))
        if not 0 < loss < 1:
            raise MeasureError(f"the knee's loss at the flag voltage {voltage:.4g} V is {loss:.4g}")
        logs.append((math.log(i_fs / math.sqrt(i_c * i_c + I_MIN * I_MIN)), math.log(loss)))
    (x_a, y_a), (x_b, y_b) = logs
    if abs(x_a - x_b) < 1e-9:
        raise MeasureError("the two codes hold the same current")
    p_flag = (y_b - y_a) / (x_b - x_a)
    return math.exp(y_a - p_flag * x_a), p_flag


def fit(fit_table, rout_table, codes=(("fs", 500e-6), ("low", 31e-6))):
    """Every fitted parameter, and notes on the fit, from the fit run and the output resistance run."""
    names = [name for name, _ in codes]
    stored = {name: storage_point(fit_table, name) for name in names}
    line = fit_dac_line(list(stored.values()))
    tau = max(storage_tau(fit_table, name, line) for name in names)
    rout = output_resistance(rout_table)["rout_mohm"] * 1e6
    if rout <= 0:
        raise MeasureError(f"output resistance {rout:.4g} ohm is not positive")

    plateaus = {}
    for name in names:
        level, current = plateau_current(fit_table, name)
        if abs(level - V0) > 1e-3:
            raise MeasureError(f"the fit run's first plateau is at {level:.4g} V, not {V0} V")
        plateaus[name] = current
    curves = {plateaus[name]: knee_curve(fit_table, name, plateaus[name]) for name in names}
    shape, _ = fit_knee(curves, rout)
    p = dict(shape, rout=rout)
    e_copy, i_off = fit_copy([(stored[name][1], plateaus[name]) for name in names], p)
    p.update(e_copy=e_copy, i_off=i_off)
    loss_flag, p_flag = fit_flag([(stored[name][1], flag_voltage(fit_table, name)) for name in names], p)
    p.update(g_dac=line[0], v_dac=line[1], tau=tau, loss_flag=loss_flag, p_flag=p_flag)
    # the fitted knee against the settled levels, in the comparison's unit (% of full scale)
    knee_misses = [abs(float(output_current(v, stored[name][1], p)) - i)
                   for name in names for v, i, settled in level_values(fit_table, name) if settled]
    notes = {"knee_err_pct": 100 * max(knee_misses) / FULL_SCALE}
    for name in names:
        notes[f"stored_{name}_ua"] = 1e6 * stored[name][1]
        notes[f"v_dac_{name}_v"] = stored[name][0]
        notes[f"out_{name}_ua"] = 1e6 * plateaus[name]
        notes[f"flag_{name}_v"] = flag_voltage(fit_table, name)
    return {name: p[name] for name in FITTED}, notes


# ---- comparison ----

def sweep_window(table, vdd):
    """Points of a comparison sweep in stimulation, settled, with the output from COMPARE_FROM to vdd."""
    time, voltage = column(table, "time"), column(table, "v_out")
    start = stimulation_start(table) + STIM_SETTLING
    part = (time >= start) & (voltage >= COMPARE_FROM) & (voltage <= vdd + 1e-3)
    if np.count_nonzero(part) < 20:
        raise MeasureError(f"{table.path}: too few points from {COMPARE_FROM} V to vdd in stimulation")
    if voltage[part].min() > COMPARE_FROM + 0.02 or voltage[part].max() < vdd - 0.02:
        raise MeasureError(f"{table.path}: the sweep covers {voltage[part].min():.3g} to {voltage[part].max():.3g} V, "
                           f"not {COMPARE_FROM} V to vdd ({vdd:.3g} V)")
    return part


def compare(transistors, model, code, vdd, full_scale=FULL_SCALE):
    """Largest |I_model - I_transistors| over the transistors' sweep from COMPARE_FROM to vdd, in % of full scale.

    Both runs take the same source waveform, so the model's current is read at the
    transistors' time points (every point of the sweep, not the fitted ones)."""
    part = sweep_window(transistors, vdd)
    time = column(transistors, "time")[part]
    reference = column(transistors, f"i_{code}")[part]
    model_time = column(model, "time")
    if model_time[0] > time[0] or model_time[-1] < time[-1]:
        raise MeasureError(f"{model.path}: the model run does not cover the transistors' sweep")
    ours = np.interp(time, model_time, column(model, f"i_{code}"))
    difference = np.abs(ours - reference)
    worst = int(np.argmax(difference))
    return 100 * float(difference[worst]) / full_scale, float(column(transistors, "v_out")[part][worst])


def worst_compare(reference, other, vdd, codes=("fs", "low")):
    """compare() at each code: the largest difference and its voltage, over the codes."""
    found = [compare(reference, other, code, vdd) for code in codes]
    return max(found, key=lambda pair: pair[0])


def level_error(transistors, model, code, full_scale=FULL_SCALE):
    """Largest difference over the settled levels of the fit run's staircase, in % of full scale."""
    ours = {round(v, 4): i for v, i, _ in level_values(model, code)}
    misses = [abs(ours[round(v, 4)] - i) for v, i, settled in level_values(transistors, code) if settled
              and round(v, 4) in ours]
    if not misses:
        raise MeasureError(f"{model.path}: no staircase level in common with {transistors.path}")
    return 100 * max(misses) / full_scale


def model_card(params, vlogic, name="rubis_fit"):
    """The .model line of the compiled model with these parameters."""
    values = " ".join(f"{key}={params[key]:.10g}" for key in FITTED)
    return f".model {name} rubis_model vlogic={vlogic:.10g} {values}\n"


def read_card(text, name="rubis_fit"):
    """vlogic and every fitted parameter from the .model line of a card."""
    lines = [line for line in text.splitlines() if line.split()[:3] == [".model", name, "rubis_model"]]
    if len(lines) != 1:
        raise MeasureError(f"the card holds {len(lines)} .model lines of {name}, not one")
    values = {}
    for field in lines[0].split()[3:]:
        key, equals, value = field.partition("=")
        try:
            values[key] = float(value)
        except ValueError:
            raise MeasureError(f"the card's field {field!r} is not name=number") from None
        if not equals or not math.isfinite(values[key]):
            raise MeasureError(f"the card's field {field!r} is not name=number")
    missing = [key for key in ("vlogic",) + FITTED if key not in values]
    extra = [key for key in values if key not in ("vlogic",) + FITTED]
    if missing or extra:
        raise MeasureError(f"the card lacks {' '.join(missing) or 'nothing'} and has unknown {' '.join(extra) or 'nothing'}")
    return values
