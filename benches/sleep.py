"""Sleep power bench: IDLE and HOLD of one channel with the array's clock running, at one corner.

A command bench of signoff/rubis.toml. Two ngspice runs in $SIGNOFF_DIR on the same inputs
(reset, a store request, then HOLD):

  analog   rubis_core as transistors with its phase logic event-driven (which draws nothing);
           the channel's vdd, its bias line and its level shifters' 1.2 V supply are measured
  logic    the phase generator as kit transistors with the clock running at 20 MHz; its
           1.2 V supply is measured

The clock reaches only the logic, so the analog run clocks only around each change, and the
logic run, which holds no analog node, clocks throughout. Power is the sum of both over 1 us
of IDLE and 1 us of HOLD; the analog run reads IDLE 20 us after power-up and HOLD 45 us
into it, after their transients, and the logic run reads both as soon as its gate has
stopped.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rubis_meas.measure import MeasureError  # noqa: E402
from rubis_meas.sleep import sleep_power  # noqa: E402
from benches.model import BenchError, simulate  # noqa: E402

# per run: the store request (rise, fall) and the ends of the 1 us IDLE and HOLD windows. The
# logic is settled and gated a few clocks after reset and into HOLD, so its run is short; the
# channel's supply settles for tens of microseconds after power-up and after storage (the
# nodes that the cuts hold drain through them), so its run reads both states later
TIMES = {
    "analog": {"store": (20.03e-6, 22.03e-6), "idle_end": 20.0e-6, "hold_end": 70e-6, "stop": 70.5e-6},
    "logic": {"store": (2.03e-6, 4.03e-6), "idle_end": 2.0e-6, "hold_end": 5.6e-6, "stop": 5.7e-6},
}

INPUTS = """* reset, idle, then one store of 2 us (a wake and about 400 ns of storage), then hold
vrst rst_n_in 0 pwl(0 0 188n 0 189n {{vdd_lv}})
vstore store_in 0 pwl(0 0 {rise:.9g} 0 {rise_edge:.9g} {{vdd_lv}} {fall:.9g} {{vdd_lv}} {fall_edge:.9g} 0)
xrst rst_n rst_n_in vdd_bench_lv 0 sg13g2_buf_1
xstore store store_in vdd_bench_lv 0 sg13g2_buf_1
"""

# 20 MHz through a kit inverter on the bench's supply, so it rests high and rises 25 ns after
# each source pulse starts; the analog run's bursts are inverted by an ideal source, since its
# logic is event-driven and its clock pin reaches only the bridge
RUNNING = "vclk clk_in 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n)\nxclk clk clk_in vdd_bench_lv 0 sg13g2_inv_1\n"
BURSTS = ("* the clock only around each change: reset, the wake and storage, the edges into hold\n"
          "vclk1 clk1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)\n"
          "vclk2 clk2 clk1 pulse(0 {vdd_lv} 20.05u 1n 1n 24n 50n 34)\n"
          "vclk3 clk_in clk2 pulse(0 {vdd_lv} 22.05u 1n 1n 24n 50n 9)\n"
          "eclk clk 0 vdd_bench_lv clk_in 1\n")


def text(name, clock, header, netlist, times):
    rise, fall = times["store"]
    stop = times["stop"]
    inputs = INPUTS.format(rise=rise, rise_edge=rise + 1e-9, fall=fall, fall_edge=fall + 1e-9)
    return ((ROOT / "benches" / name).read_text()
            .replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist).replace("$ROOT", str(ROOT))
            .replace("CLOCK_AND_INPUTS", clock + "\n" + inputs).replace("STOP", f"{stop:.9g}"))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # the event-driven logic names its compiled models by $ROOT, which ngspice does not expand,
    # and ngspice folds the case of a model line, so a path with capitals would not open: the
    # models are linked into the run folder under lower-case names
    cosim = ROOT / "build/logic/rubis_phase_cosim.spice"
    if not cosim.is_file():
        raise BenchError(f"{cosim} not found; make logic writes it")
    views = cosim.read_text()
    for model in sorted((ROOT / "build/logic").glob("rubis_phase_x*.vvp")):
        link = folder / f"cosim_{model.stem.rsplit('_', 1)[-1].lower()}.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(model)
        views = views.replace(f"$ROOT/build/logic/{model.name}", f"./{link.name}")
    if "$ROOT" in views:
        raise BenchError(f"{cosim} names a file that the bench does not link")
    (folder / "rubis_phase_cosim.spice").write_text(views)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_lv = float(os.environ.get("SIGNOFF_VDD_LV", "1.2"))
    analog = simulate(folder, "analog", text("sleep_analog.sp", BURSTS, header, netlist, TIMES["analog"]), "sleep_analog.dat")
    logic = simulate(folder, "logic", text("sleep_logic.sp", RUNNING, header, netlist, TIMES["logic"]), "sleep_logic.dat")
    figures = sleep_power(analog, logic, vdd, vdd_lv, (TIMES["analog"]["idle_end"], TIMES["logic"]["idle_end"]),
                          (TIMES["analog"]["hold_end"], TIMES["logic"]["hold_end"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"sleep bench: {error}", file=sys.stderr)
        sys.exit(1)
