"""Wake bench: one rubis_core woken from sleep with vc parked, at one corner.

A command bench of signoff/rubis.toml. Two cases, each one ngspice run in $SIGNOFF_DIR:

  hold   31 uA stored, the ordered edges into HOLD, 1 ms of sleeping HOLD (the longest),
         then awake
  cold   asleep from the operating point on (reset leaves a channel asleep), nothing
         stored, for 20 us, then awake

At the end of WAKE (N_WAKE clocks of 50 ns after p_wake rises, N_WAKE read from
rtl/rubis_phase.sv) vdn and the OTA's tail and fold currents are compared with their
settled values, the means over the run's last microsecond, 12 us after the wake. The OTA's
devices are found in the netlist by kind, size and connection, because an extracted cell
numbers its devices afresh.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rubis_meas.measure import MeasureError  # noqa: E402
from rubis_meas.wake import wake_error, wake_cycles  # noqa: E402
from benches.model import BenchError, simulate  # noqa: E402

CLOCK = 50e-9
EDGE = 1e-9
SETTLED = 12e-6
SLEEP = 1e-3


def pwl(levels, high):
    """A pwl source's points: `levels` is [(time, 0 or 1)], the first at time 0; a high
    level ramps up with the supplies over the first microsecond."""
    points = [f"0 0 1u {levels[0][1] * high:.4g}"]
    for (time, level), (_, previous) in zip(levels[1:], levels):
        if level != previous:
            points.append(f"{time:.9g} {previous * high:.4g} {time + EDGE:.9g} {level * high:.4g}")
    return " ".join(points)


def cases():
    """Each case's phase pattern (smp, bp, dac, park, wake) and the instant p_wake rises.

    hold: 31 uA stored through the ordered edges of storage to hold, then 1 ms of sleeping
    HOLD. cold: asleep from the operating point on, with nothing stored (g as the operating
    point leaves it), for 20 us."""
    t = 5e-6
    hold = [(0, (0, 1, 0, 1, 1)), (t, (1, 1, 1, 1, 1)), (t + 1 * CLOCK, (1, 1, 1, 0, 1)),
            (t + 3e-6, (1, 0, 1, 0, 1)), (t + 3e-6 + CLOCK, (0, 0, 1, 0, 1)),
            (t + 3e-6 + 2 * CLOCK, (0, 0, 0, 1, 1)), (t + 3e-6 + 3 * CLOCK, (0, 1, 0, 1, 1)),
            (t + 3e-6 + 4 * CLOCK, (0, 1, 0, 1, 0))]
    hold_wake = t + 3e-6 + 4 * CLOCK + SLEEP
    hold.append((hold_wake, (0, 1, 0, 1, 1)))
    cold_wake = 20e-6
    cold = [(0, (0, 1, 0, 1, 0)), (cold_wake, (0, 1, 0, 1, 1))]
    return {"hold": (hold, hold_wake), "cold": (cold, cold_wake)}


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def ota_devices(netlist):
    """The instance names of the OTA's tail and its two fold cascodes in the netlist."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+rubis_ota\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{netlist}: no subcircuit rubis_ota")
    devices = []
    for line in body.group(0).replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        model = fields[5].lower()
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        devices.append((fields[0].lower(), model, fields[1:5], number(params["w"]), number(params["l"])))
    # tail: the pmos of 10 um by 2 um whose gate is ib; fold cascodes: the nmos of 4 um by 2 um
    tail = [d for d in devices if d[1] == "sg13_hv_pmos" and abs(d[3] - 10e-6) < 1e-9
            and abs(d[4] - 2e-6) < 1e-9 and d[2][1] == "ib"]
    fold = [d for d in devices if d[1] == "sg13_hv_nmos" and abs(d[3] - 4e-6) < 1e-9 and abs(d[4] - 2e-6) < 1e-9]
    if len(tail) != 1 or len(fold) != 2:
        raise BenchError(f"{netlist}: found {len(tail)} tail and {len(fold)} fold cascode devices in rubis_ota, "
                         "expected 1 and 2")
    return tail[0][0], fold[0][0], fold[1][0]


def n_wake():
    text = (ROOT / "rtl/rubis_phase.sv").read_text()
    found = re.search(r"localparam\s+int\s+(?:unsigned\s+)?N_WAKE\s*=\s*(\d+)\s*;", text)
    if not found:
        raise BenchError("rtl/rubis_phase.sv: no localparam N_WAKE")
    return int(found.group(1))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    tail, fold_a, fold_b = ota_devices(netlist)
    probe = "@n.xc.xota.{}.{}[ids]"
    clocks = n_wake()
    template = (ROOT / "benches/wake.sp").read_text()
    figures = {"wake_clocks": clocks}
    worst = {"vdn_uv": 0.0, "tail_pct": 0.0, "fold_pct": 0.0}
    probes = {"TAIL_IDS": probe.format(tail, "nsg13_hv_pmos"), "FOLD_A_IDS": probe.format(fold_a, "nsg13_hv_nmos"),
              "FOLD_B_IDS": probe.format(fold_b, "nsg13_hv_nmos")}
    high = float(os.environ.get("SIGNOFF_VDD_LV", "1.2"))
    for case, (pattern, wake_at) in cases().items():
        stop = wake_at + SETTLED
        text = (template.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
                .replace("$ROOT", str(ROOT)).replace("STOP", f"{stop:.9g}")
                .replace("PROBES", " ".join(probes.values())))
        for name, value in probes.items():
            text = text.replace(name, value)
        for index, switch in enumerate(("SMP", "BP", "DAC", "PARK", "WAKE")):
            text = text.replace(f"PWL_{switch}", pwl([(time, levels[index]) for time, levels in pattern], high))
        table = simulate(folder, case, text, "wake.dat")
        end = wake_at + clocks * CLOCK
        errors = wake_error(table, end)
        for name, value in errors.items():
            figures[f"{case}_{name}"] = value
        # the cold case has no stored value, so d and with it the fold cascodes' share of the
        # tail follow leakage; its tail and vdn count, its fold currents are printed only
        for name in ("vdn_uv", "tail_pct") if case == "cold" else errors:
            worst[name] = max(worst[name], abs(errors[name]))
        currents = ("tail",) if case == "cold" else ("tail", "fold_a", "fold_b")
        figures[f"{case}_clocks_needed"] = wake_cycles(table, wake_at, CLOCK, currents)
        time = table["time"]
        asleep = (time > wake_at - 10e-6) & (time < wake_at - 1e-9)
        figures[f"{case}_sleep_supply_ua"] = 1e6 * float(table["i_supply"][asleep].mean())
    figures["wake_vdn_uv"] = worst["vdn_uv"]
    figures["wake_tail_pct"] = worst["tail_pct"]
    figures["wake_fold_pct"] = worst["fold_pct"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"wake bench: {error}", file=sys.stderr)
        sys.exit(1)
