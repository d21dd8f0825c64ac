import math

import numpy as np
import pytest

from rubis_meas.measure import MeasureError, Table, read_table
from rubis_meas.wake import wake_cycles, wake_error

CLOCK = 50e-9
WAKE = 2e-6


def wake_case(vdn_step=2e-3, tail_step=0.05, fold_steps=(0.03, -0.01), tau=200e-9, stop=16e-6):
    """Exponential recoveries from the given steps (V, fractions) at the wake, 2 us in."""
    time = np.linspace(0, stop, 16001)
    decay = np.where(time < WAKE, 1.0, np.exp(-(time - WAKE) / tau))
    return {
        "time": time,
        "vdn": 0.08 + vdn_step * decay,
        "tail": 5e-6 * (1 + tail_step * decay),
        "fold_a": 1e-6 * (1 + fold_steps[0] * decay),
        "fold_b": 1.1e-6 * (1 + fold_steps[1] * decay),
    }


def test_wake_error_known_answer():
    end = WAKE + 30 * CLOCK
    figures = wake_error(Table("wake", wake_case()), end)
    decay = math.exp(-30 * CLOCK / 200e-9)
    assert figures["vdn_uv"] == pytest.approx(2e3 * decay, rel=1e-3)
    assert figures["tail_pct"] == pytest.approx(5 * decay, rel=1e-3)
    assert figures["fold_pct"] == pytest.approx(3 * decay, rel=1e-3)


def test_wake_error_fold_takes_the_larger_with_its_sign_in_both_orders():
    end = WAKE + 10 * CLOCK
    decay = math.exp(-10 * CLOCK / 200e-9)
    first = wake_error(Table("wake", wake_case(fold_steps=(0.01, -0.04))), end)
    second = wake_error(Table("wake", wake_case(fold_steps=(-0.04, 0.01))), end)
    assert first["fold_pct"] == pytest.approx(-4 * decay, rel=1e-3)
    assert second["fold_pct"] == pytest.approx(-4 * decay, rel=1e-3)


def test_wake_error_sign_follows_the_step():
    end = WAKE + 10 * CLOCK
    figures = wake_error(Table("wake", wake_case(vdn_step=-1e-3, tail_step=-0.02)), end)
    assert figures["vdn_uv"] < 0 and figures["tail_pct"] < 0


def test_wake_cycles_counts_clocks_to_the_tightest_bound():
    # vdn: 2 mV to 80 uV takes tau ln 25 = 644 ns; tail: 5 % to 0.1 % takes tau ln 50 = 782 ns
    table = Table("wake", wake_case(fold_steps=(0.0, 0.0)))
    assert wake_cycles(table, WAKE, CLOCK) == math.ceil(200e-9 * math.log(50) / CLOCK)
    slow = Table("wake", wake_case(vdn_step=20e-3, fold_steps=(0.0, 0.0)))
    assert wake_cycles(slow, WAKE, CLOCK) == math.ceil(200e-9 * math.log(250) / CLOCK)


def test_wake_cycles_can_leave_out_the_fold():
    table = Table("wake", wake_case(tail_step=0.0, fold_steps=(0.5, 0.0)))
    with_fold = wake_cycles(table, WAKE, CLOCK)
    without = wake_cycles(table, WAKE, CLOCK, currents=("tail",))
    assert with_fold == math.ceil(200e-9 * math.log(500) / CLOCK)
    assert without == math.ceil(200e-9 * math.log(25) / CLOCK)


def test_wake_that_never_settles_fails():
    # a fold current that creeps 1 %/us to the end, as a parked OTA with a floating d does
    case = wake_case()
    case["fold_a"] = case["fold_a"] * (1 + 1e4 * case["time"])
    table = Table("wake", case)
    with pytest.raises(MeasureError, match="not settled"):
        wake_cycles(table, WAKE, CLOCK)


def test_end_outside_the_data_fails():
    with pytest.raises(MeasureError, match="outside"):
        wake_error(Table("wake", wake_case()), 15.5e-6)


def test_missing_column_fails():
    case = wake_case()
    del case["fold_b"]
    with pytest.raises(MeasureError, match="fold_b"):
        wake_error(Table("wake", case), WAKE + 30 * CLOCK)


def test_stopped_ota_fails():
    case = wake_case()
    case["tail"] = np.zeros_like(case["time"])
    with pytest.raises(MeasureError, match="not a running OTA"):
        wake_error(Table("wake", case), WAKE + 30 * CLOCK)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text("time vdn tail fold_a fold_b\n0 0.08 5e-6 1e-6\n")
    with pytest.raises(MeasureError):
        read_table(path)
