# Design failures

Each entry is a failure met while designing, with its cause and the fix taken.

## Flag detector loaded the OTA output and missed the blanking time

- Symptom: with the current-limiting length on the input NMOS itself (0.5/150 um, then
  0.3/90 um), vc carried 0.35 pF and then 100 fF, and the flag took 1.0 to 1.5 us to rise,
  longer than the 1 us blanking.
- Cause: long gates on vc and on the slow inner node.
- Fix: short input devices with long, always-on limiting devices in series. The load on vc
  is now about 5 fF and the rise delay 24 to 53 ns.

## Flag supply peak during a vc ramp

- Symptom: a 1.7 uA peak at ff_hot on a slow vc ramp, against 1.0 uA in the DC sweep.
- Cause: the down shifter, with 0.45 to 2 um channels, charged the flag node with a fast
  edge.
- Fix: 5 um channels in the down shifter. The peak is now 1.03 uA.

## Bench parameters not visible in .control

- Symptom: `$&vdd` was empty in the flag bench's control block and its measurements
  failed.
- Cause: `.param` values are not vectors in ngspice's control language.
- Fix: `.csparam`, or measure the supply in the run itself.

## Storage transistor too small for the kit's hv NMOS

- Symptom: with M1 at W/L 30, the gate needed 2.07 V for 500 uA at tt and over 2.4 V at
  ss_hot, outside the range that S1 and Sdac pass.
- Cause: the hv NMOS's low mobility and its strong mobility degradation at high overdrive;
  the first estimate assumed a stronger device.
- Fix: M1 at W/L 60 (36u/0.6u, 6 fingers): 1.47 V at ss_hot, 1.87 V with VDN at 60 mV.
  M3 went to W/L 60 for the same reason, so that vc stays at 1.40 V at ss_hot with the
  output at 0.3 V, below the flag window.

## Phase margin of 29 degrees at the low code

- Symptom: the storage loop at 31 uA had 29 degrees.
- Cause: the OTA's internal poles at 60 to 90 MHz (8u/2u cascodes on 1.5 uA branches)
  against an inner crossing of 32 MHz at 31 uA.
- Fix: smaller cascodes, 2 uA branches and 100 fF at the OTA output: 64.9 degrees.

## OTA gain fell to 75.8 dB after the cascodes were shrunk

- Symptom: DC gain 75.8 dB at tt against 80 dB.
- Cause: the NMOS current sinks sat at 0.3 V of drain voltage, near triode.
- Fix: a longer self-cascode bias device (1u/16u) and NMOS cascodes at L = 2u: 83.8 dB.

## Loop bench switches did nothing in .ac

- Symptom: the inner-loop figure came out identical to the storage figure.
- Cause: not found; voltage-controlled switches that open and close the hold and
  inner-loop paths had no effect on the small-signal result.
- Fix: resistors and capacitors whose values are changed with `alter` between the
  analyses.

## Stimulation operating point lost the stored gate at ss_cold

- Symptom: the stimulation op failed, and the transient fallback left g at 0.01 V.
- Cause: the DAC reference was 0 A and the dac node floated.
- Fix: the DAC reference stays on in stimulation, and the bench checks that the held g is
  within 1 mV of the stored one before printing.

## 6 % copy error from a bench start-up

- Symptom: +6 % copy error at 500 uA and nothing stored at 31 uA in the first transient.
- Cause: `uic` started the DAC mirror's 100 pF gate at 0 V, which needs 10 us to charge at
  31 uA.
- Fix: start every transient from its operating point.

## Half-size Sbp dummy over-cancelled

- Symptom: the bottom plate kept +0.45 mV after the storage-to-hold sequence, about -0.5 %
  at 31 uA.
- Cause: the charge that Sbp leaves on b is not split half and half, because b sits at vss
  and the cap's other side is held by the loop when Sbp opens.
- Fix: a 3u dummy against the 8u switch, leaving about 0.1 mV.

## S1 pedestal of -2.3 mV at the low code

- Symptom: S1 opening left -2.3 mV on g at 31 uA (about -2.4 % of copy error) and up to
  -2.8 mV at ff_hot.
- Cause: at g = 0.73 V the PMOS half of S1 is nearly off, so the NMOS half's channel
  charge is not cancelled, and about 17 % of it reaches g although the bottom plate floats.
- Fix: rppd gate resistors slow S1's edges to about 10 ns, so most of the charge leaves
  through x while the loop still holds it; the PMOS gate resistor is twice the NMOS one,
  because the NMOS gate carries more capacitance while its channel is on; a 2.75 um NMOS
  dummy on g, gated from the delayed PMOS gate, trims the rest. The pedestal is now -0.13
  to +0.06 mV at 31 uA over the four corners.
- Tried first: a dummy driven straight from p_smp_b met the bench with simultaneous
  edges but gave -3.0 mV with the 1.2 ns skew that the level shifter really has, because
  the dummy then drew its charge through the still-closed S1.

## Top-level transients stopped with "timestep too small"

- Symptom: every whole-driver bench stopped at some clock or input edge with "timestep too
  small", naming a different bench node each time (the clock, a bias mirror, a load node).
- Causes found, in order:
  - The operating point with full supplies did not converge with the floating storage
    nodes, so each bench now ramps its supplies from zero over 100 ns and its reference
    currents over the next 100 ns.
  - With both ends of the test load's rppd resistors near vdd and their body at vss, one
    bench stopped at the same edge on four time steps out of four, and passed on all
    four with ideal resistors. The test-load resistors, and later S1's rppd gate
    resistors, were given an n-well body at vdd.
  - Ideal 1 ns edges behind 1 kohm into the few fF of a kit cell's input made a node with
    a picosecond time constant; with all resistors ideal the power bench still stopped
    at the first such edge and ran through once the resistor was removed. Every clock and
    logic input now drives a kit inverter or buffer straight from its source, and the
    kit cell makes the real edge.
- Fix: the three changes above and `itl4=200`. Solver tolerances, KLU, gmin and shunt
  resistors were tried and only moved the failure to another edge.
- Tried later, each over the first 12 us of the 37 whole-driver runs of one sign-off run
  (with the 13-flip-flop logic below and 100 Mohm beside each bench reference diode):
  trapezoidal integration (20 runs stopped), an absolute current tolerance of 1e-11 A
  with 10 uV on voltages (10 of 21 stopped), reference currents ramped with the
  supplies (6 of 14 stopped), and clock and logic inputs as smooth tanh edges with no
  breakpoints (3 of 3 stopped, earlier). The 100 Mohm resistors themselves cleared three
  stops and the sign-off run with them still had ten. None removed the stops; most fall
  on a clock edge, and the node named changes from run to run. Gear integration at 1e-4
  stays, and each stop is listed with its corner and time.
- Later still: the compliance bench with the slow knee sweep stopped at ss_cold at
  3.45 us (node ref_fs) with gmin, itl4 and thread count changed; 1 fF on every node
  (`cshunt`, standing for wiring) let it run at all four corners. The same option let
  the storage-speed bench run at tt and ss_cold and the hold bench at ss_cold, so those
  three benches carry it. The four-cycle bench has its own entry below.

## Bias still settling at the first storage

- Symptom: the first whole-driver copy runs showed 1.5 % at full scale and 2.5 % at
  31 uA, and the DAC current drifted through the storage.
- Cause: VDN and the OTA bias need about 2 us after the supplies come up, and the first
  storage started 330 ns after power-up; the reference current was also taken before
  the sample instant.
- Fix: the first storage starts 3 us after the supplies, and the copy measurement takes
  the DAC current just before S1 opens. Full scale came down to 0.25 %.

## Sbp's charge stored on g at the low code

- Symptom: in the whole driver, g - b stepped by +1.4 to +2.3 mV when Sbp opened at
  31 uA, and the output came out 2.8 % above the DAC current at tt. The switch bench,
  with simultaneous ideal gate edges, had shown 0.09 mV.
- Cause: the level shifter's complementary output rises about 1.2 ns before its true
  output falls, so the dummy on b closed while Sbp was still on and took its charge from
  ground; Sbp's own channel charge then landed on b uncancelled. A dummy behind an RC
  delay could be fitted to either edge shape, but never to both.
- Fix: Sbp's gate is slowed by a 125 kohm rppd so that most of its channel charge drains
  to vss and what is left no longer depends on the driver's edges; a 1 um dummy is
  gated locally from Sbp's slowed gate, so that it closes only after Sbp is off. The step
  is now -0.08 to +0.11 mV at 31 uA over the four corners. Twelve variants were run on
  the way; their figures are kept with the cell's history.

## Compliance flag rises after the current has gone

- Symptom: at every corner the flag rose only after 5.5 to 15 % of the full-scale current
  and 9 to 26 % of the low code were lost, although it stayed low down to 0.3 V.
- Cause: the bench, not the detector. The output was swept at 25 mV/us, and near the knee
  (out about 0.13 V at 500 uA) vc must climb about 1 V for the last 20 mV of output while
  the loop, with M3 in deep triode, has little gain left; d fell behind before vc reached
  its swing. In a DC sweep of the same loop the current is still within 5 % with vc at
  3.09 V (tt), above the 2.3 V trip; at 5 mV/us vc reaches 2.94 V and at 25 mV/us only
  1.80 V before 5 % is lost. A real electrode moves at most about 8 mV/us (500 uA into
  65 nF).
- Fix: the compliance bench sweeps at 25 mV/us only down to 0.45 V and at 2.5 mV/us
  through the knee. The detector is unchanged. The same change moved the 150 mV headroom
  figure at tt from 4.5 % to 0.8 %.

## Output resistance lost under a noise floor at tt

- Symptom: the 10 nA current step of the 0.2 V output step was reported as below a
  124 nA noise floor, even with the run solved to a tolerance of 1e-6.
- Cause: the measurement windows ended at the last point within 1 % of each plateau
  voltage, which included the first nanoseconds of the next ramp, where the current
  already answered the ramp by up to 0.2 uA.
- Fix: plateaus are found within 0.1 % of their voltage, and each window ends one window
  width before its plateau does. A test with 1 us ramps and a current kick at each ramp
  covers it. The tt run now reads 19.9 MOhm.

## Four-cycle bench over the sign-off time-out

- Symptom: in CI the four-cycle bench at tt was stopped after 30 minutes and the row
  function_tt had no value.
- Cause: the run is about 110 clock periods of the two channels' phase logic, simulated
  as the kit's transistors. Each clock period cost about 130 accepted time points with
  about 7 Newton iterations each, at about 12 ms an iteration, most of it in the 20
  flip-flops of each channel.
- Fix: the phase logic of the long benches runs event-driven (Icarus inside ngspice), with
  kit cells at its edges; bench phases keeps the logic as transistors for one reset, one
  storage and one stimulation at every corner. Solving to 1e-3, KLU and a 13-flip-flop
  state register were tried first and not kept.

## Four-cycle bench stops at the end of the third pulse

- Symptom: the four-cycle bench stopped with "timestep too small" at the end of the third
  pulse (500 uA into 2 kohm and 65 nF), at 313.03 to 313.13 us, at one corner or another
  whatever else changed: with the logic as transistors at ss_cold, and with the logic
  event-driven at tt (1 us and 0.5 us largest steps), at tt again with a 0.25 us step, and
  at ss_hot with 1 fF on every node. ff_hot stopped once at 315.48 us, while the 65 nF was
  being reset.
- Cause: the output node had no capacitance of its own. When S2 opens, the 65 nF and
  2 kohm leave out_a on its junction capacitance alone, so the node moves by about 1 V with
  a time constant of picoseconds.
- Fix: the bench gives the electrode line 2 pF (pad, protection and wire). With it the
  bench runs at all four corners, in about 4 minutes with the four corners side by side,
  against 20 minutes at ff_hot without it. It keeps 1 fF on every node and a 0.5 us
  largest step.

## End window of the second pulse held the load change-over

- Symptom: with the pad capacitance added, the 31 uA pulse into 4 kohm ended 0.93 % off at
  tt against 0.53 % before, and 3.06 % at ff_hot.
- Cause: the bench changed channel a's load from 4 kohm to 2 kohm and 65 nF at 209.0 us,
  30 ns before the second pulse ended, so the 1 us window at the end of the pulse held a
  glitch of up to 110 uA.
- Fix: the loads change over at 209.5 us, after S2 has opened.

## Hold droop at ff_hot

- Symptom: 18.7 % at 31 uA after 1 ms of hold and 100 us of stimulation at ff_hot. The store
  cell alone lost 17 %/ms with x at 0.3 or 1.5 V and 70 %/ms with x at vdd.
- Cause: gate-induced drain leakage of S1's PMOS half. With its gate and n-well at vdd it
  drove 92 pA into g at g = 0.75 V (3.6 V, 85 C), beside 7.6 pA of junction leakage. With x
  at vdd its channel added about 330 pA, and with x at vss the NMOS half drew out about
  190 pA.
- Fix: S1 is a T-switch. The x-side pair sees x, and the g-side pair sees only g and the
  middle node m. Outside storage a PMOS follower from g with a 1 to 2 uA pull-up holds m
  0.6 to 0.8 V above g, and an inverter supplied from m takes the g-side PMOS gate to m
  in place of vdd. What remains is that PMOS's drain junction to its n-well, 0.25 pA/um at
  ff_hot: 1.4 %/ms whatever x is. The hold figure is 2.14 % at ff_hot, and 3 % is reached
  after 1.6 ms of hold.
- Tried: with the g-side PMOS's gate and n-well both at m, 260 pA flowed, because without
  body effect it is not off at zero gate voltage. With its gate at vdd and its n-well at m,
  16 pA flowed at 0.5 V from m to g. A single switch with its off-gate level following the
  signal left 38 pA, and a smaller PMOS beside a wider NMOS about 60 pA.

## Pedestal of the first T-switch

- Symptom: S1 left -2.7 mV on g at 31 uA (ss_hot), then -0.8 to -1.3 mV over the corners.
- Cause: both halves of the T shared one gate edge, so the large x-side gate charge pulled
  x, m and g together before the g side was off, and the g-side PMOS gate, which now rises
  only to m, no longer cancelled the NMOS overlap charge.
- Fix: the x-side gates come from a local gate on the g-side NMOS gate with a low trip, so
  the x side opens only after the g side is off; the g-side NMOS is 32 um against 40 um of
  PMOS, and the dummy 2 um. The pedestal is -0.24 to +0.11 mV over the four corners.

## Output resistance under the stretch

- Symptom: 19.9 MOhm at tt against the stretch of 50 MOhm.
- Cause: a small-signal split (bench rout_terms) gives 217 MOhm for the loop with M1 and
  21.9 MOhm for the 0.5 fF x-to-g wire estimate that the schematic carries; S1 adds nothing
  measurable, in the old cell as in the new one. The first landing's reading of about 1 fF
  through S1 was wrong.
- Fix: none on the schematic. The layout must bring the x-to-g capacitance under about
  0.17 fF for the stretch.

## Flag late at 31 uA at ff_hot

- Symptom: with the T-switch in place, the 31 uA current lost 5.11 % before the flag rose at
  ff_hot, against 5 %. The old cell's droop had hidden it: the low code drifted up by 1.6 to
  2.6 % during the compliance sweep.
- Cause: at ff_hot the current loses 1 % per 0.35 to 0.4 V of vc near the knee, the trip sat
  1.0 V below vdd, and the detector's first stage, limited to about 0.1 uA, lagged a further
  0.18 V of vc while vc climbed at about 0.6 V/us.
- Fix: the first stage's triode limiter is 150 um long in place of 300 um. The trip moves to
  1.10 to 1.19 V below vdd (window 0.75 to 1.25 V) and the stage is twice as fast: 4.53 %
  at ff_hot, and the detector draws 1.29 uA at most (limit 2 uA). A 4 um PMOS input device
  alone gave 4.91 %; both changes together gave 4.29 % but a trip 1.28 V below vdd at
  ff_hot, outside the window.

## Pull-up stack broke the storage operating point

- Symptom: with the middle-node pull-up split into three 0.5/8.3 um devices, to stay inside
  the hv PMOS model's length range, the stability bench's storage operating point failed at
  ss_cold in the clean-clone sign-off run (gmin and source stepping and the transient
  fallback all failed, on node g), and the five loop rows had no value there.
- Cause: the pull-up is off in storage, so the two inner nodes of the stack float between
  off devices in the DC solution.
- Fix: the single 0.5/25 um device is back, and the model's range stays an open review
  finding (R13) until the store cell is drawn.

## Second Icarus simulation refused in one ngspice run

- Symptom: with the phase logic event-driven, the second channel of a bench printed "This
  VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator
  input counts: 4/0", and its switches never moved.
- Cause: ngspice's Icarus bridge loads libvvp once a process, and libvvp holds one
  simulation. A second copy of libvvp, loaded under another name, stopped on an assertion in
  its start-up, because its own calls resolved to the first copy's symbols.
- Fix: every bench runs all its channels' logic in one Icarus simulation
  (benches/rubis_phase_bank.v, one, two or four channels). The top level is split into
  rubis_core and the logic, so that a bench with several channels instantiates rubis_core
  for each and the logic once.

## Clock edge lost between two channels' logic

- Symptom: in two of the eight mismatch samples of the copy bench, S1 of the 31 uA channel
  never closed, while the 500 uA channel beside it stored normally.
- Cause: each channel's input pins drove its own kit load buffer, and the bridges read those
  buffers. Mismatch put the two channels' clock events a few picoseconds apart, so one time
  step held a clock event of the first channel, its output, and then the clock event of the
  second. d_cosim shortens the time step to deliver such an output and drops the input
  events queued after it, so the second channel missed an edge and its state machine fell
  out of step.
- Fix: the bridges read the pins themselves, so that channels on one net see their events
  at exactly the same time; the kit buffers stay as the pins' loads. In the four-cycle bench
  both channels share one clock, as in an array, in place of two gated clocks whose edges
  coincided.

## GDS top cell named after its path

- Symptom: signoff found no cell rubis_ota; the top cell was build/layout/rubis_ota.
- Cause: `save build/layout/rubis_ota.mag` renames the cell to the path.
- Fix: the layout script writes only the GDS.

## LVS refused the estimated wire loads

- Symptom: "the schematic holds ideal elements, which can't be drawn: XCoutw".
- Cause: the cparasitic elements that stand for wiring in the cell schematics.
- Fix: the drawn cells' schematics lost them once the whole-driver rows simulated the
  extracted netlists; the wiring between the cells, which no layout draws, is an estimate
  in rubis_core (netlist/rubis.spice) and in the stability bench.

## Minimum area on stacked vias

- Symptom: Magic's DRC reported M2.d, M3.d and M4.d on the via stacks of the OTA's Miller
  capacitor.
- Cause: 0.3 um landing pads (0.09 um2 against 0.144 um2).
- Fix: 0.4 um pads in stacks.

## N-well edge too close to taps

- Symptom: NW.e1 after the OTA's n-well was cut back to its rows.
- Cause: the well steps were within 0.62 um of the p-row taps.
- Fix: the steps were moved below the taps.

## S2 on-resistance near its limit after extraction

- Symptom: 78.7 ohm at ss_hot with wire resistance, against 73.1 ohm on the schematic and a
  limit of 80 ohm.
- Cause: x and out ran on two 0.3 um metal-2 tracks.
- Fix: x on three levels with a metal-3 plate, and a metal-3 plate on out: 76.5 ohm.

## OTA layout cost 4.5 degrees of storage margin

- Symptom: the storage phase margin at 500 uA and ss_cold fell from 55.9 to 51.4 degrees
  with the first extracted OTA.
- Cause: f1 and f2 at 21 to 26 fF with 10 fF between them, and o1 at 26 fF, from long
  tracks to far columns (about 1 degree for each 10 fF).
- Fix: the input pair beside the NMOS cascodes, the columns in the middle, f1 and f2
  separated by a bias track and the sink row folded in two: 11, 9 and 13 fF, and 54.0
  degrees with both drawn cells (stab bench, outside CI, store still a schematic).

## Stability bench supply read by a transient fallback

- Symptom: the bench's first operating point, with every switch open and used only to read
  the supply, converged only by ngspice's transient fallback at tt and ss_cold, and signoff
  noted that a node might be unsettled.
- Cause: with Sbp open, the bottom plate b has no DC path, and the core has no defined state
  without a running loop.
- Fix: the supply is read from the source's value (`@vdd[dc]`), so the first operating
  point is the storage one. Every remaining operating point converges by gmin stepping at
  the four corners, and the phase margins are unchanged.

## Noise analysis stopped with a convergence message

- Symptom: .noise stopped with "Too many iterations without convergence" right after its
  operating point had converged.
- Cause: the noise input source had no AC value; ngspice only warns of it and then stops
  with that message.
- Fix: `ac 1` on the input source.

## Per-device noise vectors missing

- Symptom: the onoise_n.* vectors of the noise bench were "not available".
- Cause: ngspice keeps each device's noise only when the points-per-summary argument is
  given.
- Fix: a trailing 1 on each .noise line.

## Power bench stops at one crossing

- Symptom: "timestep too small" at 9.3 us on a clock edge (node out) at ss MOS, 0 C, 3.0 V
  with bcs passives, so that crossing has no power figure.
- Cause: not found; a 10 ns largest step and 1 fF on every node only moved the stop. The
  run had the phase logic as transistors.
- Fix: with the phase logic event-driven the bench runs through at that crossing (49.7 uW);
  doc/crossings.md has both runs.

## Storage capacitor over the kit's largest MIM

- Symptom: KLayout's DRC refused the drawn store cell with one MIM.g error (largest MIM
  area 5625 um2 a device) on Cmem, a single 77.5 x 77.5 um cap_cmim.
- Cause: the kit limits each MIM device to 5625 um2, and the 6006 um2 of Cmem exceed it.
- Fix: the layout draws Cmem as two 77.5 x 38.75 um halves with their top plates joined on
  TopMetal1, and LVS merges the parallel halves into the schematic's single Cmem. The
  schematic first got the two halves too, but then the stability bench's operating point
  at ss_cold fell back to a transient one and a phase margin measure found no crossing,
  so the schematic keeps one device. The extracted netlist carries both halves, so that
  bench will meet the same operating point once the whole driver simulates the drawn cell.

## Store cell LVS with both halves of Cmem 30 um square

- Symptom: LVS found two cap_cmim in the layout against the schematic's one, with the
  lower top plate on a net of its own; the extracted halves were 30 x 30 um.
- Cause: Magic's cap_cmim generator clamps w and l to its own 30 um default limit without
  a message, and the TopMetal1 bridge stopped 0.3 um short of the lower top plate.
- Fix: the generator is called with its limits raised to 80 um, and the bridge overlaps
  both top plates.

## Dummy gate drive coupled into the held gate

- Symptom: the first extraction of the store cell gave 1.31 fF from bd (the gate of Sbp's
  dummy) to g. A 3.3 V edge on bd then moves g by about 0.5 mV on 9 pF, more than the
  0.2 mV allowed for Sbp's step on g.
- Cause: the g bus ran beside the bd bus for about 30 um past the end of the b bus, with
  nothing between them.
- Fix: g on the lowest bus of the channel, with vss beside it over the whole cell: 0.15 fF
  from bd, and none from x.

## Pedestals on g once the whole driver simulated the drawn store cell

- Symptom: the first whole-driver run on the extracted core (switches bench, all four
  corners) gave S1's step on g at +0.43 to +1.72 mV against 0.35 mV, and Sbp's at -1.04 to
  -1.66 mV against 0.2 mV; on the schematic they were -0.24 to +0.11 and -0.08 to +0.14 mV.
  The copy rows still held.
- Cause: 20.7 fF from the middle node m to g, which m's 0.7 V step as S1 opens puts on
  9 pF: each strip of S1b's p half ran its own m3 column through the bus channel beside the
  other net's columns (13.4 fF), the n half's strips likewise (4.6 fF), and the follower's
  m strip sat beside its g gate column (1.6 fF). For Sbp, 4.1 fF from bd to b: the b and bd
  buses were neighbours over about 30 um, and bd rises while b floats.
- Attempt 1: S1b's strips of each net joined by an m2 strap inside the device (m to S1a's
  last strip, g to the diode Dn on the n side and down one column over a g strip on the p
  side), and the follower's strips swapped so that vss lies between m and its gate column:
  g to m 5.6 fF, S1's step +0.01 to +0.86 mV (ff_hot).
- Attempt 2: b moved beside vss and d, bd one track further, and the dummy's b strips
  strapped to Sbp's: b to bd 2.1 fF, Sbp's step -0.49 to -0.92 mV.
- Attempt 3: the dummy retrimmed on the extracted cell, 0.5 um wide in place of 1 um:
  Sbp's step -0.29 to -0.60 mV; 0.3 um gave -0.22 to -0.48 mV and 0 um extrapolates to
  about -0.3 mV at ff_hot, so the dummy alone cannot close it.
- Left open: what remains is in the devices' own geometry, S1b's interleaved m and g
  strips (5.6 fF for 72 um of strip) and the dummy's gate head beside b (about 1.3 fF).
  Closing either needs a change of the circuit (m held at g's level rather than 0.7 V
  above it, or a dummy driven by a slower edge), which is a change of the architecture
  and its review. Both rows stand in signoff/pending with these figures; the binding copy
  rows, which these steps feed, are met on the extracted core.
- Later: once the netlist that the whole driver simulates joined each gate resistor's body
  to the resistor's ends (next entries), the bodies' 1.9 fF to b couple the resistors'
  edges onto Cmem's bottom plate: S1's step reads +0.13 to +1.09 mV and Sbp's -0.22 to
  -0.49 mV (ff_hot both; switches bench at the four corners). The figures above had each
  body as a node that only capacitors reached.

## Rows that moved when the whole driver simulated the extracted core

The run of signoff/rubis.toml with the drawn store, cascode and OTA extracted, against the
schematic figures of the clean-clone run of 0a350f3. Rows that moved by more than a fifth
of their margin:

- rout: 18.8 to 120.7 MOhm at the worst corner (207.9 at tt). Cause: the schematic carried
  an estimated 0.5 fF from x to g, which set the output resistance (bench rout_terms); the
  drawn cell has none, so the loop with M1 sets it. Not a failure; listed for the rule.
- pm_store_fs: 55.9 to 54.4 degrees at ss_cold. Cause: the extracted wiring of the OTA and
  the cascode on d, x and vc (108 fF and 47 fF in all); with those two cells alone extracted
  it read 54.0 degrees. Fix: none needed; 4.4 degrees of margin remain.
- hold_low: 2.13 to 2.35 % at ff_hot, and flag_low_loss 4.53 to 4.66 %, both at 31 uA.
  Cause: S1's step on g, +0.86 mV at ff_hot on the extracted cell (pedestal_s1, open),
  which copy_low shows too (0.75 to 1.00 %). The droop itself did not move (1.42 to
  1.39 %/ms).
- ron_s2: 73.1 to 76.5 ohm at ss_hot. Cause: the resistance of the drawn output path,
  extracted with the cascode (parasitics "rc"); the cascode's own configuration reads the
  same 76.5 ohm.

## Fast-corner parasitics of the routed logic at 0.80 of nominal

- Symptom: the flow's final timing check read the fast corner's extracted parasitics at
  0.80 of nominal where 0.89 was meant.
- Cause: OpenROAD's adjust_rc scales the values that extraction found, not the last
  adjusted ones; the check first scaled by 1.11 for the slow corner, then by 0.89/1.11.
- Fix: flow/check.tcl gives each corner its own factor against nominal (doc/flow.md).

## Flag input unconstrained in the flow

- Symptom: check_setup reported the logic's flag input as having no input delay.
- Cause: the port had only a set_max_delay, which names no clock.
- Fix: a zero input delay on flag gives it its clock; the bound stays (flow/constraint.sdc).

## A comparison in an ngspice control block wrote a file

- Symptom: the self-test bench first read a logic level of 0.6 where 0 or 1 was meant, and
  left a file named after the right-hand operand in the run folder.
- Cause: in `.control`, `let a = b > c / 2` takes `>` as output redirection.
- Fix: levels are turned into bits with `if` blocks (benches/selftest.sp, selftest_tr.sp).

## Self-test failed a working driver at ff_hot

- Symptom: the self-test run on the transistors (bench selftest_tr, extracted core) gave
  test_pass = 0 at ff_hot and 1 at the other corners; the model's run passed everywhere.
- Cause: into 12 kohm and 20 pF the output falls from 3.6 V to 0.1 V in about 0.35 us,
  and vc then slews at about 2.4 V/us from 1.05 V to the flag's trip 1.19 V below vdd, so
  the flag rose 1.07 us after S2 closed, after the 1 us blanking of the plan. The model
  has no slew.
- Fix: the flag's blanking is 1.5 us, and the self-test blanks 2 us before the 12 kohm
  check and compares over 0.5 us in place of 1 us (155 cycles); the change of the plan
  was reviewed (design review, T1 to T8).

## CI over 30 minutes once the core was extracted

- Symptom: the clean-clone `.ci/run` of 112c65e took 33.1 minutes on 8 cores, 229
  CPU-minutes; the four-cycle bench alone at tt took 10.8 minutes, against about 4 with
  the schematic core.
- Cause: Magic extracts every gate finger as a device of its own, so the extracted store
  cell had 86 transistors and 15 resistor segments where its schematic has 19 and 2, and
  the OTA 42 where its schematic has 23. ngspice spent 573 of its 680 s loading device
  models (rusage of that run: 163,594 iterations, about 3.5 ms each).
- Fix: the whole driver simulates the store cell and the OTA from make's own extraction
  (Magic, the same capacitance extraction, 402.0 fF and 108.1 fF as the sign-off's), with
  the fingers of each device joined into one multi-finger device whose junction areas and
  perimeters are summed node by node (scripts/merge_fingers.py, with its tests). The
  four-cycle bench at tt then took 6.3 minutes alone; a 5.3 us cut of it gave the same
  output current to 6e-5 of its value, and the switch bench at tt the same S1 step
  (0.5381 against 0.5382 mV). Joining the resistors' bodies to their ends (the entry on
  the stability rows below) then moved the two pedestal rows, which stay open. The
  cascode keeps the sign-off's extraction with wire resistance, whose nodes differ finger
  by finger.

## Stability rows gave no value on the first netlist with joined fingers

- Symptom: the first clean-clone run on make's extraction (commit 00bbfea) failed the five
  phase-margin rows at every corner: "the measure fc, phc found nothing"; its run.log held
  "singular matrix" at nodes such as xa.xs.a_7720_4186#, and the switches bench's operating
  point needed ngspice's transient fallback.
- Cause: Magic gives the body of each resistor segment (15 in the store cell's two gate
  resistors) a node of its own that only capacitors reach; the stability bench has no
  cshunt, so its operating point had no dc path to those nodes.
- Fix: scripts/merge_fingers.py reads each body node from the resistor's device line in
  the .ext file and splits its capacitance half to each end of that resistor, and fails on
  any node that only capacitors still reach. The five margins then read as before within
  0.1 degree at tt and ss_cold (54.39 degrees for pm_store_fs at ss_cold), with no
  singular matrix or fallback.

## Rows that moved with the resistor bodies joined to their ends

The clean-clone run of 3f80254 (store cell and OTA from make's extraction, bodies joined)
against that of 112c65e (the sign-off's extraction, each body a node of its own). Rows that
moved by more than a fifth of their margin:

- hold_low: 2.35 to 2.71 % at ff_hot, against 3 %. Cause: the two gate resistors' bodies
  lie beside b, Cmem's bottom plate (1.9 fF), and now carry the resistors' edges onto it,
  so S1's step on g grew from +0.86 to +1.09 mV at ff_hot (pedestal_s1, open); copy_low
  moved with it, 1.00 to 1.35 %, a sixth of its margin. The droop did not move (1.39 %/ms).
  The longest hold that meets 3 % at ff_hot fell from about 1.45 ms to about 1.2 ms (hand
  runs: 2.98 % at 1.2 ms, 3.05 % at 1.25 ms). No fix in this landing: the row is met, and
  the cause is the same geometry that keeps the pedestal rows open.
- pedestal_s1 and pedestal_sbp, both open: +0.86 to +1.09 mV and -0.60 to -0.49 mV at
  ff_hot.

## Pedestals on the shielded store cell

- Symptom: with the Metal4 plane on vss drawn under the whole of Cmem (review D11), S1's
  step on g went from +0.13 to +1.09 mV to -1.27 mV (tt) and -1.67 mV (ff_hot), and Sbp's
  from -0.22 to -0.49 mV to -0.42 and -0.55 mV (switches bench, extracted store cell).
- Cause: the plane took b's coupling to the switching nets below the plate from about
  25 fF to under 3 fF (m 6.9 to 0.1 fF, x 4.1 to 0, gnb 3.9 to 0.1, gna 2.9 to 0.2, bg 2.7
  to 0.7, gpa 2.6 to 0.1, bd 2.2 to 1.4), and gave b 441 fF to vss. The trims of the three
  earlier attempts had been balanced against those couplings. While b floats, g now sees
  Cmem in series with b's 441 fF (about 0.42 pF) in place of about 0.05 pF, so a larger
  share of S1b's channel charge stays on g.
- Attempt 1: the diode Dn on g from 2 to 4 um, the dummy on b from 0.5 to 0.3 um. S1's
  step -0.27 to -0.54 mV (ss_cold), Sbp's -0.21 to -0.40 mV (ff_hot), at tt, ss_cold and
  ff_hot. The 4 um Dn no longer met S1b's g strap at its via row, which left S1b's g side
  open in LVS until a via was added on Dn's strip at the strap.
- Attempt 2: Dn 4.6 um, and the dummy's b strap moved under its diffusion, away from its
  gate head (bd to b 1.38 to 1.15 fF). S1's step -0.33 to +0.14 mV, Sbp's -0.15 to
  -0.31 mV.
- Attempt 3: Sbp from 8 to 12 um, so that more of its channel charge answers the dummy's.
  Sbp's step -0.009 to -0.134 mV at the four corners: pedestal_sbp is met. S1's step
  -0.57 (ss_hot), -0.35 (ss_cold), +0.006 (tt) and +0.11 mV (ff_hot).
- Left open: pedestal_s1 spreads 0.68 mV over the corners against a window of 0.70 mV.
  Dn is an NMOS whose charge grows with the supply and the fast process, while what it
  answers is mostly S1b's p half, whose hole charge falls at the slow corner: a larger Dn
  moves ff_hot out as fast as it brings ss_hot in. The row stays in signoff/pending with
  these figures.

## A planted fault that its row no longer saw

- Symptom: with M3 drawn at 0.45 um (fault cascode_m3_short) the model bench at tt met
  every model row: model_rout 0.9997, model_card 0.048 %, with the transistors' Rout at
  91.4 MOhm against 207.7 on the drawn circuit.
- Cause: model_rout had become the compiled model's Rout over the transistors', with the
  model fitted afresh from the same transistors, so it follows any change of the circuit;
  model_card compares currents over the sweep, where halving Rout moves about 10 nA.
- Fix: the committed card's Rout on the compiled model against the transistors' (row
  model_card_rout, 0.9 to 1.1, as model_rout). The fault reads 2.27 at tt and 2.32 at
  ff_hot there; the drawn circuit 0.9991 and 0.9994.

## The self-test around the model stopped before it ran

- Symptom: the selftest bench (the compiled model, logic event-driven) ended at ff_hot with
  "Command 'source' failed: card.ctl: No such file or directory", and the rows
  selftest_model and selftest_model_done gave no value.
- Cause: the deck named its card model/cards/$SIGNOFF_CORNER.inc. ngspice expands a
  variable in a control line itself, from the environment too, and took
  "SIGNOFF_CORNER.inc" as the name. With braces the name was empty: signoff sets
  SIGNOFF_CORNER for command benches and post scripts, not for a deck's run.
- Fix: the deck hands its supply, logic supply (.csparam) and temperature ($temp) to
  `scripts/model_cards.py alter-at`, which takes the one corner of the locked corner list
  at those conditions and fails on none or two. The bench then passed at ff_hot with the
  ff_hot card (test_pass = 1), and altermod was seen to act on the compiled model (a stored
  current of 224.5 uA with the defaults, 233.3 uA with the ff_hot card, same deck).

## Flag trip outside its window at 3.6 V and 0 C

- Symptom: with the supply at 3.6 V and 0 C, a pairing that no sign-off corner makes, the
  trip sat 1.243 V below vdd at ff, 1.263 V at tt and 1.289 V at ss (flag bench,
  schematic), against the 1.25 V edge of its window. In the compliance sweep at ff_hot the
  flag rose with vc 1.064 V below vdd, 0.12 V of vc after its static trip of 1.186 V.
- Cause: the trip is the input PMOS's threshold plus the overdrive that the first stage's
  limiter current sets, so it moves away from vdd when cold, slow or at the high supply
  (the limiter's gate and drain both follow vdd). The second stage's 40 um pull-up limiter
  left it slow: at the knee, where vc climbs at about 0.55 V/us at 31 uA, the flag lagged
  the first stage by 115 ns. The static trip had been set far from vdd to make up for that
  lag, because the current lost at 31 uA grows with vc (about 0.27 % per 0.1 V at ff_hot).
- Fix: the second stage's pull-up is a 0.6/0.5 PMOS straight from vdd, its pull-down a
  weak stack of 20 devices of 10 um; the flag now rises 0.05 to 0.06 V of vc after the
  static trip on the knee. The first stage's limiter is 22 devices of 10 um, which moves the trip toward
  the centre at every corner and crossing: 0.98 to 1.21 V below vdd in place of 1.05 to
  1.29 V (doc/crossings.md). The in-circuit trip at ff_hot moved by only 0.02 V, so the loss
  at 31 uA went from 4.66 to 4.71 % there; moving the static trip the last 0.09 V to 1.0 V
  at ff_hot would cost about 0.25 % more and leave under 0.1 % of margin.

## Devices longer than the models' range

- Symptom: the flag's limiters were single devices 150, 120 and 40 um long, and the OTA's
  cascode bias sink MNbnc2 16 um, while the kit's hv models are characterised to about
  10 um.
- Cause: one long device was the shortest way to a small current from a gate at a rail.
- Fix: series stacks of 0.3/10 devices with their gates at vdd in the flag, and MNbnc2 as
  two 1/8 devices in series. A 15-device stack in place of the 150 um device moved the
  trip by 4 to 8 mV (DC sweeps at six corners and crossings). The OTA's gain into the
  cascode moved by -0.11 dB at tt, -0.14 dB at ss_cold, -0.03 dB at ss_hot and +0.09 dB at
  ff_hot (81.06 dB there, its lowest), and the phase margins by under 0.02 degree. The
  flag bench, now 50 devices, takes about a minute a corner in place of 15 s.

## Clock gate's tail

- Symptom: a gate that stopped one or two clocks after the last request passed the first
  version of the logic bench.
- Cause: no request in the bench lasted a single clock edge. With a tail of one clock a
  request seen on one edge was lost in its synchroniser; with two, the arming register was
  left stale and set again while the next request passed its synchroniser.
- Fix: one-edge requests in the directed tests and the random run; the gate runs 3 clocks
  after it is last needed, and a tail of one now fails the bench.

## Wake bench: a parked OTA with nothing stored

- Symptom: in the first wake bench (awake, asleep for 1 ms, awake, nothing ever stored) the
  OTA's fold cascode currents at ff_hot crept about 1 % a microsecond and never settled.
- Cause: with S1 never closed, g floats and M1 with it, so d (the OTA's inverting input)
  follows leakage while vc is parked; the parked OTA steers its tail by d against vdn.
- Fix: the bench's main case stores 31 uA before its 1 ms of sleeping HOLD, as a channel
  does, so d sits at vss under M1 and the fold currents are defined; the case of a channel
  asleep since power-up judges only vdn and the tail current, and prints its fold figure.

## Sleep benches and the solver

- Symptom: "timestep too small" in the phase logic's transistor bench during the first
  wake (node xbias.ref, 5.25 us), in the wake bench during the supplies' ramp (ibias_pin,
  out), and in the sleep bench's logic run on the clock net while its supplies rose.
- Cause: asleep, the channel opens its bias input, so the bench's bias mirror drives a node
  with no path but its own triode output; the ramped 1.2 V supply with a bare clock net did
  the same to the kit inverter's output.
- Fix: 1 fF on every node in the transistor phase bench (as in the other whole-driver
  benches); the wake bench's bias and supplies ramp over a microsecond with the dac and bias
  sources after them; the sleep bench's logic run starts with its supplies at their level.

## Power of a sleeping channel right after storage or power-up

- Symptom: the sleep bench's first HOLD window, 1 to 2 us into HOLD, read 0.23 uA from vdd
  at tt, against 0.12 uA after 1 ms of HOLD in the wake bench.
- Cause: the bias nodes cut at the end of storage drain through the cuts and the OTA's
  branches for tens of microseconds (0.27 uA at 1.3 us, 0.18 uA at 2.1 us).
- Fix: none needed in the circuit; the bench reads HOLD 45 us in, where the figure stands
  for the rest of a HOLD of up to 1 ms. IDLE right after power-up did the same (0.216 uA
  1 to 2 us after reset, 0.126 uA a microsecond later), so the bench reads IDLE 20 us after
  power-up; the first reading, 1.09 uW at tt, had missed the 1 uW row.

## Whole-driver benches with the wake

- Symptom: the copy bench took 517 to 587 s a corner in the clean-clone run of 9782265,
  against 115 to 149 s before the sleep mode on the same machine; the compliance, droop and
  phases benches took 20 to 29 minutes at tt on a loaded machine. The whole `.ci/run` runs
  far over its 30 minutes.
- Cause: every storage and stimulation now starts with a 30-clock wake, and the benches
  clock the logic through it: the copy bench simulates 79 clock edges in place of 19, and
  its run has 2.4 times the time points. Each clock edge passes through kit transistors (the
  bench's clock inverter and the event-driven logic's input buffers) with the whole
  extracted channel in the same matrix.
- Fix: the clock of the event-driven logic is an ideal source straight into its bridge: the
  benches invert their pulse train with a controlled source in place of the kit inverter,
  and the generated views (scripts/cosim_netlist.py, scripts/cosim_logic.py) put no load
  buffer on the clock pin, which in a channel reaches only the logic. The copy bench at tt
  (hand runs of the same deck): 11 947 time points and 242 s with the kit cells, 6 384 points
  and 116 s without, copy errors 0.32828/0.47223 % against 0.32808/0.47258 %. The benches
  that clock kit transistors themselves (phases, and the logic run of the sleep bench) keep
  the kit inverter.
- Two solver settings were tried on top and dropped. KLU in place of Sparse 1.3 gave the same
  copy figures to four digits in three quarters of the time, and xtrtol=7 (ngspice's own
  trtol, which it lowers to 1 where a deck holds XSPICE devices) took 0.7 of the time with no
  figure of six benches at tt moved by more than 0.01 percentage point. In the clean-clone
  run of 2b5aa6f, KLU failed the stability bench's operating point at tt and ss_cold
  ("singular matrix", gmin and source stepping failed) and stopped the phases bench at three
  corners, KLU with xtrtol=7 stopped the test-load bench at ss_hot, and xtrtol=7 alone let
  the event-driven logic see time run backwards in the output-resistance bench at ss_hot
  ("time reversal ... in Icarus Shim VPI": steps rejected after the logic had been called).
  Hand runs of those decks with either setting removed ran through.

## Phases bench stopped at the wake into stimulation

- Symptom: with the logic rebuilt for the retargeted wake and the wider S2, the phases bench
  (phase logic as kit transistors) stopped at tt with "timestep too small" on ibias at 9.8 us,
  a clock edge after the stim wake had begun, with Sparse 1.3 and with KLU alike. The same
  deck stopped at 9.81 us ran through that edge.
- Cause: the channel opens its ibias input asleep, so the bench's bias line, a bare PMOS
  mirror output with about 1 fF, rose to vdd in sleep and fell back through the input switch
  within the wake's first clock edges; the solver failed on that node in step with the edges
  of the transistor-level logic.
- Fix, first attempt: the bench's bias source carries 1 pF of line (benches/sources.inc), as
  a bias line across an array would have; the phases bench then ran through at tt (sequence
  errors 0, copy error 0.344 %), but the clean-clone run of 2b5aa6f stopped it at ff_hot
  (4.55 us, on clk), ss_cold (6.05 us, on the dac line) and ss_hot (9.8 us, on xbias.ref),
  with KLU; hand runs with Sparse 1.3 stopped at ff_hot and ss_cold at the same edges, and
  so did the ff_hot deck with gmin at 1e-11, with 1e12 ohm from every node to ground, and
  without the 1 pF. Trapezoidal integration moved the stop to 9.1 us; clock edges of 3 ns in
  place of 1 ns moved it to 4.68 us at tt and ss_cold.
- Fix: 10 fF on every node of this bench (cshunt 1e-14 in place of 1e-15), as routed nets of
  the kit logic carry; the ff_hot deck then ran through with sequence errors 0 and a copy
  error of 0.348 %, in 27 minutes on a loaded machine, and tt with 0 errors (0.387 %).
  At ss_cold and ss_hot it ran through with 2 and 1 sequence errors: the wake and switch
  timings took their first rise at 50 to 57 ns, where p_wake, p_smp and p_out followed vdd
  across half supply during the 100 ns supply ramp, before the logic's reset (released at
  189 ns) held them. Nothing is stored and the DAC line carries no current then; the bench
  now times the sequence from 1 us. The shifters' state before reset is open: a channel
  that must not close S2 while its supplies rise needs shifters that power up low.

## A retargeted wake inside another channel's line

- Symptom: a review of the sleep mode as built found that a store arriving during a wake
  headed for stimulation went to STORE_ENTER at the end of that same wake: raised right
  after another channel's store fell, it could close Sdac 3 edges later, while the other
  channel still owned the shared line (about 15 % of copy error at 500 uA by charge sharing,
  hand estimate).
- Cause: the retarget kept the wake's count, so the delay from a store request to Sdac
  closing ran from 3 to 32 edges, where the port rule counts on 32.
- Fix: the retarget counts a whole wake from the store; the logic bench's directed case and
  its reference model check it, and the three planted logic faults still fail it.

## Sleep bench could not open the event-driven logic from a path with capitals

- Symptom: in the clean-clone run of 2b5aa6f, from a folder whose name held capitals, the
  sleep bench's analog run stopped at once: "rubis_phase_x1.vvp: Unable to open input file",
  naming the folder in lower case.
- Cause: ngspice folds the case of a model line, sim_args too, and the bench wrote the
  compiled logic's absolute path into it; the decks that signoff runs name a link in their
  run folder instead.
- Fix: the bench links the compiled models into its run folder under lower-case names and
  names the links (benches/sleep.py).

## Event-driven logic saw time run backwards with the ideal clock

- Symptom: in the clean-clone run of b042e9f, the output-resistance bench at ff_hot and
  ss_cold logged "time reversal (4.0757e-06 -> 4.0757e-06) in Icarus Shim VPI", 3 to 4 ps
  back, at a clock edge during its storage, and the run counts as failed. The figure itself
  did not move: 122.63 MOhm at ff_hot and 273.81 at ss_cold, against 122.53 and 273.34 from
  the same decks with the kit inverter and the clock pin's load buffer put back (hand runs),
  which logged no reversal.
- Cause: the logic is called for an input event inside a time step that the solver then
  rejects; Icarus cannot go back. With the ideal 1 ns edge straight into the bridge the
  event lands closer to the last accepted point than with the kit inverter's edge, so a
  rejected step more often falls before it. Seen only in this bench, at two corners.
- Fix: open. The output-resistance bench keeps its clock through the kit inverter and the
  load buffer, or every bench does at the cost of the speed-up above; to be decided on a
  whole clean-clone run.
