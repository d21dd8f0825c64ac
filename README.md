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
cascode drain moves to the electrode. S1 is a T-switch whose middle node follows the held
gate outside storage, so that no device of S1 leaks into the gate from the supply. The
loop and M1's drain voltage are the same in both phases, so the OTA's offset cancels. The
OTA output, the cascode gate, doubles as the compliance monitor.

```
 vdd -- load -- out --S2-- x ---+--- M3 (gate vc)
 dac --Sdac---------------+     |
          x --S1a-- m --S1b-- g  d --- M1 (triode, gate g) --- vss
                        m <-- follower from g, outside storage
                        g -- Cmem -- b --Sbp-- vss
       OTA: in+ = vdn, in- = d, out = vc
       vc --> skewed inverter (trip 1.1 to 1.2 V below vdd) --> flag
       clk rst_n store stim tl_lo tl_hi test_start --> self-test --> phase logic (1.2 V stdcells)
                                                   --> 7 level shifters --> switches, test loads
```

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 0a350f3
(`signoff run` on each configuration in `signoff/`, four corners, eight fixed-seed
mismatch samples for the copy rows), which ended SIGNOFF OPEN for the driver and SIGNOFF
PASS for the drawn OTA, cascode and store cell; an earlier clean-clone run of 4445cf0 gave
the same driver figures. The driver's rows are from the schematic (xschem cells, the
kit's devices with junction areas from the kit's formulas, and estimated wire loads),
with the phase logic event-driven in the long benches. The OTA, cascode and store cell
rows are from their extracted layouts, each in its own configuration. No whole-driver
row simulates an extracted netlist yet.

![four cycles at tt](doc/cycles_tt.png)

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| four cycles at tt (function_tt) | at least 4 | 4 | tt | schematic | met |
| four cycles at every corner (function) | at least 4 | 4 | all | schematic | met |
| copy error, 500 uA | 3 % | 0.35 % | ss_cold | schematic | met |
| copy error, 31 uA | 3 % | 0.75 % | ff_hot | schematic | met |
| copy error, 500 uA, 8 mismatch samples | 3 % | 0.32 % | tt | schematic | met |
| copy error, 31 uA, 8 mismatch samples | 3 % | 0.41 % | tt | schematic | met |
| headroom, 0.3 V against 1.5 V | 2 % | 0.056 % | ss_hot | schematic | met |
| headroom at 0.15 V (stretch, tt) | 2 % | 0.83 % | tt | schematic | met |
| flag low down to (500 uA) | 0.3 V | 0.19 V | ss_hot | schematic | met |
| current lost when the flag rises, 500 uA | 5 % | 1.83 % | ff_hot | schematic | met |
| flag low down to (31 uA) | 0.3 V | 0.093 V | ss_hot | schematic | met |
| current lost when the flag rises, 31 uA | 5 % | 4.53 % | ff_hot | schematic | met |
| output resistance, 500 uA, 1.5 V | 5 MOhm | 18.8 MOhm | ss_cold | schematic | met (greatest 28.7 MOhm, ss_hot) |
| output resistance (stretch, tt) | 50 MOhm | 19.9 MOhm | tt | schematic | missed |
| storage speed, 500 uA | 1 % | 0.10 % | ss_hot | schematic | met |
| storage speed, 31 uA | 1 % | 0.31 % | ss_hot | schematic | met |
| phase margin in storage, 500 uA | 50 deg | 55.9 deg | ss_cold | schematic | met |
| phase margin in storage, 31 uA | 50 deg | 65.0 deg | tt | schematic | met |
| phase margin in stimulation, 500 uA | 50 deg | 84.6 deg | ss_cold | schematic | met |
| phase margin in stimulation, 31 uA | 50 deg | 68.6 deg | ss_cold | schematic | met |
| quiescent power at 3.3 V, tt | 80 uW | 61.1 uW | tt | schematic | met |
| model against transistors | 2 % | not built | | | pending |
| logic bench failures | 0 | 0 | | RTL | met |
| unknown outputs after reset | 0 | 0 | | RTL | met |
| flow (route, slack) | 0 | not built | | | pending |

The project's own rows:

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| copy error after 1 ms of hold, 500 uA | 3 % | 0.38 % | ff_hot | schematic | met |
| copy error after 1 ms of hold, 31 uA | 3 % | 2.13 % | ff_hot | schematic | met |
| droop of the store cell alone, 31 uA | 2 %/ms | 1.42 %/ms | ff_hot | schematic | met |
| flag into the 3 kohm test load | low | low | all | schematic | met |
| flag into the 12 kohm test load | high | high | all | schematic | met |
| switch states and order, logic as transistors | 0 errors | 0 | all | schematic | met |
| stored 500 uA at the load, logic as transistors | 3 % | 0.36 % | ss_cold | schematic | met |
| inner loop phase margin | 65 deg | 81.1 deg | ss_cold | schematic | met |
| S1 on-resistance | 500 ohm | 444 ohm | ss_hot | schematic | met |
| Sdac on-resistance | 500 ohm | 331 ohm | ss_hot | schematic | met |
| S2 on-resistance | 80 ohm | 73.1 ohm | ss_hot | schematic | met |
| step on g from S1, 31 uA | 0.35 mV | -0.24 mV | ss_hot | schematic | met |
| step on g from Sbp, 31 uA | 0.2 mV | 0.14 mV | ss_hot | schematic | met |
| flag trip below vdd | 0.75 to 1.25 V | 1.10 to 1.19 V | all | schematic | met |
| flag supply current | 2 uA | 1.29 uA | ff_hot | schematic | met |
| OTA DC gain into the cascode | 66 dB | 81.0 dB | ff_hot | extracted OTA | met |
| OTA and cascode loop phase margin | 65 deg | 82.2 deg | tt | extracted OTA | met |
| S2 on-resistance, drawn cascode | 80 ohm | 76.5 ohm | ss_hot | extracted cascode | met |
| droop of the drawn store cell alone, 31 uA | 2 %/ms | 1.39 %/ms | ff_hot | extracted store | met |
| capacitance from x to g, drawn store cell | 0.5 fF | 0 fF | all | extracted store | met |

The three planted faults (S1's x-side PMOS gate on the wrong net, S1 opening after Sdac in
the logic, and a missing via between M1's gate and Cmem's top plate in the store layout)
are caught. The drawn OTA is 43.0 x 48.2 um (2082 um2), the cascode 33.7 x 18.3 um
(631 um2) and the store cell 83.3 x 83.6 um (6964 um2, Cmem over the devices), all DRC
and LVS clean; `doc/layout.png` shows them. Magic extracts no capacitance from x to g in
the store cell: g runs on the lowest bus under Cmem's bottom plate, with vss beside it.

The whole `.ci/run` took 7.7 minutes on 8 cores (8.5 minutes for 4445cf0). The longest
benches at one corner in the run of 4445cf0, with every other bench beside them: cycles
5.0 minutes, settle 3.1, phases (logic as transistors) 1.4, rout, copy and compliance
about 1.1 each. Alone, the four-cycle bench takes about 4 minutes at a corner.

## Operation

The channel is driven by `clk` (20 MHz), `rst_n`, `store` and `stim` from the 1.2 V
domain; `store` and `stim` pass through two-flop synchronisers.

| state | S1 | Sbp | Sdac | S2 | vc parked | held value |
|---|---|---|---|---|---|---|
| IDLE (reset, after STIM) | open | closed | open | open | yes | none |
| STORE | closed | closed | closed | open | no | DAC current sets g |
| HOLD | open | closed | open | open | yes | valid on g |
| STIM | open | closed | open | closed | no | stored current into the electrode |

- Storing to hold follows the clock edges after `store` is sampled low: Sbp opens at
  edge 2 (the sample instant), S1 at edge 3, Sdac opens and vc is parked at edge 4, Sbp
  closes at edge 5. The storage time is the time from S1 closing to Sbp opening.
- A shared DAC line and its code belong to the storing channel until edge 3 after its
  `store` is sampled low.
- A stimulation starts only on a rising `stim` seen in HOLD; `stim` held high through a
  storage starts nothing. `store` during STIM ends STIM first, and every stimulation needs
  a new storage.
- A stored value is used within 1.1 ms of its sample instant (1 ms of hold and 100 us of
  stimulation), the case that the bench `hold` simulates with x left floating. At ff_hot
  the 31 uA code meets 3 % up to 1.6 ms of hold (2.97 % in a hand run of the hold deck
  with 1.6 ms, schematic), or about 1.35 ms with the 0.37 % noise estimate of
  `doc/noise.md` added; the droop is about 1.4 % a millisecond there and far less at the
  other corners.
- `flag` is meaningful in STIM only, after 1.5 us of blanking. At ff_hot a full-scale
  pulse into 12 kohm with 20 pF raises it 1.07 us after S2 closes, because vc slews about
  2.4 V/us up to the trip once the output has fallen (selftest_tr bench).
- A rising `test_start` runs the production self-test (7.75 us, 155 clocks): it asks
  the shared DAC for full scale (`dac_fs`), stores, stimulates into the 3 kohm test load
  (the flag must stay low), stores again and stimulates into the 12 kohm load (the flag
  must rise), then raises `test_done` with the result on `test_pass` (doc/selftest.md).
  The test is for production, with the output unloaded: an electrode of under about
  15 kohm beside the 12 kohm load keeps the output above the knee and fails a good part.
  It holds `dac_fs` high for the whole test, and no other channel may close its Sdac on
  the shared line while any channel's `dac_fs` is high.
- The clock may stop in any steady state.

## Set-up and use

The project needs, on the machine: ngspice (with its Icarus Verilog bridge), xschem, Yosys,
Icarus Verilog, Magic, Netgen, KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default
`/opt/pdk`), Python 3 with pip, and `signoff`, the project's sign-off tool. Only a run
whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
item stands in `signoff/pending`.

Run the four-cycle job at typical and plot it to `doc/cycles_tt.png` (about 4.5 minutes):

    make cycles

Run the tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make check

Both commands install the Python packages of `requirements.txt`, netlist the xschem cells,
synthesise the phase logic and draw the layout first. `.ci/run` does the same from a clean
clone. Runs that CI does not make, recorded in `doc/`:

| command | what | record |
|---|---|---|
| `make noise` | noise estimate at 31 uA from .noise, four corners | `doc/noise.md` |
| `make crossings` | block benches, testload and power at the crossings of supply, temperature and passives | `doc/crossings.md` |
| `make plot` | picture of the drawn cells | `doc/layout.png` |
| `make model-doc` | the model's fit at the four corners, and its plot | `doc/model.md`, `doc/model_tt.png` |
| `make flow-picture` | the logic routed by the stock flow, and its picture | `doc/flow.md`, `doc/flow.png` |
| `make selftest_gates` | the self-test bench on the synthesised gate netlist | `doc/selftest.md` |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `layout/` | Magic Tcl scripts of the drawn cells (OTA, cascode, store cell) |
| `netlist/rubis.spice` | hand-written top level: `rubis_top` (with the self-test), `rubis` (the channel with its phase generator), and `rubis_core` without the logic |
| `rtl/` | phase generator, self-test sequencer and the channel's whole logic in SystemVerilog |
| `model/` | Verilog-A model of one channel (OpenVAF) |
| `flow/` | the logic through the stock OpenROAD flow, and its timing check |
| `benches/` | ngspice decks, one for each row of the specification, the block benches, the logic bench and the Verilog that runs several channels' logic in one Icarus simulation |
| `rubis_meas/` | measurements of copy error, headroom, output resistance, trip point and cycles |
| `scripts/` | logic synthesis, the event-driven logic netlist and plotting |
| `signoff/` | sign-off configurations (the driver, and the drawn OTA, cascode and store cell), the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs |
| `tests/` | pytest tests, the logic testbench and planted faults |
| `doc/` | design review, design failures, noise estimate, crossings, plots |
