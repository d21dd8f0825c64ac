import numpy as np
import pytest

from rubis_meas.measure import MeasureError, Table
from rubis_meas.sleep import sleep_power

IDLE_END = (2.0e-6, 2.0e-6)
HOLD_END = (50e-6, 5.6e-6)


def step(time, before, after, at=3e-6):
    return np.where(time < at, before, after)


def analog_case(idle=0.1e-6, hold=0.2e-6, bias=(0.0, 0.0), shifters=1e-9, stored=True, awake_at=None):
    time = np.linspace(0, 50.5e-6, 50501)
    smp = np.where((time > 3.6e-6) & (time < 4.1e-6), 3.3, 0.0) if stored else np.zeros_like(time)
    wake = np.where((time > 2.1e-6) & (time < 4.2e-6), 3.3, 0.0)
    if awake_at is not None:
        wake = np.where((time > awake_at) & (time < awake_at + 0.2e-6), 3.3, wake)
    return Table("analog", {"time": time, "i_supply": step(time, idle, hold), "i_bias": step(time, *bias),
                            "i_logic_supply": np.full_like(time, shifters), "smp": smp, "wake": wake})


def logic_case(idle=0.3e-6, hold=0.3e-6):
    time = np.linspace(0, 5.7e-6, 5701)
    smp = np.where((time > 3.6e-6) & (time < 4.1e-6), 1.2, 0.0)
    wake = np.where((time > 2.1e-6) & (time < 4.2e-6), 1.2, 0.0)
    return Table("logic", {"time": time, "i_logic": step(time, idle, hold), "smp": smp, "wake": wake})


def test_known_answer():
    figures = sleep_power(analog_case(), logic_case(), 3.3, 1.2, IDLE_END, HOLD_END)
    assert figures["p_idle_uw"] == pytest.approx(3.3 * 0.1 + 1.2 * (0.001 + 0.3), rel=1e-6)
    assert figures["p_hold_uw"] == pytest.approx(3.3 * 0.2 + 1.2 * (0.001 + 0.3), rel=1e-6)
    assert figures["p_hold_logic_uw"] == pytest.approx(0.36, rel=1e-6)


@pytest.mark.parametrize("idle, hold", [(0.1e-6, 0.25e-6), (0.25e-6, 0.1e-6)])
def test_idle_and_hold_keep_their_own_windows_in_both_orders(idle, hold):
    figures = sleep_power(analog_case(idle, hold), logic_case(), 3.3, 1.2, IDLE_END, HOLD_END)
    assert figures["p_idle_vdd_uw"] == pytest.approx(3.3e6 * idle, rel=1e-6)
    assert figures["p_hold_vdd_uw"] == pytest.approx(3.3e6 * hold, rel=1e-6)


def test_bias_line_is_counted_from_vdd():
    figures = sleep_power(analog_case(bias=(1e-6, 0.0)), logic_case(), 3.3, 1.2, IDLE_END, HOLD_END)
    assert figures["p_idle_bias_uw"] == pytest.approx(3.3, rel=1e-6)
    assert figures["p_idle_uw"] - figures["p_hold_uw"] == pytest.approx(3.3 - 0.33, rel=1e-6)


def test_logic_run_supplies_its_own_window():
    figures = sleep_power(analog_case(), logic_case(idle=0.6e-6), 3.3, 1.2, IDLE_END, HOLD_END)
    assert figures["p_idle_logic_uw"] == pytest.approx(0.72, rel=1e-6)
    assert figures["p_hold_logic_uw"] == pytest.approx(0.36, rel=1e-6)


def test_a_run_that_never_stores_fails():
    with pytest.raises(MeasureError, match="never"):
        sleep_power(analog_case(stored=False), logic_case(), 3.3, 1.2, IDLE_END, HOLD_END)


def test_awake_inside_a_window_fails():
    with pytest.raises(MeasureError, match="awake"):
        sleep_power(analog_case(awake_at=49.5e-6), logic_case(), 3.3, 1.2, IDLE_END, HOLD_END)


def test_missing_column_fails():
    case = analog_case()
    del case["i_bias"]
    with pytest.raises(MeasureError, match="i_bias"):
        sleep_power(case, logic_case(), 3.3, 1.2, IDLE_END, HOLD_END)
