# RUBIS

RUBIS is the cathodic current driver of one channel of a high-density retinal
stimulator, on IHP SG13G2 with its 3.3 V sg13_hv devices. A shared DAC writes a current of
up to 500 uA into the channel in a 500 ns storage phase; the channel then sinks that
current from the electrode for 100 us or longer with 300 mV of headroom, so that one DAC
serves many channels.

The technique is the switched symmetrical regulated cascode. A triode storage transistor
M1 sits under an hv NMOS output cascode M3, and one OTA holds M1's drain at VDN (80 mV)
through that cascode in both phases. In storage the DAC current enters the cascode drain,
which S1 ties to M1's gate and its cap_cmim capacitor; in stimulation S1 opens and the
cascode drain moves to the electrode. The loop and M1's drain voltage are the same in both
phases, so the OTA's offset cancels. The OTA output, the cascode gate, doubles as the
compliance monitor.

```
 vdd -- load -- out --S2-- x ---+--- M3 (gate vc)
 dac --Sdac---------------+     |
                    x --S1-- g  d --- M1 (triode, gate g) --- vss
                        g -- Cmem -- b --Sbp-- vss
       OTA: in+ = vdn, in- = d, out = vc
       vc --> skewed inverter (trip near vdd - 1 V) --> flag
       clk rst_n store stim --> phase logic (1.2 V stdcells) --> 7 level shifters --> switches
```

## Results

RESULTS_TABLE

## Set-up and use

The project needs, on the machine: ngspice, xschem, Yosys, Icarus Verilog, the IHP SG13G2
kit under `PDK_ROOT` (default `/opt/pdk`), Python 3 with pip, and `signoff`, the
project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run the four-cycle job at typical and plot it to `doc/cycles_tt.png`:

    make cycles

Run the tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make check

Both commands install the Python packages of `requirements.txt`, netlist the xschem cells
and synthesise the phase logic first. `.ci/run` does the same from a clean clone.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `netlist/rubis.spice` | hand-written top level |
| `rtl/` | phase generator in SystemVerilog |
| `benches/` | ngspice decks, one for each row of the specification, and the logic bench |
| `rubis_meas/` | measurements of copy error, headroom, output resistance, trip point and cycles |
| `scripts/` | logic synthesis and plotting |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the logic testbench and planted faults |
| `doc/` | datasheet notes, design review and design failures |
