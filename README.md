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
       vc --> skewed inverter (trip 1.0 to 1.2 V below vdd) --> flag
       clk rst_n store stim tl_lo tl_hi test_start --> self-test --> phase logic (1.2 V stdcells)
                                                   --> 8 level shifters --> switches, wake cuts, test loads
```

## Results

### Runs of this landing

This landing adds the sleep mode, the shielded store cell, the rebuilt flag detector and the
review's bench and model repairs. Its last clean-clone `.ci/run` (commit b042e9f, on 8
cores) is not green yet: its output-resistance bench logged a time reversal of the
event-driven logic at ff_hot and ss_cold, which fails those runs although their figures
match hand runs without it (doc/failures.md, "Event-driven logic saw time run backwards").
The 30-clock wake ahead of every storage and stimulation multiplied the clock edges that the
whole-driver benches simulate; the benches now clock the event-driven logic from an ideal
source at its bridge (half the time points of the kit inverter), but the whole run still
takes over an hour on 8 cores, against the 30 minutes it aims at, and the phases bench
(logic as kit transistors) about half an hour a corner. The figures below are from the runs
that were made, each named; "extracted core" as in the next section.

| row | limit | figure | where | from (run) | status |
|---|---|---|---|---|---|
| four cycles, the line handed over during the wake (function) | 4 | 4 at every corner (worst end current 2.53 %, ss_hot, 500 uA into 4 kohm) | all | extracted core, clean-clone CI of b042e9f | met |
| copy error, 500 uA / 31 uA | 3 % | 0.40 % (ss_cold) / 0.76 % (ff_hot) | all four corners | extracted core, clean-clone CI of b042e9f (nominal runs) | met |
| copy error after 1 ms of sleeping HOLD, 500 uA / 31 uA | 3 % | 0.35 % / 2.11 % | ff_hot | extracted core, clean-clone CI of b042e9f | met |
| headroom, 0.3 V against 1.5 V | 2 % | 0.18 % | ss_cold | extracted core, clean-clone CI of b042e9f | met |
| flag rises at, 500 uA / 31 uA, output falling at 2.5 mV/us | 0.3 V | 0.288 V / 0.099 V | ss_cold | the same run | met (500 uA: 4 % inside) |
| current lost at the flag, 500 uA / 31 uA, output falling at 2.5 mV/us (against the twin) | 5 % | 2.06 % / 4.90 % | ff_hot | the same run | met (31 uA: 2 % inside, doc/design_review.rst D14) |
| output resistance | 5 MOhm | 122.6 MOhm | ff_hot | the same run (273.8 at ss_cold); those two runs logged a time reversal and count as failed | figure met, run failed |
| hold droop, 31 uA, whole channel | 2 %/ms | 1.34 %/ms | ff_hot | extracted core, clean-clone CI of b042e9f | met |
| switch states and order, logic as transistors | 0 errors | 0, and 0.34 % at the load | tt | phases bench at tt | met |
| test loads, flag low and high | low, high | low, high | tt | testload bench at tt | met |
| quiescent power, STIM and STORE | 80 uW | 60.9 and 55.5 uW | tt | power bench at tt | met |
| power asleep, IDLE / HOLD, clock at 20 MHz | 1 uW | 0.77 / 0.75 uW | tt | sleep bench, clean-clone CI of b042e9f | met |
| vdn at the end of WAKE | 80 uV | 36.8 uV | ss_hot | wake bench, four corners, clean-clone CI of b042e9f | met |
| OTA tail / fold currents at the end of WAKE | 0.1 % | 0.0008 % / 0.014 % | ss_hot | the same runs | met |
| S2 on-resistance, drawn cascode | 80 ohm | 68.2 ohm | ss_hot | rubis_cascode configuration, SIGNOFF PASS | met |
| step on g from S1 / Sbp, 31 uA | 0.35 / 0.2 mV | -0.57 / -0.13 mV | ss_hot / ff_hot | switches bench, extracted store cell | S1 missed (pending), Sbp met |
| model rows (model, model_flag, model_rout, model_card, model_card_rout) | 2 %, 20 mV, 0.9..1.1, 0.5 %, 0.9..1.1 | 0.197 %, 12.6 mV, 0.9989, 0.144 %, 1.018 | four corners | model bench of make model-cards (e2b770d) | met |
| flag trip below vdd / detector current | 0.75..1.25 V / 2 uA | 0.98..1.21 V / 1.53 uA | corners and crossings | schematic flag detector, flag bench | met |
| logic bench, planted logic faults | 0 failures | 0; faults 3767, 35571, 10 failures | | RTL in Icarus | met, caught |
| store cell configuration | DRC, LVS, coupling | 0, match, 0.0012 fF | | rubis_store.toml, SIGNOFF PASS | met |

The table of the next section is the last whole green run, of the circuit before this
landing.

### Last whole run (3f80254, before this landing)

The figures below come from the clean-clone run of `.ci/run` on commit 3f80254 (`signoff
run` on each configuration in `signoff/`, four corners, eight fixed-seed mismatch samples
for the copy rows), which ended SIGNOFF OPEN for the driver, with only the two pedestal
rows of the project's own in `signoff/pending`, and SIGNOFF PASS for the drawn OTA,
cascode and store cell. In the driver's rows the store cell, the cascode and the OTA are
their extracted layouts (Magic, capacitance; the cascode's output path with resistance;
the store cell and the OTA from make's extraction, with each device's fingers joined into
one multi-finger device by `scripts/merge_fingers.py`, the cascode from the sign-off's own),
the other blocks are xschem schematics with the kit's devices, the wiring between the
three drawn cells is an estimate, and the logic is event-driven in the long benches;
"extracted core" below means that. `signoff` prints these rows as "met on the schematic",
its wording for every simulated row of a configuration of kind models; the netlists it
simulated (cells.spice of each run) hold the extracted cells.

![four cycles at tt](doc/cycles_tt.png)

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| four cycles at tt (function_tt) | at least 4 | 4 | tt | extracted core | met |
| four cycles at every corner (function) | at least 4 | 4 | all | extracted core | met |
| copy error, 500 uA | 3 % | 0.54 % | ss_cold | extracted core | met |
| copy error, 31 uA | 3 % | 1.35 % | ff_hot | extracted core | met |
| copy error, 500 uA, 8 mismatch samples | 3 % | 0.45 % | tt | extracted core | met |
| copy error, 31 uA, 8 mismatch samples | 3 % | 0.91 % | tt | extracted core | met |
| headroom, 0.3 V against 1.5 V | 2 % | 0.055 % | ss_hot | extracted core | met |
| headroom at 0.15 V (stretch, tt) | 2 % | 1.11 % | tt | extracted core | met |
| flag low down to (500 uA), output falling at 2.5 mV/us | 0.3 V | 0.19 V | ss_hot | extracted core | met |
| current lost when the flag rises, 500 uA, output falling at 2.5 mV/us | 5 % | 1.93 % | ff_hot | extracted core | met |
| flag low down to (31 uA), output falling at 2.5 mV/us | 0.3 V | 0.093 V | ss_hot | extracted core | met |
| current lost when the flag rises, 31 uA, output falling at 2.5 mV/us | 5 % | 4.66 % | ff_hot | extracted core | met |
| output resistance, 500 uA, 1.5 V | 5 MOhm | 120.7 MOhm | ff_hot | extracted core | met (278.3 MOhm at ss_cold) |
| output resistance (stretch, tt) | 50 MOhm | 208.0 MOhm | tt | extracted core | met |
| storage speed, 500 uA | 1 % | 0.10 % | ss_hot | extracted core | met |
| storage speed, 31 uA | 1 % | 0.34 % | ss_hot | extracted core | met |
| phase margin in storage, 500 uA | 50 deg | 54.4 deg | ss_cold | extracted core | met |
| phase margin in storage, 31 uA | 50 deg | 63.9 deg | tt | extracted core | met |
| phase margin in stimulation, 500 uA | 50 deg | 83.9 deg | ss_cold | extracted core | met |
| phase margin in stimulation, 31 uA | 50 deg | 67.5 deg | ss_cold | extracted core | met |
| quiescent power at 3.3 V, tt | 80 uW | 61.1 uW | tt | extracted core | met |
| model against transistors, 0.3 V to vdd | 2 % | 0.21 % | ss_hot | model against extracted core | met |
| logic bench failures | 0 | 0 | | RTL | met |
| unknown outputs after reset | 0 | 0 | | RTL | met |
| routing violations of the logic | 0 | 0 | | routed logic | met |
| setup slack, slow and fast corners, 5 % derate | 0 ns | 9.15 ns | slow | routed logic, OpenRCX | met |
| hold slack, slow and fast corners, 5 % derate | 0 ns | 0.0995 ns | fast | routed logic, OpenRCX | met |

The project's own rows:

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| copy error after 1 ms of hold, 500 uA | 3 % | 0.54 % | ss_cold | extracted core | met |
| copy error after 1 ms of hold, 31 uA | 3 % | 2.71 % | ff_hot | extracted core | met |
| droop of the store cell alone, 31 uA | 2 %/ms | 1.39 %/ms | ff_hot | extracted store | met |
| flag into the 3 kohm test load | low | low | all | extracted core | met |
| flag into the 12 kohm test load | high | high | all | extracted core | met |
| switch states and order, logic as transistors | 0 errors | 0 | all | extracted core, logic as kit transistors | met |
| stored 500 uA at the load, logic as transistors | 3 % | 0.55 % | ss_cold | extracted core, logic as kit transistors | met |
| inner loop phase margin | 65 deg | 80.4 deg | ss_cold | extracted core | met |
| S1 on-resistance | 500 ohm | 444 ohm | ss_hot | extracted store | met |
| Sdac on-resistance | 500 ohm | 343 ohm | ss_hot | extracted cascode | met |
| S2 on-resistance | 80 ohm | 76.5 ohm | ss_hot | extracted cascode | met |
| step on g from S1, 31 uA | 0.35 mV | 1.09 mV | ff_hot | extracted store | missed (pending; doc/failures.md) |
| step on g from Sbp, 31 uA | 0.2 mV | -0.49 mV | ff_hot | extracted store | missed (pending; doc/failures.md) |
| flag trip below vdd | 0.75 to 1.25 V | 1.10 to 1.19 V | all | schematic flag detector | met |
| flag supply current | 2 uA | 1.29 uA | ff_hot | schematic flag detector | met |
| model's flag rise against the transistors', 10 mV/us | -20 to 20 mV | 10.8 mV | tt | model against extracted core (model bench at d33dd44) | met |
| model's output resistance over the transistors', fresh fit | 0.9 to 1.1 | 0.9988 | ss_hot | model against extracted core (model bench at d33dd44) | met |
| committed model card against the fresh fit | 0.5 % | 0.000 % | all | model (model bench at d33dd44) | met |
| committed model card's output resistance over the transistors' | 0.9 to 1.1 | 0.9989 | ss_cold | model against extracted core (model bench at d33dd44) | met |
| self-test around the model (done, pass) | 1, 1 | 1, 1 | all | model, logic event-driven | met |
| self-test on the transistors (done, pass) | 1, 1 | 1, 1 | all | extracted core, logic event-driven | met |
| OTA DC gain into the cascode | 66 dB | 81.0 dB | ff_hot | extracted OTA | met |
| OTA and cascode loop phase margin | 65 deg | 82.2 deg | tt | extracted OTA | met |
| S2 on-resistance, drawn cascode alone | 80 ohm | 76.5 ohm | ss_hot | extracted cascode | met |
| droop of the drawn store cell alone, 31 uA | 2 %/ms | 1.39 %/ms | ff_hot | extracted store | met |
| capacitance from x to g, drawn store cell | 0.5 fF | 0.0012 fF | all | extracted store | met |

The five planted faults are caught: S1's x-side PMOS gate on the wrong net in the store
cell's schematic and layout (row ron_s1), S1 opening after Sdac in the logic (logic bench),
a missing via between M1's gate and Cmem's top plate in the store layout (LVS), M3 drawn at
0.45 um in place of 0.8 um (row model_card_rout: the committed model card's output
resistance reads 2.27 times the transistors' at tt), and the two test-load
enables swapped in the self-test's bench around the model (row selftest_model). The drawn OTA is
43.0 x 48.2 um (2082 um2, 108 fF of extracted wiring), the cascode 33.7 x 18.3 um (631 um2,
47 fF) and the store cell 83.3 x 83.6 um (6964 um2, Cmem over the devices, 402 fF), all
DRC and LVS clean; `doc/layout.png` shows them. The logic (self-test and phase generator)
routes in a 140 x 140 um block of the stock flow (doc/flow.md). The datasheet is
`doc/datasheet.md`.

That clean-clone `.ci/run` of 3f80254 exited 0 in 20.2 minutes on 8 cores: 16.6 of them
in the driver's rows, 2.7 in its planted faults, the rest in the build, the tests and the
three cell configurations. Its benches at one corner, beside seven others, took: cycles 6.6
to 8.4 minutes and settle 5.2 to 6.6, both over the aim of 5 minutes a corner; the
self-test on the transistors 3.3 to 3.8; the logic's OpenROAD flow 3.3 on two cores; the
logic-as-transistors bench about 2; the copy bench and each mismatch sample, rout, hold,
compliance and the model bench 1.1 to 1.7; the rest under 1.3. The driver's bench runs
summed to 129 CPU-minutes (the times of their run folders), against 212 by the same count
in the run of 112c65e, which took 33.1 minutes: there the store cell and the OTA were the
sign-off's own extraction, one device a finger (doc/failures.md). Alone on the machine the
four-cycle bench takes 6.2 minutes at tt.

A later clean-clone `.ci/run` of 60e9685 (the same circuits and benches as 3f80254, with
only documents changed) on another 8-core machine exited 0 in 14.7 minutes with the same
verdicts and the same figures, the output resistance apart, which moved by at most 0.2 %
(278.8 MOhm at ss_cold). There the driver's rows took 11.6 minutes and its faults 2.2; at
one corner, beside seven others, cycles took 4.4 to 5.8 minutes (ss_cold the only one over
5) and settle 3.6 to 4.8; the driver's bench runs summed to 90 CPU-minutes. `make cycles`
alone on that machine, simulation and plot, took 4.8 minutes. Bench times follow the
machine: the aim of 5 minutes a corner is met there by every bench but cycles at ss_cold.

## Operation

The channel is driven by `clk` (20 MHz), `rst_n`, `store` and `stim` from the 1.2 V
domain; `store` and `stim` pass through two-flop synchronisers.

| state | S1 | Sbp | Sdac | S2 | vc parked | awake | held value |
|---|---|---|---|---|---|---|---|
| IDLE (reset, after STIM) | open | closed | open | open | yes | no | none |
| WAKE (30 clocks) | open | closed | open | open | yes | yes | as before |
| STORE | closed | closed | closed | open | no | yes | DAC current sets g |
| HOLD | open | closed | open | open | yes | no | valid on g |
| STIM | open | closed | open | closed | no | yes | stored current into the electrode |

- The channel sleeps in IDLE and HOLD. A store request (from IDLE, HOLD or STIM) or a
  stimulation request in HOLD first wakes it for 30 clocks (1.5 us, N_WAKE in
  `rtl/rubis_phase.sv`) with vc parked, and only then closes S1 and Sdac, or S2. Storage
  and stimulation never start in a sleeping channel.
- `store` must stay high through the wake and the storage: Sdac closes on edge
  N_WAKE + 2 (32) after `store` is first sampled high, and a `store` that falls during
  its wake returns the channel to IDLE, or to HOLD with its value, without storing.
- Storing to hold follows the clock edges after `store` is sampled low: Sbp opens at
  edge 2 (the sample instant), S1 at edge 3, Sdac opens and vc is parked at edge 4, Sbp
  closes at edge 5. The storage time is the time from S1 closing to Sbp opening.
- Shared DAC line: the line and its code belong to the storing channel from its Sdac's
  closing edge until edge 3 after its `store` is sampled low; another channel's Sdac may
  close from edge 5 on. Its wake does not need the line, so the next channel raises
  `store` 30 clocks ahead, during the first one's storage, and costs the line no time:
  with its `store` first sampled high on edge 3 - N_WAKE (27 edges before the first
  channel's `store` is sampled low) or later, its Sdac closes on edge 5 or later. The
  four-cycle bench samples it on edge 4 - N_WAKE, so its Sdac closes on edge 6.
- A stimulation starts only on a rising `stim` seen in HOLD, 30 clocks after it; `stim`
  held high through a storage starts nothing, and a `stim` that falls during its wake
  returns to HOLD. `store` during STIM ends STIM first, and every stimulation needs a new
  storage.
- A stored value is used within 1.1 ms of its sample instant (1 ms of hold and 100 us of
  stimulation), the case that the bench `hold` simulates with x left floating. At ff_hot
  the 31 uA code meets 3 % up to about 1.2 ms of hold on the extracted core (2.71 % with
  1 ms in the hold bench, 2.98 % with 1.2 ms and 3.05 % with 1.25 ms in hand runs of its
  ff_hot deck with the hold lengthened), or about 0.95 ms with the 0.37 % noise estimate
  of `doc/noise.md` added, which 1 ms of hold then misses by 0.08 %; the droop is about
  1.4 % a millisecond there and far less at the other corners.
- `flag` is meaningful in STIM only, after 1.5 us of blanking. At ff_hot a full-scale
  pulse into 12 kohm with 20 pF raises it 1.07 us after S2 closes, because vc slews about
  2.4 V/us up to the trip once the output has fallen (selftest_tr bench).
- A rising `test_start` runs the production self-test (14.15 us, 283 clocks): it asks
  the shared DAC for full scale (`dac_fs`), stores, stimulates into the 3 kohm test load
  (the flag must stay low), stores again and stimulates into the 12 kohm load (the flag
  must rise), then raises `test_done` with the result on `test_pass` (doc/selftest.md).
  The test is for production, with the output unloaded: an electrode of under about
  15 kohm beside the 12 kohm load keeps the output above the knee and fails a good part.
  It holds `dac_fs` high for the whole test, and no other channel may close its Sdac on
  the shared line while any channel's `dac_fs` is high.
- The clock may stop in any steady state. It reaches the channel's logic through one
  clock gate (the kit's sg13g2_lgcp_1), which runs only while a request is high, the
  channel is awake or reset is being released, and 3 clocks after; the requests must come
  from registers on the same clock.

### Sleep

Asleep, the VDN generator is cut at its drains with its bias nodes held (the bias input
`ibias` is opened, so the shared source's output rises to its rail), which stops the OTA,
whose only bias it is. The flag detector draws only leakage while vc is parked. The T-switch's
follower keeps a trickle of 0.07 to 0.13 uA from a stack of long PMOS in series with its
source, so that S1's inner half stays off in HOLD. The wake brings vdn and the OTA's currents
back to their settled values before S1, Sdac or S2 closes (bench wake, rows wake_vdn,
wake_tail, wake_fold), so that the storage sample and the stimulation see the same offset.

| state | power at tt, 3.3 V, clock at 20 MHz | of which | from |
|---|---|---|---|
| IDLE | 0.77 uW | vdd 0.39 (mostly the follower's trickle), logic 0.38, bias line 0 | sleep bench |
| HOLD | 0.75 uW | vdd 0.37, logic 0.38, bias line 0 | sleep bench |
| WAKE, STORE (500 uA) | 55.5 uW | OTA, VDN generator and flag detector, with the bias line | power bench, STORE |
| STIM (500 uA into 4 kohm) | 60.9 uW | the same, quiescent, the load current apart | power bench |

The sleep bench reads vdd, the 1.2 V supply and the bias line over 1 us of each state:
the channel (extracted core, the other cells as schematics) with its logic event-driven, and
the logic alone as kit transistors with the clock running; the power bench runs the
channel with its logic event-driven. Both figures come from their runs at tt on this
landing's circuit.

An array of 1000 channels that are idle or holding draws about 0.77 mW at typical (0.77 uW a
channel), against 49 mW before the sleep mode.

### Integration

- The store cell's top layer is TopMetal1, the top plate of Cmem and so the held gate g.
  No TopMetal2 may be routed over the store cell's MIM (78.7 x 80.4 um of the cell): a
  10 um TopMetal2 line across it would couple several fF onto g against the 0.5 fF that the
  copy error allows. Metal4 under the MIM is the cell's own vss shield.
- `store`, `stim` and `test_start` must come from registers on the array's clock, which
  also enable the channel's clock gate. `stim` is a level held through its wake and the
  pulse; a strobe shorter than the wake starts nothing.
- The channels' `ibias` inputs come from one shared source. A channel that goes to sleep
  opens its input, so that source's output for it moves from saturation to the rail and
  back on each sleep and wake, and its channel charge moves the common gate line. The
  distributor must hold that line from a low-impedance buffer, and no channel's sleep or
  wake should fall inside another channel's storage (from its Sdac closing to its S1
  opening). Not simulated: no bench has a shared source with many channels
  (signoff/pending).

## Set-up and use

The project needs, on the machine: ngspice (with its Icarus Verilog bridge), xschem, Yosys,
Icarus Verilog, Magic, Netgen, KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default
`/opt/pdk`), Python 3 with pip, and `signoff`, the project's sign-off tool. Only a run
whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
item stands in `signoff/pending`.

Run the four-cycle job at typical and plot it to `doc/cycles_tt.png` (its simulation,
`signoff sim` of commit cc8a46a alone on the 8-core machine of the CI run above, took 6.2
minutes, over the aim of 5; the whole target on the machine of the run of 60e9685, 4.8):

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
| `make model-cards` | the model cards of the four corners and the model's defaults, from the model bench | `model/cards/`, `model/rubis.va` |
| `make model-doc` | the model's fit at the four corners, and its plot | `doc/model.md`, `doc/model_tt.png` |
| `make flow-picture` | the logic routed by the stock flow, and its picture | `doc/flow.md`, `doc/flow.png` |
| `make selftest_gates` | the self-test bench on the synthesised gate netlist | `doc/selftest.md` |
| `make datasheet` | the datasheet's electrical table and curves from the last `make check` | `doc/datasheet.md`, `doc/iv_corners.png`, `doc/flag_corners.png`, `doc/loop_corners.png` |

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
