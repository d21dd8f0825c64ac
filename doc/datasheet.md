# RUBIS cathodic current driver

RUBIS is one cathodic channel of a high-density retinal stimulator on IHP SG13G2, built on
the 3.3 V sg13_hv devices. A shared DAC writes a current of up to 500 uA into the channel in
a 500 ns storage phase. The channel holds it on a 9 pF capacitor and sinks it from the
electrode for 100 us or longer, with 300 mV of headroom. The output stage is a switched
symmetrical regulated cascode: one OTA holds the drain of the triode storage transistor at
the same voltage while it learns and while it drives, so the OTA's offset and the
transistor's own mismatch cancel. The cascode's gate voltage doubles as the compliance flag.
A production self-test stores full scale and checks the flag into two on-chip test loads.

Every figure below is from the whole driver in ngspice, with the drawn store cell, cascode
and OTA as extracted by Magic (capacitance; the cascode's output path with its resistance),
the other blocks as schematics, and the logic event-driven, unless a line says otherwise.
The figures are from the clean-clone run of `.ci/run` on commit f1eb6f9, but the flag
delay, which the self-test bench (selftest_tr) printed at the four corners in a later run of
the same circuit.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vdd_lv | supply | 1.08 to 1.32 V | logic supply |
| vss | supply | 0 V | ground |
| out | analog | 0 to vdd | electrode; sinks the held current in STIM |
| dac | analog | 0.6 to 1.6 V in STORE | shared DAC line, sourcing the current to store |
| ibias | analog | | 1 uA bias current in from a PMOS source |
| clk | in | vdd_lv | 20 MHz clock; may stop in any steady state |
| rst_n | in | vdd_lv | reset, low active; asserts at once, releases on the clock |
| store | in | vdd_lv | storage request, synchronised |
| stim | in | vdd_lv | stimulation request, synchronised; a rising edge in HOLD starts a pulse |
| tl_lo, tl_hi | in | vdd_lv | enable the 3 kohm and the 12 kohm test load from vdd to out |
| test_start | in | vdd_lv | a rising edge starts the self-test |
| flag | out | vdd_lv | compliance flag, high when the output has lost its headroom |
| dac_fs | out | vdd_lv | the self-test asks the shared DAC for full scale |
| test_done | out | vdd_lv | high from the end of a self-test to the next test_start or reset |
| test_pass | out | vdd_lv | the self-test's pass bit, valid while test_done is high |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vdd_lv | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 85 | C |
| stored current | 0 | | 500 | uA |
| output voltage in STIM, for the stated copy error | 0.3 | | vdd | V |
| clock | | 20 | 20 | MHz |
| hold before use (from the sample instant) | | | 1.1 | ms |

The corners are tt (3.3 V, 27 C, vdd_lv 1.2 V), ss_cold (3.0 V, 0 C, 1.08 V, resistors and
capacitors at their worst case), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C, 1.32 V, best
case passives).

## Electrical characteristics

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | limit | unit |
|---|---|---|---|---|---|---|---|
| Copy error | 500 uA, end of 100 us stimulation | 0.394 | 0.481 | 0.208 | 0.213 | 3 max | % |
| Copy error | 31 uA, end of 100 us stimulation | 0.558 | 0.323 | 0.351 | 0.999 | 3 max | % |
| Copy error after hold | 500 uA, 1 ms hold then 100 us | 0.393 | 0.480 | 0.276 | 0.328 | 3 max | % |
| Copy error after hold | 31 uA, 1 ms hold then 100 us | 0.560 | 0.324 | 1.15 | 2.35 | 3 max | % |
| Headroom error | 500 uA, 1.5 V to 0.3 V | 0.032 | 0.027 | 0.055 | 0.039 | 2 max | % |
| Output resistance | 500 uA, 1.5 V | 207.9 | 279.0 | 234.8 | 120.7 | 5 min | MOhm |
| Storage settling | 500 uA, 500 ns against 5 us | 0.074 | 0.089 | 0.103 | 0.039 | 1 max | % |
| Storage settling | 31 uA, 500 ns against 5 us | 0.028 | 0.030 | 0.352 | 0.078 | 1 max | % |
| Flag rises at | 500 uA, output falling | 0.150 | 0.167 | 0.193 | 0.143 | 0.3 max | V |
| Current lost at flag | 500 uA | 1.13 | 0.532 | 0.576 | 1.93 | 5 max | % |
| Flag rises at | 31 uA, output falling | 0.082 | 0.091 | 0.093 | 0.074 | 0.3 max | V |
| Current lost at flag | 31 uA | 2.85 | 1.66 | 2.08 | 4.66 | 5 max | % |
| Flag trip below vdd | vc rising | 1.18 | 1.16 | 1.10 | 1.19 | 0.75 to 1.25 | V |
| Phase margin, storage | 500 uA | 54.52 | 54.39 | 56.73 | 56.40 | 50 min | deg |
| Phase margin, storage | 31 uA | 63.91 | 64.40 | 66.02 | 64.05 | 50 min | deg |
| Phase margin, stimulation | 500 uA | 84.22 | 83.90 | 84.83 | 84.84 | 50 min | deg |
| Phase margin, stimulation | 31 uA | 68.03 | 67.53 | 70.32 | 70.08 | 50 min | deg |
| S1 on-resistance | g 0.7 to 2.0 V | 179.1 | 408.1 | 443.8 | 125.1 | 500 max | ohm |
| S2 on-resistance | out 0.1 to 0.5 V, 500 uA | 54.04 | 56.51 | 76.54 | 57.03 | 80 max | ohm |
| Step on g, S1 opening | 31 uA | 0.538 | 0.152 | 0.012 | 0.864 | ±0.35 | mV |
| Step on g, Sbp | 31 uA | -0.464 | -0.324 | -0.294 | -0.599 | ±0.2 | mV |
| Model against transistors | 0.3 V to vdd, share of 500 uA | 0.108 | 0.093 | 0.206 | 0.155 | 2 max | % |
| Fitted output resistance | 500 uA, 1.4 to 1.6 V | 207.9 | 278.6 | 232.9 | 120.8 | 80 min | MOhm |
| Quiescent power | 3.3 V, tt, amplifier, bias and flag detector | 61.13 | - | - | - | 80 max | uW |
| Flag delay | 500 uA into 12 kohm and 20 pF, from S2 closing | 0.68 | 0.51 | 0.61 | 1.08 | 1.5 (blanking) | us |

Copy error is the relative difference between the current that the DAC line carried in
storage and the output current at the end of a 100 us stimulation into 2 kohm with 65 nF,
500 ns storage, the electrode returned to vdd. Eight fixed-seed mismatch samples at tt
give 0.27 to 0.41 % at 500 uA and 0.49 to 0.62 % at 31 uA. The headroom error is the
change of the output current from 1.5 V to 0.3 V; at 0.15 V it is 1.10 % at tt. The two
step rows are the project's own budget lines for the charge that S1 and Sbp put on
the held gate at 31 uA; they are not met on the drawn store cell (doc/failures.md), and the
copy rows that they feed are.

## Timing

| parameter | value |
|---|---|
| storage (S1 closed to the sample instant) | 500 ns, 10 clocks |
| edges from a change of store or stim to the switches | 4 |
| storage to hold: Sbp opens, S1 opens, Sdac opens and vc parks, Sbp closes | edges 2, 3, 4, 5 after store is sampled low |
| shared line owned by the storing channel | until 3 edges after its store is sampled low |
| flag blanking after S2 closes | 1.5 us |
| flag delay, full scale into 12 kohm and 20 pF, from S2 closing | 0.51 to 1.08 us (ss_cold to ff_hot) |
| self-test | 155 clocks (7.75 us) |

The flag is valid from 1.5 us after S2 closes until S2 opens; a loss of compliance later in
a pulse (a slowly charging electrode) raises it then, so a user latches the flag over the
pulse rather than sampling it once. Outside STIM the flag reads low.

## Phases

| state | S1 | Sbp | Sdac | S2 | vc parked | held value |
|---|---|---|---|---|---|---|
| IDLE (reset, after STIM) | open | closed | open | open | yes | none |
| STORE | closed | closed | closed | open | no | the DAC current sets the held gate |
| HOLD | open | closed | open | open | yes | valid |
| STIM | open | closed | open | closed | no | the stored current into the electrode |

## Self-test

A rising test_start stores full scale, stimulates into the 3 kohm load (the output sits
about 1.5 V below vdd and the flag must stay low over a 0.5 us window after 1.5 us of
blanking), stores again and stimulates into the 12 kohm load (the output falls to about
0.1 V and the flag must be high over 0.5 us after 2 us of blanking). test_done then rises
with the result on test_pass. The test is for production with the output unloaded: an
electrode under about 15 kohm beside the 12 kohm load keeps the output above the knee and
fails a good part. Because the 12 kohm check passes any held current above about 225 uA at
3.0 V, it is no copy-error test. While a channel's dac_fs is high, no other channel may
close its Sdac on the shared line.
On the transistors (extracted core, logic event-driven) and around the model, the test
passes at all four corners.

## Behavioural model

model/rubis.va (OpenVAF) models one channel: a held current that follows the DAC line while
S1 and Sdac are closed, an output current i_c (1 + (V - 1.5 V)/(Rout i_c)) times a smooth
knee, and a flag that rises on the knee. Its parameters are fitted at each corner from short
runs of the transistors (doc/model.md).
At each corner the model agrees with the transistors within 0.09 to 0.21 % of full scale
from 0.3 V to vdd, and its fitted output resistance is 121 to 279 MOhm.

![model against transistors at tt](model_tt.png)

## Layout

| cell | size | notes |
|---|---|---|
| rubis_store | 83.3 x 83.6 um | Cmem (two 77.5 x 38.75 um cap_cmim) over M1, S1, Sbp and the gate logic; 0.0012 fF extracted from x to g |
| rubis_cascode | 33.7 x 18.3 um | M3, S2, Sdac, park |
| rubis_ota | 43.0 x 48.2 um | common-centroid input pair with dummies |
| rubis_logic | 140 x 140 um block, 3879 um2 of cells | the stock OpenROAD flow, 20 MHz, slow and fast corners with a 5 % derate (doc/flow.md) |

![drawn cells](layout.png)

The bias (rubis_vdn), the flag detector, the level shifters and the test loads are not
drawn, and neither is the wiring between the three drawn cells, which the simulations carry
as an estimate (20 fF on x and on d, 10 fF on vc, 50 fF on out, 20 fF on dac).

## Curves

![four cycles at tt](cycles_tt.png)

The four-cycle run at tt: two channels share one DAC line and one clock, each storing 500 uA
and 31 uA in turn and delivering each into the electrode load, with a storage zoomed.

## References

- K. Sooksood, E. Noorsal, U. Bihr and M. Ortmanns, "Recent Advances in Power Efficient
  Output Stage for High Density Implantable Stimulators": section II.D (the symmetrical
  regulated cascode with triode mirror transistors and its compliance monitor) and section
  IV (the switched stimulator with storage and stimulation phases that RUBIS builds).
- "An Adaptive Converter for Current Neural Stimulators Achieving up to 79% Power
  Dissipation Reduction": the adaptive supply that the compliance flag is meant to drive,
  which RUBIS does not include.
