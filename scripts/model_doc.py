"""Write doc/model.md and doc/model_tt.png from the model bench's runs at the four corners.

    python3 scripts/model_doc.py build/model/fit/spec/model doc/model.md doc/model_tt.png

The folder holds one folder a corner, as `signoff sim signoff/rubis.toml model` leaves them
(make model-doc), each with model_fit.json and the runs' tables.
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rubis_meas import model  # noqa: E402
from rubis_meas.measure import read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# parameter, unit, format, what it is
PARAMETERS = [
    ("g_dac_us", "uS", "{:.1f}", "slope of the dac line in storage"),
    ("v_dac_v", "V", "{:.4f}", "V(dac) where that slope meets zero current"),
    ("tau_ns", "ns", "{:.1f}", "time constant of the held current in storage"),
    ("e_copy_pct", "%", "{:.3f}", "relative copy error at 1.5 V"),
    ("i_off_na", "nA", "{:.1f}", "copy offset"),
    ("rout_mohm", "MOhm", "{:.1f}", "output resistance"),
    ("vk0_mv", "mV", "{:.1f}", "knee voltage at zero current"),
    ("rk_ohm", "ohm", "{:.1f}", "knee voltage's growth with the current"),
    ("nk0", "", "{:.3f}", "knee sharpness at zero current"),
    ("nk1", "", "{:.3f}", "knee sharpness's growth toward 500 uA"),
    ("loss_flag_pct", "%", "{:.3f}", "knee loss where the flag is half way, 500 uA"),
    ("p_flag", "", "{:.3f}", "that loss's growth toward low currents"),
]

FIGURES = [
    ("err_fs_pct", "%", "{:.3f}", "model against transistors, 0.3 V to vdd, worst code, fed by bench_dac (the row model, at most 2 %)"),
    ("err_500_pct", "%", "{:.3f}", "the same, 500 uA, share of 500 uA"),
    ("err_31_pct", "%", "{:.4f}", "the same, 31 uA, share of 500 uA"),
    ("err_at_v", "V", "{:.3f}", "output voltage of the worst difference"),
    ("knee_err_pct", "%", "{:.2f}", "compiled model against the fit run's settled knee levels, 0 to 0.5 V, share of 500 uA"),
    ("flag_500_v", "V", "{:.3f}", "flag rises on the comparison sweep, transistors, 500 uA"),
    ("flag_500_model_v", "V", "{:.3f}", "the same, model"),
    ("flag_500_dv_mv", "mV", "{:.1f}", "model less transistors"),
    ("flag_31_v", "V", "{:.3f}", "flag rises on the comparison sweep, transistors, 31 uA"),
    ("flag_31_model_v", "V", "{:.3f}", "the same, model"),
    ("flag_31_dv_mv", "mV", "{:.1f}", "model less transistors"),
    ("flag_dv_mv", "mV", "{:.1f}", "the larger of the two (the row model_flag, within 20 mV)"),
    ("flag_500_fit_v", "V", "{:.3f}", "flag rises on the fit run's staircase, transistors, 500 uA (between two 10 mV levels)"),
    ("flag_31_fit_v", "V", "{:.3f}", "the same, 31 uA"),
    ("rout_mohm", "MOhm", "{:.1f}", "output resistance, transistors (the fitted rout)"),
    ("rout_model_mohm", "MOhm", "{:.1f}", "output resistance, compiled model, same deck"),
    ("rout_ratio", "", "{:.4f}", "model over transistors (the row model_rout, 0.9 to 1.1)"),
    ("card_err_pct", "%", "{:.3f}", "committed card against the fresh fit, 0.3 V to vdd, worst code, share of 500 uA (the row model_card, at most 0.5 %)"),
    ("rout_card_mohm", "MOhm", "{:.1f}", "output resistance, compiled model with the committed card, same deck"),
    ("rout_card_ratio", "", "{:.4f}", "committed card over transistors (the row model_card_rout, 0.9 to 1.1)"),
]


def table(rows, records, corners):
    lines = ["| figure | unit | " + " | ".join(corners) + " | |", "|---|---|" + "---|" * len(corners) + "---|"]
    for name, unit, form, about in rows:
        values = " | ".join(form.format(records[corner]["figures"][name]) for corner in corners)
        lines.append(f"| {name} | {unit} | {values} | {about} |")
    return "\n".join(lines)


def plot(folder, path, vdd):
    runs = {name: read_table(folder / f"{name}.dat") for name in ("fit_tr", "fit_va", "cmp_tr", "cmp_va")}
    colours = {"cmp_tr": "C0", "cmp_va": "C1"}
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6))
    for column, (code, label) in enumerate((("fs", "500 uA"), ("low", "31 uA"))):
        top, bottom = axes[0][column], axes[1][column]
        for name, style, who in (("cmp_tr", "-", "transistors"), ("cmp_va", "--", "model")):
            run = runs[name]
            part = model.sweep_window(run, vdd)
            top.plot(run["v_out"][part], 1e6 * run[f"i_{code}"][part], style, color=colours[name], lw=1.2,
                     label=f"{who}, sweep")
            top.axvline(model.sweep_flag_voltage(run, code), ls=style, color=colours[name], lw=0.8,
                        label=f"{who}, flag rises")
        for name, marker, who in (("fit_tr", "o", "transistors"), ("fit_va", "x", "model")):
            points = model.level_values(runs[name], code)
            top.plot([v for v, _, _ in points], [1e6 * i for _, i, _ in points], marker, ms=4, mfc="none",
                     label=f"{who}, knee levels")
        top.set_title(f"{label}, tt: the knee")
        top.set_xlim(0, 0.6)
        top.set_xlabel("V(out) (V)")
        top.set_ylabel("I(out) (uA)")
        top.grid(alpha=0.3)
        part = model.sweep_window(runs["cmp_tr"], vdd)
        time = runs["cmp_tr"]["time"][part]
        ours = np.interp(time, runs["cmp_va"]["time"], runs["cmp_va"][f"i_{code}"])
        error = 100 * (ours - runs["cmp_tr"][f"i_{code}"][part]) / model.FULL_SCALE
        bottom.plot(runs["cmp_tr"]["v_out"][part], error, lw=1.2)
        bottom.set_title(f"{label}, tt: 0.3 V to vdd")
        bottom.axhline(0, color="k", lw=0.5)
        bottom.set_xlabel("V(out) (V)")
        bottom.set_ylabel("model - transistors (% of 500 uA)")
        bottom.grid(alpha=0.3)
    axes[0][0].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(folder, markdown, picture):
    folder = Path(folder)
    records = {corner: json.loads((folder / corner / "model_fit.json").read_text()) for corner in CORNERS}
    commits = sorted({record["commit"] for record in records.values()})
    plot(folder / "tt", picture, records["tt"]["vdd"])
    text = f"""# Verilog-A model of one channel

Generated by `scripts/model_doc.py` from the output of the model bench at the four corners
(`make model-doc`, which runs `signoff sim signoff/rubis.toml model`), at commit
{", ".join(commits)}: edit the script, not this file. `signoff run` runs the same bench and
judges the row `model` (err_fs_pct at most 2 %) and the project's rows `model_flag`
(flag_dv_mv within 20 mV), `model_rout` (rout_ratio from 0.9 to 1.1), `model_card`
(card_err_pct at most 0.5 %) and `model_card_rout` (rout_card_ratio from 0.9 to 1.1);
`signoff/rubis.toml` gives each bound's reason. The transistors' figures come from the
extracted core, the others from the compiled model.

## The model

`model/rubis.va`, module `rubis_model(out, dac, flag, smp, stim, vdd, vss)`, continuous-time
for OpenVAF (`make model` compiles it to `build/model/rubis.osdi`; the bench compiles its own
copy of the committed source). The fit of each corner is committed as a model card,
`model/cards/CORNER.inc`, one `.model rubis_fit rubis_model` line that
`scripts/model_cards.py` writes from the bench's `model_fit.json` (`make model-cards`). The
module's defaults are the tt card, written by the same script. The self-test bench around
the model takes its corner's card. A change of the circuit leaves the cards behind it until
`make model-cards` rewrites them; the rows `model_card` and `model_card_rout` bound how far a
card may lag.

- `smp` (the phase generator's p_dac, threshold vlogic/2): while high, `dac` takes
  I = g_dac v_soft ln(1 + exp((V(dac) - v_dac)/v_soft)), M1 diode-connected through the
  cascode, and the held current follows that current with the time constant tau; while
  low, `dac` is open (1 pS) and the held current stays (less `droop`, 0 by default).
- `stim` (p_out): while high, `out` sinks I = i_c (1 + (V - v0)/(rout i_c)) kn(V), with
  i_c = I_hold (1 + e_copy) + i_off, v0 = 1.5 V, and the knee
  kn = u / (1 + u^n)^(1/n), u = V(out)/(vk0 + rk i_c), n = nk0 + nk1 i_c/500 uA;
  while low, `out` is open (1 pS).
- `flag`: vlogic through 1 kohm times a logistic in the log of the knee's loss 1 - kn
  against loss_flag (500 uA / i_c)^p_flag, so that it rises where the transistors' does.

## Which runs fit, which compare

Every run simulates one `rubis_core` (`netlist/rubis.spice`: store cell, cascode and OTA as
extracted, the other blocks as schematics) per code, with the phase pins driven through kit
buffers in the order of the phase generator, a 1 uA PMOS bias and a DAC source, as the
other benches: `bench_dac` of `benches/sources.inc`, a 1:1 mirror of 400/1 um sg13_hv_pmos of
20 fingers from an ideal reference, with 2 pF of line. The model runs use the same decks with
the compiled model in place of the core.

| run | deck | used for |
|---|---|---|
| fit_tr | `benches/model_fit.sp` | the fit: each code stored for 2 us after the other code (the storage points at the end, which give g_dac and v_dac; the 1 % settling of the code step, which gives tau), out at 1.5 V for 5 us (e_copy and i_off from both codes), then a staircase of 26 levels from 0.5 V to 0 V, 2.5 us each (the knee from the settled levels; the flag voltage between the last low and the first high level) |
| rout_tr | `benches/model_rout.sp` | the fit: 500 uA, out 1.4, 1.6, 1.4 V at reltol 1e-6 (rout) |
| cmp_tr, cmp_va | `benches/model_cmp.sp` | the comparison: each code stored for 2 us, out from vdd down to 0.7 V at 50 mV/us and on to 0 V at 10 mV/us; err_fs_pct is the largest difference over every point from 0.3 V to vdd, as a share of 500 uA, and flag_dv_mv the difference of the output voltages where the flag rises |
| rout_va | `benches/model_rout.sp` | the compiled model's own output resistance, against rout_tr's (rout_ratio) |
| fit_va | `benches/model_fit.sp` | a check: the compiled model against the fit run's own levels (knee_err_pct) |
| cmp_card | `benches/model_cmp.sp` | the compiled model with the corner's committed card against cmp_va (card_err_pct) |
| rout_card | `benches/model_rout.sp` | the compiled model with the committed card, its output resistance against rout_tr's (rout_card_ratio) |

The comparison reads none of the fit's points: it is another run, a continuous sweep over
the whole range, where the fit saw one voltage (1.5 V), one step (1.4 to 1.6 V) and the knee's
levels below 0.5 V. Near 0.3 V the transistors lag a moving output: the regulation loop
loses current while vc climbs toward its swing. In trial runs while the bench was built, a
sweep at 50 mV/us all the way down lost 0.5 to 0.9 % more at 0.3 V than a settled level, and
10 mV/us about 0.2 % at ss_hot; the model has no such lag, and it is most of err_fs_pct at
every corner (err_at_v).

## Fitted parameters

{table(PARAMETERS, records, CORNERS)}

## Figures

{table(FIGURES, records, CORNERS)}

![model against transistors at tt](model_tt.png)

`model_tt.png`, at tt, both codes. Above, I(out) against V(out) near the knee: lines, the
comparison sweep (from 0.3 V); circles and crosses, the fit run's levels (transistors, model).
Below, the model's error along the whole comparison sweep, 0.3 V to vdd; the step at 0.7 V is
where the sweep slows from 50 to 10 mV/us, and the rise toward 0.3 V the transistors' lag.

## Limits of the model

- The knee is fitted on settled levels, with one family of shapes: a resistor below the
  knee rounding into the flat top. The transistors' corner is sharper at 500 uA, and their
  curve below it rounder at 31 uA (M1's triode), so the model misses by up to knee_err_pct
  of full scale there, all below 0.3 V. Levels still settling at the corner (by more than
  0.02 % over 0.5 us) are left out of the fit.
- The flag is placed by the fit where the transistors' flag rises on the staircase at each
  code, to the 10 mV of its levels; the model flag at other currents follows the power law
  in the loss. On the comparison sweep the transistors' flag rises 2 to 11 mV lower than
  on the settled levels (the detector's delay at 10 mV/us), and the model's has no delay, so
  flag_dv_mv is positive.
- Storage is first order: the transistors' 500 uA step rings (V(dac) overshoots by 0.4 V
  for about 100 ns), which the model does not; tau gives the same 1 % settling time.
- Droop is a relative rate (`droop`, 1/s), 0 by default. The droop bench measures 0.006 %/ms
  at tt and up to 1.4 %/ms at 31 uA and ff_hot (0.12 %/ms at 500 uA): a leakage current, not
  a share, so one rate fits one code.
- No supply current: `vdd` carries 1 pS only (the power bench gives 61 uW at tt).
- No mismatch: one fit a corner, on the typical devices of that corner.
- The model's held level is the current that the source delivers at the model's own dac
  voltage (g_dac, v_dac), so the agreement depends on the output impedance of the source
  that feeds the dac pin: another source than `bench_dac` gives another agreement.
"""
    Path(markdown).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
