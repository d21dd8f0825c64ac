import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rubis_meas.measure import (MeasureError, Table, compliance, copy_error, droop, edge, flag_trip, good_cycles,
                                output_resistance, read_table, settle_error, window_mean)

ROOT = Path(__file__).resolve().parents[1]


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def pulse(time, start, end, high=1.2, rise=1e-9):
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - end) / rise, 0, 1)
    return high * (up - down)


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "rubis_meas", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=30)


# edges and windows

def test_edge_picks_direction_and_first_after():
    time = np.linspace(0, 10, 11)
    signal = np.array([0, 0, 2, 2, 0, 0, 0, 2, 2, 0, 0], dtype=float)
    assert edge(time, signal, 1, "rise") == pytest.approx(1.5)
    assert edge(time, signal, 1, "fall") == pytest.approx(3.5)
    assert edge(time, signal, 1, "rise", after=2) == pytest.approx(6.5)
    assert edge(time, signal, 1.5, "rise") == pytest.approx(1.75)
    with pytest.raises(MeasureError):
        edge(time, signal, 1, "rise", after=7)


def test_window_mean_on_uneven_axis():
    time = np.array([0, 1, 1.1, 1.2, 4, 10])
    signal = 3 * time + 1
    assert window_mean(time, signal, 10, 6) == pytest.approx(3 * 7 + 1)
    assert window_mean(time, signal, 3, 2) == pytest.approx(3 * 2 + 1)
    square = time ** 2
    assert window_mean(time, square, 10, 6) == pytest.approx((16 + 100) / 2)
    with pytest.raises(MeasureError):
        window_mean(time, signal, 10, 11)


# copy

def copy_case(fs_out, low_out):
    time = np.linspace(0, 5e-6, 5001)
    return {"time": time,
            "i_dac_fs": 500e-6 + 20 * (time - 0.9505e-6),
            "i_out_fs": np.where(time > 2.5e-6, fs_out, 0.0),
            "i_dac_low": np.where(time < 1.2e-6, 45e-6, 31e-6),
            "i_out_low": np.where(time > 2.5e-6, low_out, 7e-6),
            "s1_fs": pulse(time, 0.5e-6, 1e-6, high=3.3),
            "s1_low": pulse(time, 0.5e-6, 1.3e-6, high=3.3),
            "stim": pulse(time, 2e-6, 4e-6)}


def test_copy_error_known():
    figures = copy_error(Table("copy", copy_case(511e-6, 30e-6)))
    assert figures["err_fs_pct"] == pytest.approx(2.2, rel=1e-6)
    assert figures["err_low_pct"] == pytest.approx(100 / 31, rel=1e-6)


def test_copy_error_needs_falling_stim():
    case = copy_case(500e-6, 31e-6)
    case["stim"] = np.zeros_like(case["time"])
    with pytest.raises(MeasureError, match="stim never goes high"):
        copy_error(Table("copy", case))


# compliance

def sweep_case(trip, loss_at_trip, slope=0.0, flag_start=0.0, drift=0.0, code=500e-6):
    voltage = np.linspace(1.5, 0, 15001)
    time = np.linspace(0, 1e-3, voltage.size)
    knee = np.where(voltage < 0.3, loss_at_trip * ((0.3 - voltage) / (0.3 - trip)) ** 2, 0.0)
    # the held current drifts by the share drift over the sweep, in both channels alike
    twin = code * (1 + drift * time / time[-1])
    current = twin * (1 + slope * (voltage - 1.5) - knee)
    flag = np.clip((trip + 0.01 - voltage) / 0.02, 0, 1) * 1.2
    flag = np.maximum(flag, flag_start)
    return {"time": time, "v_out": voltage, "i_out": current, "i_twin": twin, "flag": flag,
            "flag_twin": np.zeros_like(time)}


def compliance_tables(fs=(0.21, 0.034), low=(0.12, 0.02), fs_fast=(0.24, 0.041), low_fast=(0.15, 0.028)):
    return [Table(name, sweep_case(*case, code=500e-6 if name.startswith("fs") else 31e-6))
            for name, case in (("fs", fs), ("low", low), ("fs_fast", fs_fast), ("low_fast", low_fast))]


def test_flag_trip_known():
    voltage, loss = flag_trip(Table("fs", sweep_case(0.21, 0.034)))
    assert voltage == pytest.approx(0.21, abs=1e-4)
    assert loss == pytest.approx(3.4, abs=0.01)


@pytest.mark.parametrize("drift", [0.0027, -0.0027, 0.02])
def test_twin_cancels_a_drifting_reference(drift):
    case = sweep_case(0.12, 0.0466, drift=drift, code=31e-6)
    voltage, loss = flag_trip(Table("low", case))
    assert voltage == pytest.approx(0.12, abs=1e-4)
    assert loss == pytest.approx(4.66, abs=0.01)
    # the old reference, the swept current at 1.5 V, reads the drift as loss or gain
    trip = np.interp(-0.12, -case["v_out"], case["time"])
    naive = 100 * (1 - np.interp(trip, case["time"], case["i_out"]) / case["i_out"][0])
    assert abs(naive - loss) > 0.2


def test_headroom_against_the_twin_at_the_same_instant():
    figures = compliance(*compliance_tables())
    drifting = compliance(*[Table(table.path, sweep_case(*case, drift=0.01, code=code)) for table, case, code in
                            zip(compliance_tables(), ((0.21, 0.034), (0.12, 0.02), (0.24, 0.041), (0.15, 0.028)),
                                (500e-6, 31e-6, 500e-6, 31e-6))])
    assert figures["hr_err_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["hr150_err_pct"] == pytest.approx(3.4 * (0.15 / 0.09) ** 2, abs=0.01)
    for name, value in figures.items():
        assert drifting[name] == pytest.approx(value, abs=1e-3)


def test_compliance_known_and_distinct_channels():
    tables = compliance_tables()
    tables[0] = Table("fs", sweep_case(0.21, 0.034, slope=0.01))
    figures = compliance(*tables)
    assert figures["hr_err_pct"] == pytest.approx(1.2, abs=1e-3)
    assert figures["hr150_err_pct"] == pytest.approx(1.35 + 3.4 * (0.15 / 0.09) ** 2, abs=0.01)
    assert figures["flag_fs_v"] == pytest.approx(0.21, abs=1e-4)
    assert figures["flag_fs_loss_pct"] == pytest.approx(100 * (0.01 * 1.29 + 0.034), abs=0.01)
    assert figures["flag_low_v"] == pytest.approx(0.12, abs=1e-4)
    assert figures["flag_low_loss_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["hr150_err_fast_pct"] == pytest.approx(4.1 * (0.15 / 0.06) ** 2, abs=0.01)
    assert figures["flag_fs_fast_v"] == pytest.approx(0.24, abs=1e-4)
    assert figures["flag_fs_loss_fast_pct"] == pytest.approx(4.1, abs=0.01)
    assert figures["flag_low_fast_v"] == pytest.approx(0.15, abs=1e-4)
    assert figures["flag_low_loss_fast_pct"] == pytest.approx(2.8, abs=0.01)


def test_compliance_channels_in_both_orders():
    fs, low, fs_fast, low_fast = compliance_tables()
    figures = compliance(fs, low, fs_fast, low_fast)
    swapped = compliance(low, fs, low_fast, fs_fast)
    for code, other in (("fs", "low"), ("low", "fs")):
        for suffix in ("", "_fast"):
            assert swapped[f"flag_{code}{suffix}_v"] == figures[f"flag_{other}{suffix}_v"]
            assert swapped[f"flag_{code}_loss{suffix}_pct"] == figures[f"flag_{other}_loss{suffix}_pct"]
    slow_first = compliance(fs_fast, low_fast, fs, low)
    assert slow_first["flag_fs_loss_pct"] == pytest.approx(4.1, abs=0.01)
    assert slow_first["flag_fs_loss_fast_pct"] == pytest.approx(3.4, abs=0.01)


def test_swapped_twin_and_swept_columns_fail():
    case = sweep_case(0.12, 0.0466, code=31e-6)
    case["i_out"], case["i_twin"] = case["i_twin"], case["i_out"]
    with pytest.raises(MeasureError, match="swapped"):
        flag_trip(Table("low", case))


def test_twin_must_hold_its_code_and_its_compliance():
    case = sweep_case(0.21, 0.034)
    case["i_twin"] = case["i_twin"] / 2
    with pytest.raises(MeasureError, match="differ by more than"):
        flag_trip(Table("fs", case))
    case = sweep_case(0.21, 0.034)
    case["flag_twin"] = case["flag"]
    with pytest.raises(MeasureError, match="twin's flag rises"):
        flag_trip(Table("fs", case))


def test_flag_first_rise_wins():
    case = sweep_case(0.1, 0.03)
    glitch = (np.abs(case["v_out"] - 0.25) < 0.005) * 1.2
    case["flag"] = np.maximum(case["flag"], glitch)
    trip, loss = flag_trip(Table("fs", case))
    assert trip == pytest.approx(0.255, abs=1e-3)
    assert loss == pytest.approx(3 * (0.045 / 0.2) ** 2, abs=0.01)


def test_flag_high_at_start_or_never():
    with pytest.raises(MeasureError, match="already high"):
        flag_trip(Table("fs", sweep_case(0.21, 0.03, flag_start=1.2)))
    case = sweep_case(0.21, 0.03)
    case["flag"] = np.zeros_like(case["flag"])
    with pytest.raises(MeasureError, match="never goes high"):
        flag_trip(Table("fs", case))


def test_compliance_garbled_or_missing_files_fail(tmp_path):
    for table in compliance_tables():
        write(tmp_path / f"compliance_{table.path}.dat", table)
    result = run("compliance", str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["flag_low_loss_pct"]) == pytest.approx(2.0, abs=0.01)
    assert float(lines["flag_low_loss_fast_pct"]) == pytest.approx(2.8, abs=0.01)
    (tmp_path / "compliance_low_fast.dat").unlink()
    result = run("compliance", str(tmp_path))
    assert result.returncode != 0 and "compliance_low_fast.dat: file not found" in result.stderr
    assert result.stdout == ""
    case = compliance_tables()[3]
    del case["i_twin"]
    write(tmp_path / "compliance_low_fast.dat", case)
    result = run("compliance", str(tmp_path))
    assert result.returncode != 0 and "no column 'i_twin'" in result.stderr
    path = tmp_path / "compliance_fs.dat"
    text = path.read_text().splitlines()
    text[100] = " ".join(text[100].split()[:-1])
    path.write_text("\n".join(text) + "\n")
    result = run("compliance", str(tmp_path))
    assert result.returncode != 0 and "line 101 has 5 fields, expected 6" in result.stderr


# output resistance

def rout_case(resistance, drift=2e-6 / 60e-6, noise=0.0, rise=5e-9, kick=0.0):
    time = np.linspace(0, 60e-6, 6001)
    voltage = 1.4 + 0.2 * (pulse(time, 25e-6, 42.5e-6, high=1.0, rise=rise))
    rng = np.random.default_rng(7)
    current = 500e-6 + (voltage - 1.4) / resistance + drift * time + noise * rng.standard_normal(time.size)
    # the loop's answer to each ramp, starting with the ramp
    for start, sign in ((25e-6, 1), (42.5e-6, -1)):
        after = time >= start
        current[after] += sign * kick * np.exp(-(time[after] - start) / 0.3e-6)
    return {"time": time, "v_out": voltage, "i_out": current}


def test_rout_known_with_drift():
    figures = output_resistance(Table("rout", rout_case(7.3e6)))
    assert figures["rout_mohm"] == pytest.approx(7.3, rel=1e-3)


def test_rout_window_ends_before_the_next_ramp():
    # 1 us ramps and a 0.2 uA answer to each: the first ramp points lie within the plateau
    # tolerance, and a window that reached them would read about 10 MOhm here
    figures = output_resistance(Table("rout", rout_case(20e6, rise=1e-6, kick=0.2e-6)))
    assert figures["rout_mohm"] == pytest.approx(20, rel=1e-3)


def test_rout_negative_is_reported():
    figures = output_resistance(Table("rout", rout_case(-2.5e6)))
    assert figures["rout_mohm"] == pytest.approx(-2.5, rel=1e-3)


def test_rout_step_below_noise_floor_fails():
    with pytest.raises(MeasureError, match="noise floor"):
        output_resistance(Table("rout", rout_case(1e12, noise=1e-9)))


# settle

SETTLE_CHANNELS = ("fs_short", "fs_long", "low_short", "low_long", "fs_250ns", "low_250ns")


def settle_case(short_fs=495e-6, long_fs=500e-6, short_low=31e-6, long_low=31.31e-6, quarter_fs=450e-6,
                quarter_low=29e-6, stored=None, first=None):
    time = np.linspace(0, 3e-6, 3001)
    case = {"time": time, "stim": pulse(time, 1.5e-6, 2.5e-6),
            "i_fs_short": np.full_like(time, short_fs), "i_fs_long": np.full_like(time, long_fs),
            "i_low_short": np.full_like(time, short_low), "i_low_long": np.full_like(time, long_low),
            "i_fs_250ns": np.full_like(time, quarter_fs), "i_low_250ns": np.full_like(time, quarter_low)}
    codes = {"fs": 500e-6, "low": 31e-6}
    for number, channel in enumerate(SETTLE_CHANNELS):
        code = codes[channel.split("_")[0]]
        value = (stored or {}).get(channel, code)
        other = (first or {}).get(channel, codes["low" if channel.startswith("fs") else "fs"])
        # the other code stored first, the own code to the second opening of S1, then the
        # line current collapses; only the 100 ns before that opening count
        opens = 1.0e-6 + 0.05e-6 * number
        case[f"s1_{channel}"] = pulse(time, 0.1e-6, 0.4e-6, high=3.3) + pulse(time, 0.6e-6, opens, high=3.3)
        case[f"i_dac_{channel}"] = np.where(time < 0.5e-6, other, np.where(time < opens + 5e-9, value, 2 * code))
    return case


def test_settle_known_both_orders():
    for short, long in ((495e-6, 500e-6), (505e-6, 500e-6)):
        figures = settle_error(Table("settle", settle_case(short_fs=short, long_fs=long)))
        assert figures["err_fs_pct"] == pytest.approx(1.0, rel=1e-6)
        assert figures["err_low_pct"] == pytest.approx(100 * 0.31 / 31.31, rel=1e-6)


def test_settle_250ns_known_both_orders():
    figures = settle_error(Table("settle", settle_case()))
    assert figures["err_fs_250ns_pct"] == pytest.approx(10.0, rel=1e-6)
    assert figures["err_low_250ns_pct"] == pytest.approx(100 * 2.31 / 31.31, rel=1e-6)
    # against the 5 us storage, never against the 500 ns one
    figures = settle_error(Table("settle", settle_case(short_fs=450e-6, quarter_fs=495e-6)))
    assert figures["err_fs_250ns_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["err_fs_pct"] == pytest.approx(10.0, rel=1e-6)
    figures = settle_error(Table("settle", settle_case(quarter_fs=1000e-6, quarter_low=35e-6)))
    assert figures["err_fs_250ns_pct"] == pytest.approx(100.0, rel=1e-6)
    assert figures["err_low_250ns_pct"] == pytest.approx(100 * 3.69 / 31.31, rel=1e-6)


def test_settle_prints_each_stored_current():
    stored = {"fs_short": 510e-6, "fs_long": 490e-6, "low_short": 30e-6, "low_long": 32e-6,
              "fs_250ns": 470e-6, "low_250ns": 33.1e-6}
    first = {"fs_short": 30e-6, "fs_long": 32e-6, "low_short": 510e-6, "low_long": 490e-6,
             "fs_250ns": 30.5e-6, "low_250ns": 505e-6}
    figures = settle_error(Table("settle", settle_case(stored=stored, first=first)))
    for channel, value in first.items():
        assert figures[f"other_{channel}_ua"] == pytest.approx(value * 1e6, rel=1e-3)
    for channel, value in stored.items():
        if channel.endswith("250ns"):
            # unsettled after 250 ns, so neither checked nor printed
            assert f"stored_{channel}_ua" not in figures
        else:
            assert figures[f"stored_{channel}_ua"] == pytest.approx(value * 1e6, rel=1e-3)


@pytest.mark.parametrize("channel, value", [("fs_short", 250e-6), ("fs_long", 253.5e-6),
                                            ("low_short", 16.3e-6), ("low_long", 15.5e-6),
                                            ("fs_long", 530e-6), ("low_short", 29.3e-6)])
def test_settle_fails_on_a_wrong_stored_current(channel, value):
    with pytest.raises(MeasureError, match=f"channel {channel} stored"):
        settle_error(Table("settle", settle_case(stored={channel: value})))


@pytest.mark.parametrize("channel, value", [("fs_250ns", 15.5e-6), ("low_250ns", 250e-6),
                                            ("fs_short", 15.5e-6), ("low_long", 253.5e-6),
                                            ("fs_250ns", 500e-6), ("low_250ns", 31e-6)])
def test_settle_fails_on_a_wrong_first_storage(channel, value):
    with pytest.raises(MeasureError, match=f"channel {channel} stored"):
        settle_error(Table("settle", settle_case(first={channel: value})))


def test_settle_stored_current_needs_s1_to_open_twice():
    case = settle_case()
    case["s1_low_long"] = np.zeros_like(case["time"])
    with pytest.raises(MeasureError, match="s1_low_long never goes high"):
        settle_error(Table("settle", case))
    case = settle_case()
    case["s1_fs_short"] = np.where(case["time"] < 1.6e-6, 3.3, 0.0)
    with pytest.raises(MeasureError, match="s1_fs_short does not open twice.*: 0 openings"):
        settle_error(Table("settle", case))
    case = settle_case()
    case["s1_low_250ns"] = pulse(case["time"], 0.6e-6, 1.25e-6, high=3.3)
    with pytest.raises(MeasureError, match="s1_low_250ns does not open twice.*: 1 openings"):
        settle_error(Table("settle", case))


def test_settle_garbled_file_fails(tmp_path):
    path = write(tmp_path / "settle.dat", settle_case())
    result = run("settle", str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["stored_fs_short_ua"]) == pytest.approx(500, rel=1e-4)
    assert float(lines["err_fs_pct"]) == pytest.approx(1.0, rel=1e-4)
    assert float(lines["err_low_250ns_pct"]) == pytest.approx(100 * 2.31 / 31.31, rel=1e-4)
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e-04", "e-0A", 1)
    path.write_text("\n".join(text) + "\n")
    result = run("settle", str(tmp_path))
    assert result.returncode != 0 and "line 41 is not numeric" in result.stderr
    assert result.stdout == ""
    case = settle_case()
    del case["i_dac_low_long"]
    write(tmp_path / "settle.dat", case)
    result = run("settle", str(tmp_path))
    assert result.returncode != 0 and "no column 'i_dac_low_long'" in result.stderr
    case = settle_case()
    del case["i_low_250ns"]
    write(tmp_path / "settle.dat", case)
    result = run("settle", str(tmp_path))
    assert result.returncode != 0 and "no column 'i_low_250ns'" in result.stderr


# hold droop

DROOP_CHANNELS = ("low_twin", "low_out03", "low_out15", "low_outvdd")


def droop_case(drifts=None, hold=1e-3, twin=31e-6):
    """Twin stimulated at 5 us, the others after hold more; each current scaled by 1 + drift * hold."""
    time = np.concatenate((np.linspace(0, 20e-6, 4001), np.linspace(21e-6, hold, 200),
                           hold + np.linspace(1e-6, 20e-6, 3801)))
    case = {"time": time}
    for number, channel in enumerate(DROOP_CHANNELS):
        late = channel != "low_twin"
        start = 5e-6 + (hold if late else 0)
        level = 31e-6 * (1 + (drifts or {}).get(channel, 0.0) / 100 * hold / 1e-3) if late else twin
        # the loop settles within the first 2 us of S2 closed, and the currents read from the
        # 9th to the 10th; a later 30 % step shows a window taken too late
        shape = np.where(time < start + 2e-6, 1.3, np.where(time < start + 10.2e-6, 1.0, 0.7))
        case[f"s2_{channel}"] = np.where(time > start, 3.3, 0.0)
        case[f"i_{channel}"] = np.where(time > start, level * shape, 0.0)
        if late:
            case[f"x_{channel}"] = np.where(time < start, 0.1 * number, 1.5)
    return case


def test_droop_known():
    drifts = {"low_out03": 1.2, "low_out15": -0.4, "low_outvdd": 0.7}
    figures = droop(Table("droop", droop_case(drifts)))
    for channel, value in drifts.items():
        assert figures[f"{channel}_pct"] == pytest.approx(value, rel=1e-3)
    assert figures["droop_low_pct"] == pytest.approx(1.2, rel=1e-3)
    assert figures["twin_ua"] == pytest.approx(31, rel=1e-6)
    assert figures["x_low_out03_v"] == pytest.approx(0.1, abs=1e-6)
    assert figures["x_low_outvdd_v"] == pytest.approx(0.3, abs=1e-6)


def test_droop_sign_follows_the_late_channel():
    figures = droop(Table("droop", droop_case({"low_out15": -2.5})))
    assert figures["low_out15_pct"] == pytest.approx(-2.5, rel=1e-3)
    assert figures["droop_low_pct"] == pytest.approx(2.5, rel=1e-3)
    # a late channel that gained against a twin which was itself 2 % high reads the difference
    figures = droop(Table("droop", droop_case({"low_out15": 1.0}, twin=31.62e-6)))
    assert figures["low_out15_pct"] == pytest.approx(100 * (31.31 / 31.62 - 1), rel=1e-3)


def test_droop_is_per_millisecond():
    figures = droop(Table("droop", droop_case({"low_out15": 1.2}, hold=2e-3)))
    assert figures["low_out15_pct"] == pytest.approx(1.2, rel=1e-3)
    with pytest.raises(MeasureError, match="not 0.5 ms or more"):
        droop(Table("droop", droop_case(hold=0.2e-3)))


@pytest.mark.parametrize("first, second", [("low_out03", "low_outvdd"), ("low_outvdd", "low_out03"),
                                           ("low_out15", "low_out03")])
def test_droop_worst_in_either_order(first, second):
    figures = droop(Table("droop", droop_case({first: -1.9, second: 0.6})))
    assert figures["droop_low_pct"] == pytest.approx(1.9, rel=1e-3)
    figures = droop(Table("droop", droop_case({first: 0.6, second: -1.9})))
    assert figures["droop_low_pct"] == pytest.approx(1.9, rel=1e-3)


def test_droop_twin_of_the_wrong_code_fails():
    with pytest.raises(MeasureError, match="twin carries 15.5 uA"):
        droop(Table("droop", droop_case(twin=15.5e-6)))
    with pytest.raises(MeasureError, match="twin carries 500 uA"):
        droop(Table("droop", droop_case(twin=500e-6)))


def test_droop_needs_each_stimulation():
    case = droop_case()
    case["s2_low_out15"] = np.zeros_like(case["time"])
    with pytest.raises(MeasureError, match="s2_low_out15 never goes high"):
        droop(Table("droop", case))
    # a run that stops before the window of the last stimulation has ended
    case = droop_case()
    cut = case["time"] < 1.013e-3
    with pytest.raises(MeasureError, match="lies outside the data"):
        droop(Table("droop", {name: values[cut] for name, values in case.items()}))


def test_droop_garbled_file_fails(tmp_path):
    path = write(tmp_path / "droop.dat", droop_case({"low_outvdd": 1.39}))
    result = run("droop", str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["droop_low_pct"]) == pytest.approx(1.39, rel=1e-3)
    text = path.read_text().splitlines()
    text[7] = text[7].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    result = run("droop", str(tmp_path))
    assert result.returncode != 0 and "line 8 is not numeric" in result.stderr
    assert result.stdout == ""
    case = droop_case()
    del case["x_low_out03"]
    write(tmp_path / "droop.dat", case)
    result = run("droop", str(tmp_path))
    assert result.returncode != 0 and "no column 'x_low_out03'" in result.stderr
    (tmp_path / "droop.dat").unlink()
    result = run("droop", str(tmp_path))
    assert result.returncode != 0 and "droop.dat: file not found" in result.stderr


# files and command line

def test_read_table_rejects_bad_files(tmp_path):
    good = write(tmp_path / "good.dat", {"time": np.arange(5.0), "a": np.ones(5)})
    assert read_table(good)["a"].sum() == 5
    with pytest.raises(MeasureError, match="not found"):
        read_table(tmp_path / "missing.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(good.read_text().replace("1.00000000e+00", "1.0O", 1))
    with pytest.raises(MeasureError, match="line 2 is not numeric"):
        read_table(garbled)
    short = tmp_path / "short.dat"
    short.write_text(good.read_text() + "5 1 2\n")
    with pytest.raises(MeasureError, match="3 fields"):
        read_table(short)
    nan = tmp_path / "nan.dat"
    nan.write_text(good.read_text().replace("1.00000000e+00", "nan", 1))
    with pytest.raises(MeasureError, match="NaN"):
        read_table(nan)
    with pytest.raises(MeasureError, match="rows"):
        write(tmp_path / "few.dat", {"time": np.arange(2.0), "a": np.ones(2)})
        read_table(tmp_path / "few.dat")


def test_cli_prints_figures(tmp_path):
    write(tmp_path / "copy.dat", copy_case(511e-6, 30e-6))
    result = run("copy", str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["err_fs_pct"]) == pytest.approx(2.2, abs=1e-4)
    assert float(lines["err_low_pct"]) == pytest.approx(3.22581, abs=1e-4)


def test_cli_reads_signoff_dir(tmp_path):
    for table in compliance_tables():
        write(tmp_path / f"compliance_{table.path}.dat", table)
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = run("compliance", environment=environment)
    assert result.returncode == 0, result.stderr
    assert "flag_fs_v = 0.21" in result.stdout


def test_cli_fails_loudly(tmp_path):
    assert run("rout", str(tmp_path)).returncode != 0
    case = rout_case(7.3e6)
    del case["i_out"]
    write(tmp_path / "rout.dat", case)
    result = run("rout", str(tmp_path))
    assert result.returncode != 0 and "no column 'i_out'" in result.stderr
    settle = settle_case()
    settle["stim"] = np.zeros_like(settle["time"])
    write(tmp_path / "settle.dat", settle)
    result = run("settle", str(tmp_path))
    assert result.returncode != 0 and "stim never goes high" in result.stderr
    assert result.stdout == ""
    assert run("nobench", str(tmp_path)).returncode != 0


# four-cycle run

CODES = (500e-6, 31e-6, 500e-6, 31e-6)
CYCLE = 20e-6


def cycles_case(end_scale=None, flag_at=None, off_at=None):
    time = np.linspace(0, 4 * CYCLE, 80001)
    case = {"time": time, "i_dac": np.zeros_like(time), "i_out": np.zeros_like(time),
            "flag": np.zeros_like(time), "store": np.zeros_like(time), "s1": np.zeros_like(time),
            "stim": np.zeros_like(time), "s2": np.zeros_like(time)}
    for index, code in enumerate(CODES):
        start = index * CYCLE
        case["store"] += pulse(time, start + 0.33e-6, start + 0.78e-6)
        case["s1"] += pulse(time, start + 0.48e-6, start + 0.98e-6, high=3.3)
        case["stim"] += pulse(time, start + 2.03e-6, start + 17.03e-6)
        case["s2"] += pulse(time, start + 2.18e-6, start + 17.18e-6, high=3.3)
        case["i_dac"] += np.where((time > start) & (time < start + 1e-6), code, 0.0)
        scale = (end_scale or {}).get(index, 1.0)
        # the current flows from just before S2's gate crosses half its swing to just after
        on = (time > start + 2.17e-6) & (time < start + 17.19e-6)
        ramp = 1 + (scale - 1) * np.clip((time - start - 10e-6) / 5e-6, 0, 1)
        case["i_out"] += np.where(on, code * ramp, 0.0)
    if flag_at is not None:
        case["flag"] += pulse(time, flag_at, flag_at + 50e-9)
    if off_at is not None:
        at, level = off_at
        case["i_out"] += np.where((time > at) & (time < at + 100e-9), level, 0.0)
    return Table("cycles", case)


def test_cycles_all_good():
    figures = good_cycles(cycles_case())
    assert figures["good_cycles"] == 4
    assert figures["cycle2_end_pct"] == pytest.approx(0, abs=0.01)
    assert figures["cycle1_charge_pct"] == pytest.approx(0, abs=1.5)


@pytest.mark.parametrize("bad", [0, 3])
def test_cycles_end_current_off_by_five_percent(bad):
    figures = good_cycles(cycles_case(end_scale={bad: 1.05}))
    assert figures["good_cycles"] == 3
    assert figures[f"cycle{bad + 1}_end_pct"] == pytest.approx(5, rel=0.01)
    other = 4 if bad == 0 else 1
    assert figures[f"cycle{other}_end_pct"] == pytest.approx(0, abs=0.01)


def test_cycles_two_percent_is_still_good():
    assert good_cycles(cycles_case(end_scale={1: 0.98}))["good_cycles"] == 4


@pytest.mark.parametrize("at, good", [(2.5e-6, 4), (5e-6, 3), (1.5e-6, 3), (18e-6, 3)])
def test_cycles_flag_only_blanked_early_in_stimulation(at, good):
    assert good_cycles(cycles_case(flag_at=CYCLE + at))["good_cycles"] == good


@pytest.mark.parametrize("level, good", [(4e-6, 4), (6e-6, 3), (-6e-6, 3)])
def test_cycles_current_in_hold(level, good):
    assert good_cycles(cycles_case(off_at=(2 * CYCLE + 1.5e-6, level)))["good_cycles"] == good


def test_cycles_missing_stimulation_counts_bad():
    case = cycles_case()
    case["s2"] = np.where(case["time"] > 3 * CYCLE, 0.0, case["s2"])
    assert good_cycles(case)["good_cycles"] == 3


def test_cycles_pulse_is_s2_not_the_request():
    # a wake of 1.5 us between the stim request and S2: the pulse and its charge follow S2
    case = cycles_case()
    time = case["time"]
    case["s2"] = np.zeros_like(time)
    case["i_out"] = np.zeros_like(time)
    for index, code in enumerate(CODES):
        start = index * CYCLE
        case["s2"] += pulse(time, start + 3.53e-6, start + 17.18e-6, high=3.3)
        case["i_out"] += np.where((time > start + 3.52e-6) & (time < start + 17.19e-6), code, 0.0)
    figures = good_cycles(case)
    assert figures["good_cycles"] == 4
    assert figures["cycle1_charge_pct"] == pytest.approx(0, abs=0.1)


def test_cycles_charge_follows_a_short_pulse():
    # S2 closes for 13.65 us where 15 us were asked: the charge is judged on S2's own window
    case = cycles_case()
    time = case["time"]
    late = (time % CYCLE > 2.17e-6) & (time % CYCLE < 3.52e-6)
    case["i_out"] = np.where(late, 0.0, case["i_out"])
    figures = good_cycles(case)
    assert figures["good_cycles"] == 0
    assert figures["cycle2_charge_pct"] == pytest.approx(100 * 1.35 / 15, rel=0.02)


def test_cycles_without_s2_fails(tmp_path):
    case = dict(cycles_case())
    del case["s2"]
    write(tmp_path / "cycles.dat", case)
    result = run("cycles", str(tmp_path))
    assert result.returncode != 0
    assert "no column 's2'" in result.stderr


def test_cycles_garbled(tmp_path):
    case = dict(cycles_case())
    del case["flag"]
    write(tmp_path / "cycles.dat", case)
    result = run("cycles", str(tmp_path))
    assert result.returncode != 0
    assert "no column 'flag'" in result.stderr


def test_cycles_reference_is_taken_when_s1_opens():
    case = cycles_case()
    time = case["time"]
    late = (time % CYCLE > 0.85e-6) & (time % CYCLE < 1e-6)
    case["i_dac"] = np.where(late, case["i_dac"] * 1.1, case["i_dac"])
    figures = good_cycles(case)
    assert figures["good_cycles"] == 0
    assert figures["cycle3_end_pct"] == pytest.approx(100 * (1 - 1 / 1.1), rel=0.01)
