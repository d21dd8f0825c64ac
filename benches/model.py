"""Model bench: fits the Verilog-A model at one corner and compares it with the transistors.

A command bench of signoff/rubis.toml, run once a corner from the project's root. In
$SIGNOFF_DIR it runs, one after the other on one thread:

  fit_tr    benches/model_fit.sp on the transistors: each code stored after the other (the
            storage points, the dac line and the storage time constant), out at 1.5 V (the
            copy), then swept slowly from 0.5 V to 0 V (the knee and the flag)
  rout_tr   benches/model_rout.sp on the transistors: 500 uA, out 1.4, 1.6, 1.4 V (Rout)
  cmp_tr    benches/model_cmp.sp on the transistors: each code, out swept from vdd to 0 V
  fit_va    the fit run on the compiled model with the fitted card, for the plot and the
            knee's check
  rout_va   the Rout run on the compiled model with the fitted card
  cmp_va    the comparison run on the compiled model with the fitted card
  cmp_card  the comparison run on the compiled model with the corner's committed card
            (model/cards/CORNER.inc)
  rout_card the Rout run on the compiled model with the committed card

The fit reads only fit_tr and rout_tr. err_fs_pct is the largest difference over the whole
of cmp_tr from 0.3 V to vdd, for both codes, as a share of 500 uA; the flag's rise on the
same sweep is compared between cmp_tr and cmp_va, and Rout between rout_tr and rout_va.
card_err_pct is cmp_card against cmp_va over the same range, and rout_card_ratio Rout of
rout_card over that of rout_tr. The figures go to stdout as
"name = number", the fitted card to model_card.inc and everything to model_fit.json, which
is written before the committed card is read, so that scripts/model_cards.py can write a
missing card from it; scripts/model_doc.py reads it for doc/model.md.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rubis_meas.measure import MeasureError, output_resistance, read_table  # noqa: E402
from rubis_meas import model  # noqa: E402

SOURCE = ROOT / "model/rubis.va"

# lines of an ngspice log that void its results (as signoff reads a deck's log)
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                     r"Timestep too small|no such vector|Unable to open|is not a valid .* line|"
                     r"^Undefined parameter|Too (few|many) parameters for subcircuit", re.M)


class BenchError(Exception):
    pass


def deck(source, dut, header, netlist, osdi=None):
    """The runnable deck of a bench deck: corner, netlist, project paths and channel filled in."""
    text = (ROOT / "benches" / source).read_text()
    text = (text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
            .replace("$ROOT", str(ROOT)).replace("$DUT", str(dut)))
    if osdi:
        # the model's library is loaded before the netlist is read
        text = text.replace("\n.control\n", f"\n.control\npre_osdi {osdi}\n", 1)
    return text


def simulate(folder, name, text, table):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    (folder / table).unlink(missing_ok=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    written = log.read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(written) or not (folder / table).is_file():
        lines = [line for line in written.splitlines() if FAILURE.search(line)]
        raise BenchError(f"{name}: ngspice failed ({lines[0].strip() if lines else f'exit {done.returncode}'}); see {log}")
    # each run writes its table under a fixed name; keep one a run
    kept = folder / f"{name}.dat"
    (folder / table).replace(kept)
    return read_table(kept)


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vlogic = float(os.environ.get("SIGNOFF_VDD_LV", "1.2"))
    # the model as committed, compiled here (a fraction of a second) as make model compiles it
    # to build/model/rubis.osdi, so that no stale library is judged
    osdi = folder / "rubis.osdi"
    with open(folder / "openvaf.log", "w") as out:
        built = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], stdout=out, stderr=subprocess.STDOUT)
    if built.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf could not compile {SOURCE}; see {folder / 'openvaf.log'}")

    core = ROOT / "benches/model_core.inc"
    fit_tr = simulate(folder, "fit_tr", deck("model_fit.sp", core, header, netlist), "model_fit.dat")
    rout_tr = simulate(folder, "rout_tr", deck("model_rout.sp", core, header, netlist), "model_rout.dat")
    cmp_tr = simulate(folder, "cmp_tr", deck("model_cmp.sp", core, header, netlist), "model_cmp.dat")

    params, notes = model.fit(fit_tr, rout_tr)
    card = folder / "model_card.inc"
    card.write_text(model.model_card(params, vlogic) + (ROOT / "benches/model_va.inc").read_text())
    fit_va = simulate(folder, "fit_va", deck("model_fit.sp", card, header, netlist, osdi), "model_fit.dat")
    rout_va = simulate(folder, "rout_va", deck("model_rout.sp", card, header, netlist, osdi), "model_rout.dat")
    cmp_va = simulate(folder, "cmp_va", deck("model_cmp.sp", card, header, netlist, osdi), "model_cmp.dat")

    figures = {}
    worst = {}
    for code, label in (("fs", "500"), ("low", "31")):
        figures[f"err_{label}_pct"], worst[label] = model.compare(cmp_tr, cmp_va, code, vdd)
        # the flag where it rises on the comparison sweep, transistors against the model
        figures[f"flag_{label}_v"] = model.sweep_flag_voltage(cmp_tr, code)
        figures[f"flag_{label}_model_v"] = model.sweep_flag_voltage(cmp_va, code)
        figures[f"flag_{label}_dv_mv"] = 1e3 * (figures[f"flag_{label}_model_v"] - figures[f"flag_{label}_v"])
        # where the fit put it, on the fit run's staircase
        figures[f"flag_{label}_fit_v"] = notes[f"flag_{code}_v"]
    figures["err_fs_pct"] = max(figures["err_500_pct"], figures["err_31_pct"])
    figures["err_at_v"] = worst["500"] if figures["err_500_pct"] >= figures["err_31_pct"] else worst["31"]
    figures["flag_dv_mv"] = model.largest([figures["flag_500_dv_mv"], figures["flag_31_dv_mv"]])
    # the compiled model against the fit run itself: the settled levels of the knee's staircase
    figures["knee_err_pct"] = max(model.level_error(fit_tr, fit_va, code) for code in ("fs", "low"))
    # every fitted parameter, in the units of doc/model.md; rout_mohm is the transistors'
    for name, (key, scale) in model.PRINTED.items():
        figures[name] = params[key] * scale
    figures["rout_model_mohm"] = output_resistance(rout_va)["rout_mohm"]
    figures["rout_ratio"] = figures["rout_model_mohm"] / figures["rout_mohm"]

    record = {"corner": corner, "vdd": vdd, "vlogic": vlogic, "commit": commit(), "folder": str(folder),
              "params": params, "notes": notes, "figures": figures}
    (folder / "model_fit.json").write_text(json.dumps(record, indent=1) + "\n")

    # the committed card of this corner against the fresh fit, on the compiled model
    committed = ROOT / "model/cards" / f"{corner}.inc"
    if not committed.is_file():
        raise BenchError(f"no committed card {committed}; make model-cards writes it")
    values = model.read_card(committed.read_text())
    if abs(values["vlogic"] - vlogic) > 1e-9:
        raise BenchError(f"{committed} is for a logic supply of {values['vlogic']:.4g} V, not {vlogic:.4g} V")
    kept = folder / "committed_card.inc"
    kept.write_text(committed.read_text() + (ROOT / "benches/model_va.inc").read_text())
    cmp_card = simulate(folder, "cmp_card", deck("model_cmp.sp", kept, header, netlist, osdi), "model_cmp.dat")
    figures["card_err_pct"], figures["card_err_at_v"] = model.worst_compare(cmp_va, cmp_card, vdd)
    # the committed card's output resistance against the transistors' of this run. Halving
    # Rout moves the sweep above by about 10 nA (0.002 % of full scale), far inside the 0.5 %
    # of card_err_pct, so Rout is compared on its own
    rout_card = simulate(folder, "rout_card", deck("model_rout.sp", kept, header, netlist, osdi), "model_rout.dat")
    figures["rout_card_mohm"] = output_resistance(rout_card)["rout_mohm"]
    figures["rout_card_ratio"] = figures["rout_card_mohm"] / figures["rout_mohm"]
    record["figures"] = figures
    (folder / "model_fit.json").write_text(json.dumps(record, indent=1) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
