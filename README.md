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

All figures below are from the schematic (xschem cells, the kit's devices with junction
areas from the kit's own formulas, and estimated wire loads), from the sign-off run of
commit e68ec34 in a clean clone by `.ci/run` (`signoff run signoff/rubis.toml`, four
corners, eight fixed-seed mismatch samples for the copy rows), which ended SIGNOFF OPEN.

![four cycles at tt](doc/cycles_tt.png) No layout exists yet, so no figure is from an extracted
netlist. Rows that are not met, or not measured at every corner, stand in
`signoff/pending` with their reasons.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| four cycles at tt (function_tt) | at least 4 | 4 | tt | met |
| four cycles at every corner | at least 4 | 4 at tt and ss_hot | | pending: the solver stops at ss_cold (313.1 us) and ff_hot (107.5 us) |
| copy error, 500 uA | 3 % | 0.056 % | ss_hot | met |
| copy error, 31 uA | 3 % | 2.10 % | ff_hot | met |
| copy error, 500 uA, 8 mismatch samples | 3 % | 0.047 % | tt | met |
| copy error, 31 uA, 8 mismatch samples | 3 % | 0.53 % | tt | met |
| headroom, 0.3 V against 1.5 V | 2 % | 0.058 % | ss_hot | met |
| headroom at 0.15 V (stretch, tt) | 2 % | 0.82 % | tt | met |
| flag low down to (500 uA) | 0.3 V | 0.18 V | ss_hot | met |
| current lost when the flag rises, 500 uA | 5 % | 2.23 % | ff_hot | met |
| flag low down to (31 uA) | 0.3 V | 0.092 V | ss_hot | met |
| current lost when the flag rises, 31 uA | 5 % | 3.17 % | tt | met |
| output resistance, 500 uA, 1.5 V | 5 MOhm | 18.8 MOhm | ss_cold | met (greatest 28.7 MOhm, ss_hot) |
| output resistance (stretch, tt) | 50 MOhm | 19.9 MOhm | tt | missed |
| storage speed, 500 uA | 1 % | 0.098 % | ss_hot | met |
| storage speed, 31 uA | 1 % | 0.23 % | ss_hot | met |
| phase margin in storage, 500 uA | 50 deg | 55.9 deg | ss_cold | met |
| phase margin in storage, 31 uA | 50 deg | 64.8 deg | ff_hot | met |
| phase margin in stimulation, 500 uA | 50 deg | 84.4 deg | ss_cold | met |
| phase margin in stimulation, 31 uA | 50 deg | 68.6 deg | ss_cold | met |
| quiescent power at 3.3 V, tt | 80 uW | 55.4 uW | tt | met |
| model against transistors | 2 % | not built | | pending |
| logic bench failures | 0 | 0 | RTL | met |
| unknown outputs after reset | 0 | 0 | RTL | met |
| flow (route, slack) | 0 | not built | | pending |

The project's own rows:

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| copy error after 1 ms of hold, 500 uA | 3 % | 0.69 % | ff_hot | met |
| copy error after 1 ms of hold, 31 uA | 3 % | 18.7 % | ff_hot | pending: leakage on g (tt 0.53 %, ss_hot 1.0 %, ss_cold 0.28 %) |
| flag into the 3 kohm test load | low | low | all | met |
| flag into the 12 kohm test load | high | high | all | met |
| inner loop phase margin | 65 deg | 81.0 deg | ss_cold | met |
| S1 on-resistance | 500 ohm | 440 ohm | ss_hot | met |
| Sdac on-resistance | 500 ohm | 331 ohm | ss_hot | met |
| S2 on-resistance | 80 ohm | 53 ohm | ss_hot | met |
| step on g from S1, 31 uA | 0.35 mV | -0.12 mV | ss_cold | met |
| step on g from Sbp, 31 uA | 0.2 mV | 0.11 mV | ss_hot | met |
| flag trip below vdd | 0.75 to 1.25 V | 0.97 to 1.04 V | all | met |
| flag supply current | 2 uA | 1.03 uA | ff_hot | met |

Both planted faults (S1's PMOS gate on p_smp, and S1 opening after Sdac in the logic) are
caught. The whole `.ci/run` of commit e68ec34 took 37 minutes on 8 cores, over the 30
minutes planned: the four-cycle bench took 33 minutes at tt in it, against a plan of 60 s,
because the two channels' phase logic is simulated as the kit's transistors, and its
time-out is raised to 90 minutes (`doc/failures.md`).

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
  stimulation), the case that the bench `hold` simulates with x left floating.
- `flag` is meaningful in STIM only, after 1 us of blanking.
- The clock may stop in any steady state.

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
