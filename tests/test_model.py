import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rubis_meas import model
from rubis_meas.measure import MeasureError, Table

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_cards  # noqa: E402

# a knee and copy like the typical corner's fit
SHAPE = {"vk0": 0.052, "rk": 162.0, "nk0": 3.3, "nk1": 9.9}
PARAMS = dict(SHAPE, e_copy=0.004, i_off=70e-9, rout=212e6, g_dac=7.9e-4, v_dac=0.72, tau=50e-9,
              loss_flag=0.0106, p_flag=0.556)


def table(columns, path="synthetic"):
    return Table(path, {name: np.asarray(values, dtype=float) for name, values in columns.items()})


def step(time, start, low, high, rise=1e-9):
    return low + (high - low) * np.clip((time - start) / rise, 0, 1)


# the model's functions

def test_dac_line_goes_through_both_points():
    points = [(0.729, 31.9e-6), (1.355, 504.6e-6)]
    g_dac, v_dac = model.fit_dac_line(points)
    for voltage, current in points:
        assert model.dac_current(voltage, g_dac, v_dac) == pytest.approx(current, rel=1e-9)
    # the rounded foot lifts the low point, so the slope is a little above the secant's
    secant = (504.6e-6 - 31.9e-6) / (1.355 - 0.729)
    assert secant < g_dac < 1.1 * secant
    with pytest.raises(MeasureError):
        model.fit_dac_line([(0.7, 500e-6), (1.3, 31e-6)])


def test_knee_limits():
    i_c = 500e-6
    assert model.knee(3.0, i_c, SHAPE) == pytest.approx(1, abs=1e-8)
    v_knee = SHAPE["vk0"] + SHAPE["rk"] * math.hypot(i_c, model.I_MIN)
    # well below the knee the current falls like a resistor v_knee / i_c
    assert model.knee(0.002, i_c, SHAPE) == pytest.approx(0.002 / v_knee, rel=1e-3)
    voltage = np.linspace(-0.1, 3.3, 3401)
    share = model.knee(voltage, i_c, SHAPE)
    assert np.all(np.diff(share) > 0)
    assert np.all(np.abs(np.diff(share)) < 0.02)


def test_output_current_at_v0_is_the_copy():
    i_hold = 500e-6
    i_c, s_on = model.copied(i_hold, PARAMS)
    assert i_c == pytest.approx(i_hold * 1.004 + 70e-9 * s_on)
    assert model.output_current(model.V0, i_hold, PARAMS) == pytest.approx(i_c * model.knee(model.V0, i_c, PARAMS))
    # the output resistance: 1 V more is 1 V / rout more
    delta = model.output_current(2.5, i_hold, PARAMS) - model.output_current(1.5, i_hold, PARAMS)
    assert delta == pytest.approx(1 / PARAMS["rout"], rel=1e-3)
    # nothing held, nothing out
    assert abs(model.output_current(2.0, 0.0, PARAMS)) < 1e-15


def test_fit_knee_finds_its_shape():
    curves = {}
    for i_c in (506e-6, 32e-6):
        voltage = np.linspace(0.0, 0.5, 60)
        curves[i_c] = voltage, (model.knee(voltage, i_c, SHAPE) * (1 + (voltage - model.V0) / (212e6 * i_c))
                                / model.knee(model.V0, i_c, SHAPE))
    found, worst = model.fit_knee(curves, 212e6)
    assert worst < 1e-6
    for name, value in SHAPE.items():
        assert found[name] == pytest.approx(value, rel=1e-3)


def test_fit_copy_finds_gain_and_offset():
    points = [(i_hold, float(model.output_current(model.V0, i_hold, PARAMS))) for i_hold in (504.6e-6, 31.9e-6)]
    e_copy, i_off = model.fit_copy(points, SHAPE | {"rout": 212e6})
    assert e_copy == pytest.approx(PARAMS["e_copy"], rel=1e-6)
    assert i_off == pytest.approx(PARAMS["i_off"], rel=1e-4)


def test_fit_flag_puts_the_flag_where_the_transistors_have_it():
    crossings = [(504.6e-6, 0.155), (31.9e-6, 0.085)]
    loss_flag, p_flag = model.fit_flag(crossings, PARAMS)
    p = dict(PARAMS, loss_flag=loss_flag, p_flag=p_flag)
    for i_hold, voltage in crossings:
        assert model.flag_share(voltage, i_hold, p) == pytest.approx(0.5, abs=1e-9)
        assert model.flag_share(voltage + 0.02, i_hold, p) < 0.5 < model.flag_share(voltage - 0.01, i_hold, p)


def test_model_card_names_every_fitted_parameter():
    card = model.model_card(PARAMS, 1.08)
    assert card.startswith(".model rubis_fit rubis_model vlogic=1.08 ")
    for name in model.FITTED:
        assert re.search(rf" {name}=\S+", card)
    assert set(model.FITTED) == {key for key, _ in model.PRINTED.values()}


def test_card_reads_back_what_it_was_written_with():
    values = model.read_card(model.model_card(PARAMS, 1.08))
    assert values["vlogic"] == 1.08
    for name in model.FITTED:
        assert values[name] == pytest.approx(PARAMS[name], rel=1e-9)


def test_garbled_or_partial_cards_fail():
    card = model.model_card(PARAMS, 1.2)
    with pytest.raises(MeasureError):
        model.read_card(card.replace(" rk=", " rk_lost="))
    with pytest.raises(MeasureError):
        model.read_card(card.replace("rout=", "rout=abc"))
    with pytest.raises(MeasureError):
        model.read_card(card + card)
    with pytest.raises(MeasureError):
        model.read_card("* empty\n")


def record(corner="ss_hot", vlogic=1.08):
    return {"corner": corner, "vlogic": vlogic, "commit": "abc1234", "params": dict(PARAMS)}


def test_generated_card_names_its_generator_and_run(tmp_path):
    folder = tmp_path / "runs"
    (folder / "ss_hot").mkdir(parents=True)
    (folder / "ss_hot" / "model_fit.json").write_text(json.dumps(record()))
    found, path = model_cards.read_record(folder, "ss_hot")
    text = model_cards.card_text(found, path)
    assert "generated by scripts/model_cards.py" in text and "abc1234" in text and str(path) in text
    assert model.read_card(text)["rout"] == PARAMS["rout"]
    # a run of another corner, a missing one or a garbled one fails
    with pytest.raises(MeasureError):
        model_cards.read_record(folder, "ss_cold")
    (folder / "tt").mkdir()
    (folder / "tt" / "model_fit.json").write_text(json.dumps(record()))
    with pytest.raises(MeasureError):
        model_cards.read_record(folder, "tt")
    (folder / "tt" / "model_fit.json").write_text("{not json")
    with pytest.raises(MeasureError):
        model_cards.read_record(folder, "tt")


def test_write_needs_every_corner_and_sets_the_defaults(tmp_path):
    folder = tmp_path / "runs"
    for corner, scale in (("tt", 1.0), ("ss_cold", 1.1), ("ss_hot", 1.2), ("ff_hot", 0.9)):
        (folder / corner).mkdir(parents=True)
        entry = record(corner, 1.2)
        entry["params"]["rout"] = PARAMS["rout"] * scale
        (folder / corner / "model_fit.json").write_text(json.dumps(entry))
    source = tmp_path / "rubis.va"
    source.write_text((ROOT / "model/rubis.va").read_text())
    model_cards.write(folder, tmp_path / "cards", source)
    assert model.read_card((tmp_path / "cards/ss_hot.inc").read_text())["rout"] == pytest.approx(1.2 * 212e6)
    written = defaults(source)
    for name in model.FITTED:
        assert written[name] == pytest.approx(PARAMS[name], rel=1e-5)
    (folder / "ff_hot" / "model_fit.json").unlink()
    with pytest.raises(MeasureError):
        model_cards.write(folder, tmp_path / "other", source)
    assert not (tmp_path / "other").exists()


def test_alter_script_sets_every_fitted_parameter(tmp_path):
    card = tmp_path / "tt.inc"
    card.write_text(model.model_card(PARAMS, 1.2))
    model_cards.alter(card, "driver", tmp_path / "card.ctl")
    lines = (tmp_path / "card.ctl").read_text().splitlines()
    assert lines[0] == "*ng_script"
    assert {line.split()[2] for line in lines[1:]} == {"vlogic"} | set(model.FITTED)
    assert f"altermod driver rout = {PARAMS['rout']:.10g}" in lines
    with pytest.raises(OSError):
        model_cards.alter(tmp_path / "missing.inc", "driver", tmp_path / "other.ctl")


LIMITS = """
[[corner]]
name = "tt"
vdd = 3.3
temp = 27
params = {vdd_lv = 1.2}

[[corner]]
name = "ss_cold"
vdd = 3.0
temp = 0
params = {vdd_lv = 1.08}

[[corner]]
name = "ss_hot"
vdd = 3.0
temp = 85
params = {vdd_lv = 1.08}
"""


def test_corner_at_picks_the_one_corner_of_those_conditions(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    assert model_cards.corner_at(3.0, 1.08, 0, limits) == "ss_cold"
    assert model_cards.corner_at(3.0, 1.08, 85, limits) == "ss_hot"
    assert model_cards.corner_at(3.3, 1.2, 27, limits) == "tt"
    # no corner, two corners, a corner without its logic supply, a garbled file
    with pytest.raises(MeasureError):
        model_cards.corner_at(3.0, 1.08, 27, limits)
    limits.write_text(LIMITS + '\n[[corner]]\nname = "ss_twin"\nvdd = 3.0\ntemp = 85\nparams = {vdd_lv = 1.08}\n')
    with pytest.raises(MeasureError):
        model_cards.corner_at(3.0, 1.08, 85, limits)
    limits.write_text(LIMITS.replace("params = {vdd_lv = 1.2}", ""))
    with pytest.raises(MeasureError):
        model_cards.corner_at(3.0, 1.08, 85, limits)
    limits.write_text(LIMITS.replace("[[corner]]", "[[corner", 1))
    with pytest.raises(MeasureError):
        model_cards.corner_at(3.0, 1.08, 85, limits)


def test_the_project_corners_each_find_their_card():
    for corner in model_cards.CORNERS:
        values = model.read_card((ROOT / "model/cards" / f"{corner}.inc").read_text())
        assert values["vlogic"] > 0
    assert model_cards.corner_at(3.6, 1.32, 85) == "ff_hot"
    assert model_cards.corner_at(3.0, 1.08, 0) == "ss_cold"


def test_alter_at_takes_the_card_of_the_corner_and_checks_its_logic_supply(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    cards = tmp_path / "cards"
    cards.mkdir()
    (cards / "ss_cold.inc").write_text(model.model_card(dict(PARAMS, rout=300e6), 1.08))
    (cards / "ss_hot.inc").write_text(model.model_card(dict(PARAMS, rout=250e6), 1.08))
    model_cards.alter_at(cards, "3", "1.08", "85", "driver", tmp_path / "card.ctl", limits)
    assert "altermod driver rout = 250000000" in (tmp_path / "card.ctl").read_text().splitlines()
    model_cards.alter_at(cards, "3", "1.08", "0", "driver", tmp_path / "card.ctl", limits)
    assert "altermod driver rout = 300000000" in (tmp_path / "card.ctl").read_text().splitlines()
    # the tt card is missing; a card for another logic supply fails
    with pytest.raises(OSError):
        model_cards.alter_at(cards, "3.3", "1.2", "27", "driver", tmp_path / "other.ctl", limits)
    (cards / "ss_hot.inc").write_text(model.model_card(PARAMS, 1.2))
    with pytest.raises(MeasureError):
        model_cards.alter_at(cards, "3", "1.08", "85", "driver", tmp_path / "other.ctl", limits)
    assert not (tmp_path / "other.ctl").exists()


# reading the runs

def fit_run(params=PARAMS, settle=30e-9):
    """A fit run as the transistors would write it, made from the model's own functions."""
    t_s, t_c, t_e, t_st = 3e-6, 5e-6, 7e-6, 7.5e-6
    levels = [0.5, 0.4, 0.3, 0.25, 0.22, 0.2, 0.19, 0.18, 0.17, 0.16, 0.15, 0.14, 0.13, 0.12, 0.11, 0.1,
              0.09, 0.08, 0.07, 0.06, 0.05, 0.04, 0.03, 0.02, 0.01, 0.0]
    time = np.unique(np.concatenate([np.linspace(0, 12.5e-6, 2501), np.linspace(12.5e-6, 77.5e-6, 6501)]))
    out = np.full(time.shape, 1.5)
    for k, level in enumerate(levels):
        out[time >= 12.6e-6 + 2.5e-6 * k] = level
    smp = np.where((time > t_s) & (time < t_e + 100e-9), 1.2, 0.0)
    stim = np.where(time > t_st, 1.2, 0.0)
    columns = {"time": time, "v_out": out, "smp": smp, "stim": stim}
    for code, first, own in (("fs", 31.9e-6, 504.6e-6), ("low", 504.6e-6, 31.9e-6)):
        held = np.where(time < t_c, first, own + (first - own) * np.exp(-np.clip(time - t_c, 0, None) / settle))
        current = np.where(time < t_c, first, step(time, t_c, first, own))
        columns[f"i_dac_{code}"] = np.where(smp > 0.6, current, 0.0)
        # the inverse of the dac line: the voltage at which it takes the held current
        scale = params["g_dac"] * model.V_SOFT
        volts = params["v_dac"] + model.V_SOFT * np.log(np.expm1(held / scale))
        columns[f"v_dac_{code}"] = np.where(smp > 0.6, volts, 3.3)
        i_out = np.array([float(model.output_current(v, own, params)) for v in out])
        columns[f"i_{code}"] = np.where(time > t_st, i_out, 0.0)
        flag = np.array([float(model.flag_share(v, own, params)) for v in out]) > 0.5
        columns[f"flag_{code}"] = np.where((time > t_st) & flag, 1.2, 0.0)
    return table(columns, "fit")


def rout_run(rout=212e6):
    time = np.linspace(5e-6, 24e-6, 1901)
    volts = np.interp(time, [0, 12e-6, 13e-6, 18e-6, 19e-6, 24e-6], [1.4, 1.4, 1.6, 1.6, 1.4, 1.4])
    return table({"time": time, "v_out": volts, "i_out": 504e-6 + (volts - 1.5) / rout}, "rout")


def test_levels_and_flag_of_a_staircase():
    run = fit_run()
    found = model.levels(run)
    assert len(found) == 26
    values = model.level_values(run, "fs")
    assert [round(v, 3) for v, _, _ in values][:3] == [0.5, 0.4, 0.3]
    assert all(settled for _, _, settled in values)
    # half way between the last level where the flag is low and the first where it is high
    volts = [v for v, _, _ in values]
    high = [model.flag_share(v, 504.6e-6, PARAMS) > 0.5 for v in volts]
    first = high.index(True)
    assert model.flag_voltage(run, "fs") == pytest.approx((volts[first - 1] + volts[first]) / 2)
    assert not high[0] and all(high[first:])


def test_storage_tau_is_the_one_percent_settling():
    run = fit_run(settle=30e-9)
    line = model.fit_dac_line([model.storage_point(run, "fs"), model.storage_point(run, "low")])
    assert model.storage_tau(run, "fs", line) == pytest.approx(30e-9, rel=0.05)
    assert model.storage_tau(run, "low", line) == pytest.approx(30e-9, rel=0.05)


def test_fit_of_a_made_up_run_gives_back_its_parameters():
    params, notes = model.fit(fit_run(), rout_run())
    assert params["rout"] == pytest.approx(212e6, rel=1e-3)
    assert params["g_dac"] == pytest.approx(PARAMS["g_dac"], rel=0.02)
    assert params["e_copy"] == pytest.approx(PARAMS["e_copy"], abs=1e-5)
    assert params["i_off"] == pytest.approx(PARAMS["i_off"], abs=5e-9)
    for name in SHAPE:
        assert params[name] == pytest.approx(SHAPE[name], rel=1e-2)
    assert notes["knee_err_pct"] < 0.01
    assert notes["flag_fs_v"] > notes["flag_low_v"]


def test_unsettled_levels_stay_out_of_the_knee():
    run = fit_run()
    current = run["i_fs"].copy()
    # the current still climbs at the end of the 0.15 V level, as at the knee's corner
    late = (run["time"] > 40.0e-6 - 1.0e-6) & (run["time"] <= 40.0e-6)
    current[late] -= 1e-6 * (40.0e-6 - run["time"][late]) / 1e-6
    run["i_fs"] = current
    settled = {round(v, 3): ok for v, _, ok in model.level_values(run, "fs")}
    assert settled[0.15] is False and settled[0.2] is True


# comparison

def sweep(current, vdd=3.3, start=5.5e-6):
    time = np.linspace(0, 138e-6, 13801)
    volts = np.interp(time, [0, 8.5e-6, 8.5e-6 + (vdd - 0.7) * 20e-6, 8.5e-6 + (vdd - 0.7) * 20e-6 + 70e-6],
                      [vdd, vdd, 0.7, 0.0])
    stim = np.where(time > start, 1.2, 0.0)
    return table({"time": time, "v_out": volts, "stim": stim, "i_fs": current(volts) * (stim > 0),
                  "i_low": 0.064 * current(volts) * (stim > 0)})


def test_compare_reads_only_0v3_to_vdd():
    flat = sweep(lambda v: np.full(v.shape, 506e-6))
    # the model misses by 5 uA at 0.3 V and by 50 uA below 0.28 V, which does not count
    other = sweep(lambda v: 506e-6 - np.where(v < 0.28, 50e-6, np.where(v < 0.31, 5e-6, 0.0)))
    error, where = model.compare(flat, other, "fs", 3.3)
    assert error == pytest.approx(1.0)
    assert 0.28 <= where < 0.31
    assert model.compare(flat, flat, "low", 3.3) == (0.0, pytest.approx(3.3, abs=0.1))


def flag_sweep(fs_at, low_at, vdd=3.3, start=5.5e-6, early=False):
    run = sweep(lambda v: np.full(v.shape, 506e-6), vdd=vdd, start=start)
    volts, time = run["v_out"], run["time"]
    for code, at in (("fs", fs_at), ("low", low_at)):
        high = (time > start) & ((volts < at) | early)
        run[f"flag_{code}"] = np.where(high, 1.2, 0.0)
    return run


def test_flag_on_the_sweep_rises_where_the_output_passes_it():
    run = flag_sweep(0.155, 0.085)
    assert model.sweep_flag_voltage(run, "fs") == pytest.approx(0.155, abs=1e-3)
    assert model.sweep_flag_voltage(run, "low") == pytest.approx(0.085, abs=1e-3)
    # the staircase's reading is not the sweep's
    other = flag_sweep(0.085, 0.155)
    assert model.sweep_flag_voltage(other, "fs") == pytest.approx(0.085, abs=1e-3)


def test_flag_on_the_sweep_fails_when_high_from_the_start_or_never():
    with pytest.raises(MeasureError):
        model.sweep_flag_voltage(flag_sweep(0.155, 0.085, early=True), "fs")
    with pytest.raises(MeasureError):
        model.sweep_flag_voltage(flag_sweep(-1.0, 0.085), "fs")
    run = flag_sweep(0.155, 0.085)
    del run["flag_low"]
    with pytest.raises(MeasureError):
        model.sweep_flag_voltage(run, "low")


def test_largest_keeps_the_sign_in_either_order():
    assert model.largest([3.0, -5.0]) == -5.0
    assert model.largest([-5.0, 3.0]) == -5.0
    assert model.largest([5.0, -3.0]) == 5.0
    assert model.largest([-3.0, 5.0]) == 5.0
    with pytest.raises(MeasureError):
        model.largest([])


def test_worst_compare_takes_the_worse_code_in_either_order():
    flat = sweep(lambda v: np.full(v.shape, 506e-6))
    # i_low is 0.064 of i_fs in sweep(); 10 uA off at fs is 2 %, 0.64 uA at low
    off = sweep(lambda v: np.full(v.shape, 516e-6))
    assert model.worst_compare(flat, off, 3.3)[0] == pytest.approx(2.0, rel=1e-6)
    assert model.worst_compare(flat, off, 3.3, codes=("low", "fs"))[0] == pytest.approx(2.0, rel=1e-6)
    assert model.worst_compare(flat, off, 3.3, codes=("low",))[0] == pytest.approx(0.128, rel=1e-6)


def test_compare_needs_the_whole_range():
    short = sweep(lambda v: np.full(v.shape, 506e-6), vdd=2.0)
    with pytest.raises(MeasureError):
        model.compare(short, short, "fs", 3.3)


# the compiled model against its numpy mirror

def defaults(path=ROOT / "model/rubis.va"):
    text = Path(path).read_text()
    return {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([-+0-9.e]+)", text)}


def test_model_defaults_are_the_tt_card():
    found = defaults()
    card = model.read_card((ROOT / "model/cards/tt.inc").read_text())
    for name in model.FITTED:
        assert found[name] == pytest.approx(card[name], rel=1e-5)
    assert found["vlogic"] == card["vlogic"]


def test_every_corner_has_a_card():
    for corner in model_cards.CORNERS:
        model.read_card((ROOT / "model/cards" / f"{corner}.inc").read_text())


def test_model_shape_constants_match_the_mirror():
    found = defaults()
    assert found["v0"] == model.V0 and found["i_min"] == model.I_MIN and found["v_soft"] == model.V_SOFT
    assert found["n_flag"] == model.N_FLAG


def test_compiled_model_agrees_with_its_mirror(tmp_path):
    # a missing tool fails the test: the model is never judged without its compiled form
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    osdi = tmp_path / "rubis.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/rubis.va"), "-o", str(osdi)], check=True, capture_output=True)
    p = defaults()
    v_dac = 1.355
    deck = f"""rubis_model against its mirror: storage and stimulation both on, out swept
.option reltol=1e-9 abstol=1e-15 vntol=1e-12
.model rm rubis_model
vdac dac 0 {v_dac}
vsmp smp 0 1.2
vstim stim 0 1.2
vdd vdd 0 3.3
vout o 0 1.5
vsense o out 0
n1 out dac flag smp stim vdd 0 rm
.control
pre_osdi {osdi}
dc vout 0 3.3 0.01
set wr_singlescale
set wr_vecnames
wrdata mirror.dat v(o) i(vsense) v(flag) i(vdac)
.endc
.end
"""
    (tmp_path / "mirror.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "mirror.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.genfromtxt(tmp_path / "mirror.dat", names=True)
    i_hold = float(model.dac_current(v_dac, p["g_dac"], p["v_dac"]))
    assert -data["ivdac"][0] == pytest.approx(i_hold, rel=1e-6)
    expected = model.output_current(data["vo"], i_hold, p)
    assert np.max(np.abs(data["ivsense"] - expected)) < 1e-9
    flag = p["vlogic"] * model.flag_share(data["vo"], i_hold, p)
    assert np.max(np.abs(data["vflag"] - flag)) < 1e-6
