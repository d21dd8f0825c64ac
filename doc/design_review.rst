Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan and worked concrete cases through it by hand. A second
review of the plan added cases C1 to C4. Each finding below names the failing case,
its severity, the fix taken (or the reason for none) and the bench or run that covers
it. "Runs" says whether that bench exists and runs in CI today. Rows L are cases found in
the project's own runs; rows R9 and after, and T1 to T8, come from reviews of changes of
the plan (the T-switch; the self-test in the top level with a longer blanking of the flag),
each by a reviewer who had only the specification and the changed plan. Rows D come from the
review of the drawn core, which read its sources and the runs of a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - R1
     - ss, 3.0 V, storing 500 uA with g at 2.0 V: an NMOS-only S1 or Sdac sees about
       1 V of gate drive against a body-raised threshold of 1.0 to 1.2 V, so g cannot
       follow x in 500 ns and Sdac cannot carry 500 uA.
     - high
     - S1 and Sdac are CMOS pairs, S1's halves of equal size; on-resistance at most
       500 ohm over g from 0.7 to 2.0 V at ss, 3.0 V.
     - rows ron_s1, ron_sdac, ron_s2 (bench switches); settle_fs, copy_fs and
       function at ss_cold and ss_hot
     - yes
   * - R2
     - tt, 500 uA, storage with 2 to 4 pF of Cmem: the diode loop crosses at 13 to
       19 MHz against an inner crossing near 24 MHz, leaving 35 to 55 degrees.
     - high
     - Cmem 8 to 10 pF so that the outer loop crosses at 6 to 9 MHz; the inner loop
       alone keeps at least 65 degrees; S1's Ron*Cmem pole at least 4 times above the
       outer crossing.
     - rows pm_store_fs, pm_store_low, inner_loop_pm (bench stab)
     - yes
   * - R3
     - ff_hot, 31 uA, storage to hold: Sbp opens while the loop still holds g, and its
       charge is stored on g when it closes again (0.7 to 2 % at 31 uA with 2 to 3 pF).
     - medium to high
     - Budget line of 0.3 % and the larger Cmem of R2. The planned half-size dummy on
       p_bp_b failed in the whole driver, because the level shifter's complementary
       output leads by about 1.2 ns: Sbp's gate is now slowed by a 125 kohm rppd and a
       1 um dummy on b is gated locally, only after Sbp is off.
     - row pedestal_sbp (bench switches); copy_low at every corner
     - yes
   * - R4
     - ff_hot, 31 uA: with the bottom plate floating, about 94 % of S1's channel
       charge goes to x, so a half-size channel dummy on S1 would over-correct.
     - medium
     - No half-size channel dummy on S1. Simulation then showed about 17 % of the NMOS
       half's charge reaching g (-2.3 mV at 31 uA), so S1's gates are now slowed by rppd
       gate resistors (NMOS 125 kohm, PMOS 250 kohm, so that the PMOS edge lags) and a
       2.75 um NMOS dummy on g, driven from the delayed PMOS gate, trims the rest; both
       sized from the simulated pedestal. Dropping bottom-plate sampling was not taken:
       the specification requires it.
     - row pedestal_s1 (bench switches); copy_low at every corner
     - yes
   * - R5
     - IDLE with S1 on and park off: M1 discharges g, the current falls to about
       100 nA, the loop loses its margin and vc rings, so the flag chatters.
     - medium
     - IDLE parks vc and opens S1, like HOLD; no loop runs at near-zero current; a
       stimulation needs a new storage.
     - cycles (current under 1 % of full scale and flag low in HOLD and IDLE); the
       logic bench checks park in IDLE and HOLD and that stim outside HOLD is ignored
     - yes
   * - R6
     - ss, 3.0 V, 500 uA into 4 kohm, stimulation to idle with S2 opened first: the
       OTA slews vc through the flag's trip point, giving a 30 to 60 ns false flag.
     - medium
     - S2 opens and park closes on the same clock edge; the flag is read only in
       stimulation after 1 us of blanking.
     - cycles (flag low outside stimulation, including just after it ends); logic
       bench
     - yes
   * - R7
     - Shared DAC: the next channel's Sdac closes as channel A's store falls; both
       diode-connected storage transistors share the line and A keeps about half the
       sum.
     - high
     - Port rule: the line and its code belong to the storing channel until 3 clock
       edges after its store is sampled low.
     - cycles, where a second channel stores the other code in every hold; its store
       is first sampled on the first channel's fourth edge after that channel's store
       was sampled low
     - yes
   * - R8
     - Extracted core, 500 uA: coupling from x to the held gate g moves the current
       by gm1*C_xg*dx/Cmem with no loop gain to divide it; 0.35 fF with 2 pF takes the
       output resistance under 5 MOhm.
     - medium
     - C_xg at most 0.5 fF with 9 pF; g shielded in the layout; the schematic carried
       an estimated 0.5 fF from x to g until the core was drawn.
     - rout and copy_low at every corner on the extracted core (signoff/rubis.toml simulates
       the drawn store, cascode and OTA as extracted): row store_c_xg
       (signoff/rubis_store.toml) reads 0.0012 fF from x to g in the drawn store cell, and the
       output resistance is 120.7 to 279.0 MOhm (207.9 at tt, above the stretch of 50)
       against 18.8 to 28.7 MOhm on the schematic with its 0.5 fF estimate; bench rout_terms
       splits the terms
     - yes
   * - C1
     - The rows that the specification holds on the extracted core (copy, headroom,
       output resistance, storage speed, phase margin) are judged on the schematic
       only; 5 fF of x-to-g coupling in a layout would take Rout to about 3 MOhm while
       the schematic reads 10 MOhm.
     - high
     - An analog configuration of the drawn core, its extracted netlist simulated in
       the whole driver by the same benches at every corner, with the same limits.
     - built: the OTA (43.0 x 48.2 um), the cascode (33.7 x 18.3 um) and the store cell
       (83.3 x 83.6 um, Cmem over the devices) are drawn, DRC and LVS clean in their own
       configurations (signoff/rubis_ota.toml, rubis_cascode.toml, rubis_store.toml), and
       every bench of signoff/rubis.toml simulates their extracted netlists at every corner
       with the same limits; the wiring between the three cells, which no layout draws, is
       an estimate in rubis_core. Every binding row built so far holds there; pedestal_s1
       and pedestal_sbp do not (L5). Rows that moved by more than a fifth of their margin
       are in doc/failures.md.
     - yes
   * - C2
     - tl_lo and tl_hi swapped at the top level: no transistor bench turns on a test
       load, so every row passes while every good part would fail its production
       test.
     - high
     - Bench testload stores full scale and stimulates into each test load at every
       corner, requiring the flag low and then high. The self-test sequencer runs against
       the compiled Verilog-A model (co-simulation, bench selftest) and against the
       transistors (bench selftest_tr). The planted fault selftest_loads_swapped swaps
       the sequencer's two load enables in rtl/rubis_selftest.sv (D7), and the logic
       bench, which checks which load each test step turns on, must then fail.
     - rows testload_low_flag, testload_high_flag (bench testload), selftest_model,
       selftest_transistors (every corner), logic_bench; fault selftest_loads_swapped
     - yes
   * - C3
     - HOLD has no time limit, while droop was budgeted for 100 us: the first of many
       channels waits 0.7 to 1 ms before the common stimulation, which adds 1.4 to
       2 % at 31 uA.
     - medium
     - The hold time is bounded at 1 ms from the end of storage to the start of
       stimulation, and that case is simulated at every corner with x left floating.
       The leakage that then showed at ff_hot is L2.
     - rows hold_fs, hold_low (bench hold)
     - yes
   * - C4
     - A stim input that is already high when the channel enters HOLD: read as a
       level it starts an unintended pulse, read as an edge it loses one.
     - medium
     - Stimulation starts only on stim sampled low and then high while in HOLD; a
       stim held high through storage starts nothing.
     - logic bench (stim held high through storage)
     - yes
   * - L1
     - Four-cycle bench with both channels' phase logic as kit transistors: about 11 s of
       CPU a clock period, 24 to 33 minutes at tt, and "timestep too small" on clock
       edges at ss_cold (313 us) and ff_hot (107 us), so the main function had no value
       at two corners.
     - high
     - The benches that run long simulate the phase logic event-driven: the gate-level
       netlist on the kit's stdcell Verilog models in Icarus, inside ngspice through
       d_cosim, one Icarus simulation for all channels of a bench (libvvp holds one
       simulation a process), kit cells at its edges and 200 ps of output delay for the
       flip-flops. Bench phases keeps the logic as kit transistors for one reset, one
       storage and one stimulation at every corner. The four-cycle bench carries 1 fF
       on every node and a 0.5 us largest step.
     - rows function_tt and function (bench cycles, every corner); logic_transistors
       and logic_transistors_copy (bench phases, every corner)
     - yes
   * - L1a
     - Found while fixing L1: two channels on one clock, each pin with its own load
       buffer; mismatch put their clock events picoseconds apart, d_cosim dropped the
       second event behind the first channel's output, and one channel's S1 never
       closed (two of eight mismatch samples of the copy bench).
     - high
     - The bridges read the pins, so channels on one net get their events at exactly
       the same time; the four-cycle bench runs both channels on one clock, as an
       array does.
     - rows copy_fs_mismatch and copy_low_mismatch (eight samples); function
     - yes
   * - L2
     - ff_hot, 31 uA held for 1 ms: 18.7 % lost, from about 92 pA of gate-induced drain
       leakage of S1's PMOS half (gate and n-well at vdd, g at 0.75 V) into g; with x at
       vdd its channel added about 330 pA. The same drift gave 2.10 % of copy error at
       31 uA at ff_hot and hid the flag's loss at 31 uA (L4).
     - high
     - S1 is a T-switch: an x-side CMOS pair, a g-side CMOS pair whose PMOS gate is
       driven to the middle node m, and m held 0.6 to 0.8 V above g outside storage by a
       PMOS follower from g with a switched pull-up. No new control signal. The change of
       architecture was reviewed against the specification and the changed plan (R9 and
       after).
     - rows hold_low, hold_fs (bench hold), droop_low (bench droop, store cell alone),
       copy_low, ron_s1, pedestal_s1, pm_store_fs and pm_store_low at every corner
     - yes
   * - L3
     - tt, 500 uA at 1.5 V: output resistance 19.9 MOhm against the stretch of 50 MOhm.
       A small-signal split shows 217 MOhm for the loop with M1 and 21.9 MOhm for the
       0.5 fF x-to-g wire estimate; S1 itself adds nothing measurable.
     - low
     - None on the schematic. The drawn store cell must keep x to g under about 0.17 fF
       for the stretch; 0.5 fF, the budget of R8, gives about 20 MOhm. The drawn cell has
       0.0012 fF from x to g, and on the extracted core the output
       resistance is 207.9 MOhm at tt.
     - rows rout, rout_stretch (bench rout, extracted core); bench rout_terms prints the split
     - yes, stretch met on the extracted core
   * - L4
     - ff_hot, 31 uA, output swept into compliance: with the droop of L2 gone, the
       current lost 5.11 % before the flag rose, against 5 %. The trip sat 1.0 V below
       vdd, and the detector's first stage, limited to about 0.1 uA, lagged a further
       0.18 V of vc.
     - medium
     - The first stage's triode limiter is 150 um long in place of 300 um: the trip sits
       1.10 to 1.19 V below vdd and the stage is twice as fast.
     - rows flag_low_loss, flag_fs_loss, flag_trip, flag_current, testload_low_flag,
       testload_high_flag at every corner
     - yes
   * - L5
     - Whole driver on the extracted core, 31 uA: S1's step on g +0.43 to +1.72 mV and
       Sbp's -1.04 to -1.66 mV against 0.35 and 0.2 mV, from 20.7 fF between the middle
       node m (a 0.7 V step as S1 opens) and g, and 4.1 fF between bd (rising while b
       floats) and b, in the first drawing of the store cell.
     - medium
     - S1b's strips joined by straps inside the device, no column of S1b in the bus
       channel, the follower's vss strip between m and its gate column, b's bus beside vss
       and d, the dummy retrimmed to 0.5 um on the extracted cell: g to m 5.6 fF, b to bd
       2.2 fF; S1's step +0.01 to +0.86 mV and Sbp's -0.29 to -0.60 mV, and with the
       gate resistors' bodies joined to their ends in the simulated netlist +0.13 to
       +1.09 mV and -0.22 to -0.49 mV. What remains is in the devices' own geometry;
       closing it needs a change of the circuit. Both rows are
       listed in signoff/pending with these figures (doc/failures.md).
     - rows pedestal_s1, pedestal_sbp (bench switches, every corner, extracted store
       cell); copy_low, copy_low_mismatch, hold_low
     - yes, unmet
   * - L6
     - The documents gave the flag rows without their 2.5 mV/us, the copy error without
       its two codes, the model's agreement without its DAC source.
     - low
     - Each stated; at 7.7 mV/us, ff_hot, 5.24 % lost.
     - benches compliance, model
     - yes
   * - R9
     - Review of the T-switch, ff_hot, 31 uA: if the x side opens while the g-side NMOS
       gate is still near 0.6 to 0.9 V, the x-side NMOS kicks m down to 0.02 to 0.3 V and
       S1bN conducts again from g: -1.0 to -1.7 % of copy error in the reviewer's runs
       (assumed 0.5 ns gate edges). At 500 uA an S1bP inverter fed from gnb would leave
       S1bP on when the x side opens: -0.65 to -0.8 %.
     - high
     - None in this landing. The cell's own edges are simulated in the whole driver:
       copy_fs 0.22 to 0.35 % and copy_low 0.22 to 0.75 % at the four corners on the
       schematic, where the first S1 gave 0.04 % and 0.29 to 0.48 % (ff_hot aside), and
       pedestal_s1 -0.24 to +0.11 mV. The 0.3 % at full scale is within the 0.5 % line
       of S1 but shows the effect. A later release of the x side (one clock later, or
       below 0.2 V of gnb) is left open for the store cell's layout revision.
     - rows copy_fs, copy_low (every corner, eight mismatch samples at tt),
       pedestal_s1
     - yes
   * - R10
     - Review of the event-driven benches: a second analysis in the same ngspice process
       (an op before the tran, a second tran, a reset) finds Icarus already run and leaves
       every logic output at 0, with ngspice exiting normally; a bench whose windows all
       read idle could then pass.
     - medium
     - Every event-driven bench runs one transient and nothing else. The benches whose
       figures would not fail with a frozen logic now measure the switching itself: the
       power bench measures S1 and S2 closing, and fails if either never does; cycles,
       copy, hold and testload already fail without storage or stimulation.
     - every event-driven bench; bench power
     - yes
   * - R11
     - Review of the droop budget: 10 pA into g at ff_hot is 1.4 % a millisecond at
       31 uA, so the budget table, which still carries 0.2 % for 100 us, sums to 3.6 %
       over the 1.1 ms that the plan allows.
     - medium
     - The budget line becomes the simulated one: hold_low 2.14 % at ff_hot after 1 ms of
       hold and 100 us of stimulation, which holds every line but noise; with the 0.37 %
       noise estimate at ff_hot it is 2.5 %. Bench droop gives 1.42 %/ms at ff_hot.
     - rows hold_low, droop_low; doc/noise.md
     - yes
   * - R12
     - Review of the power line: the hand budget (19 uA) plus the middle-node pull-up
       (0.5 to 2.6 uA over corners) gives 66 to 69 uW at tt, while 60.8 uW is quoted.
     - low
     - The circuit draws less than the hand budget; the simulated figure is the one
       held to the limit: 61.2 uW at tt, 68.3 uW at ff_hot (80 uW).
     - row power
     - yes
   * - R13
     - Review: the pull-up MCS, 0.5/25 um, lies outside the hv PMOS model's length range
       (0.40 to 10 um), so its current, m's level and the power figure are extrapolated.
     - low
     - Open. Three 0.5/8.3 um devices in series were tried: their inner nodes float while
       the stack is off in storage, and the storage operating point of the stability
       bench then failed at ss_cold. The single device stays until the store cell is
       drawn; a 10 um device alone would draw 2.5 times the current.
     - rows droop_low, hold_low, power
     - no
   * - R14
     - Review: the kit's stdcell Verilog has zero delays and the bridge passes only the
       value at the end of a step, so a decode hazard on a switch control would not show,
       and the two-channel handover never runs with the logic as transistors.
     - low
     - Every switch control leaves the logic from a flip-flop, directly or through one
       inverter, so no decode reaches a switch. The handover with the logic as
       transistors is not run.
     - logic bench (RTL); bench phases (one channel, transistors)
     - partly
   * - T1
     - Review of the self-test change (1.5 us blanking, 0.5 us window): at ff_hot a full-
       scale pulse into 12 kohm and 20 pF raised the flag 1.07 us after S2 closed, so a
       1.5 us blanking before the 12 kohm check leaves about 0.3 us once the synchroniser
       is counted; a trip at vdd - 0.75 V, a 20 % slower OTA or 30 pF more on the pad use
       it up.
     - high
     - The second half blanks 2 us before its check (40 cycles), the first half keeps 1.5
       us, so the test takes 155 cycles. A flag-delay row at 50 pF and at ss with 3.6 V
       was not added.
     - bench selftest_tr (every corner, extracted core, test_pass 1); logic bench case of
       a flag rising 1.2 us into the high load, which must pass
     - yes
   * - T2
     - Review: a channel that never reaches STIM (a short store, a lost stim) leaves the
       flag low, and a test that judges only the samples taken while S2 is closed would
       pass it.
     - high
     - None needed in the sequencer as built: it fails the test when S2's drive does not
       rise within 8 cycles of stim, or falls inside the blanking or window.
     - logic bench cases with S2's drive held low and lost inside the window, which must
       fail
     - yes
   * - T3
     - Review: the test holds dac_fs for 7.75 us and stores twice; under the port rule
       (R7) another channel may close its Sdac three edges after the test's first store,
       and then both share the full-scale line (about 250 uA each).
     - high
     - A rule for the array's controller, stated in the README and the datasheet: no
       channel closes its Sdac while any channel's dac_fs is high. No grant input was
       added.
     - none: no two-channel self-test bench
     - no
   * - T4
     - Review: test_done rising with the user's stim or store high could hand the user a
       full-scale stimulation.
     - high
     - None needed: the sequencer ends its own pulse and fails the test if S2 is still
       closed at the end of the finish step, and the phase generator starts a stimulation
       only on a rising stim seen in HOLD, after a new storage.
     - logic bench (user toggling during a test; stim held high through storage)
     - yes
   * - T5
     - Review: a user who samples the flag once, 1.5 us into a pulse, misses a loss of
       compliance that begins later (an open electrode at 31 uA rises in about 3 us; 2
       kohm with 22 nF at 500 uA loses compliance after about 75 us).
     - medium
     - The datasheet states that the flag is valid from 1.5 us after S2 closes until it
       opens, and that a user latches it over the pulse.
     - compliance bench (the flag tracks a slow sweep at both codes, every corner)
     - yes
   * - T6
     - Review: the self-test works only with the output unloaded; an electrode of under
       about 15 kohm beside the 12 kohm load keeps the output above the knee and fails a
       good part, and a live test puts two full-scale pulses into tissue.
     - medium
     - Stated in the README and the datasheet: the test is for production, output
       unloaded.
     - none
     - no
   * - T7
     - Review: the 12 kohm check passes any held current above about 225 uA at 3.0 V, so
       it is no copy-error test.
     - low
     - None: the specification defines the test; the datasheet states its bounds.
     - none
     - no
   * - T8
     - Review: reset during a test, glitches of the pass-through when test_done rises,
       metastability of the flag's synchroniser.
     - low
     - None needed: one rst_n resets the sequencer and the phase generator and clears
       every output; the phase generator samples store and stim a clock later; a flag
       edge inside the window fails the every-edge comparison.
     - logic bench (reset during storage and stimulation; reset_unknowns)
     - yes
   * - M1
     - The model's flag against the transistors': a model whose flag rose at another
       output voltage than the circuit's would pass a self-test around the model that the
       transistors fail, or the reverse.
     - medium
     - The model bench calibrates the flag's rise on the knee's staircase of the
       transistors at each corner: 0.145 to 0.195 V at 500 uA and 0.075 to 0.095 V at
       31 uA (clean-clone run of 5d26d47). The comparison of the two flags is D4's. The
       model has no slew of vc, so its flag rises at once where the circuit's takes up to
       1.08 us (T1); the self-test on the transistors covers that.
     - row model_flag (D4); bench selftest_tr
     - yes
   * - D4
     - The model's flag was compared with its own fit: flag_500_model_v came from the fit
       run whose two crossings set the flag's two parameters, so it could not differ, and
       nothing read the flag in the comparison runs.
     - medium
     - The flag's rise is read on the comparison sweep (10 mV/us) of the transistors and
       of the compiled model, and the difference, worst code with its sign, is bounded to
       20 mV. The model's flag rises 2.2 to 10.8 mV above the transistors' over both
       codes and the four corners (doc/model.md, model bench at d33dd44), the detector's
       delay on the sweep.
     - row model_flag (bench model, every corner)
     - yes
   * - D5
     - model_rout read the transistors' Rout, the fitted parameter, so the compiled
       model's own Rout was never measured, and the fault cascode_m3_short was caught only
       by an 80 MOhm floor between the fault (52 MOhm at ff_hot) and the design (120.6).
     - medium
     - The compiled model runs the Rout deck with the fresh fit (row model_rout) and with
       the corner's committed card (row model_card_rout), each bounded to 0.9 to 1.1 of
       the transistors' Rout so that a record on the model reads the copy error budget's
       Rout term to a tenth of itself. A fresh fit follows a circuit change, so the fault
       is aimed at the card: 2.27 at tt and 2.32 at ff_hot (model bench on a patched
       copy), against 0.9989 to 0.9997 on the drawn circuit (d33dd44).
     - rows model_rout, model_card_rout; fault cascode_m3_short
     - yes
   * - D6
     - The model's defaults and doc/model.md came from the fit of dd3eb6e (rout 212.3
       against 207.7 MOhm now), the self-test around the model ran that tt fit at every
       corner, and the test of the defaults checked their names only.
     - low
     - scripts/model_cards.py writes one card a corner (model/cards) and the module's
       defaults, the tt card, from the model bench's runs (make model-cards). The
       self-test around the model takes the card of the corner at its supply and
       temperature (the deck is not told the corner's name); the model bench compares the
       committed card with the fresh fit (row model_card, 0.5 % of full scale) and its
       Rout with the transistors' (model_card_rout); a test holds the defaults to the tt
       card.
     - rows model_card, model_card_rout, selftest_model; tests/test_model.py
     - yes
   * - D8
     - The test of the compiled model against its numpy mirror was skipped when openvaf
       or ngspice was missing.
     - low
     - It fails, naming the missing tool.
     - tests/test_model.py
     - yes
   * - D7
     - The planted fault selftest_loads_swapped patched the self-test's bench, so it showed
       that a slip in the bench's wiring is caught, not one in the IP.
     - medium
     - The fault swaps the sequencer's two load enables in rtl/rubis_selftest.sv; the
       logic bench, which checks which test load each step of the sequence turns on,
       reports 10 failures on the patched copy and none on the design.
     - logic bench (row logic_bench); fault selftest_loads_swapped
     - yes
   * - D11
     - Cmem's bottom plate b faced the switch core through the MIM: a copy of the store
       cell extracted without the MIM gave b 105 fF, 9.9 fF of it without the plate, and
       charge put on b while it floats reaches g when Sbp closes (bd alone about 0.3 mV,
       the pedestal_sbp miss).
     - high (layout)
     - A Metal4 plane on vss under the whole MIM (three strips under 30 um with 0.6 um
       slits, joined along the bottom), opened 1.2 um either side of the g link. The
       re-extracted cell gives b 441 fF to vss, 12.7 fF to g, 1.15 fF to bd, 0.72 fF to bg
       and under 0.5 fF to every other net; g 34.3 fF to vss, 5.57 fF to m, 1.89 fF to
       gpb. Three trims followed on the shielded cell (doc/failures.md): pedestal_sbp is
       met (-0.009 to -0.134 mV); pedestal_s1 stays open at -0.57 mV (ss_hot).
     - rows pedestal_s1, pedestal_sbp (bench switches, extracted store cell); store cell
       configuration (DRC, LVS, store_c_xg)
     - yes
   * - D12
     - g is the MIM's top plate on TopMetal1, the cell's top layer, so a TopMetal2 line
       routed across the cell at the channel's level would couple several fF onto g.
     - medium (integration)
     - A TopMetal2 blockage over the store cell's MIM (78.7 x 80.4 um), stated in the
       README and the datasheet. A TopMetal2 plane on vss was not taken: at about
       0.013 fF/um2 between the two top metals it would add about 80 fF from g to vss,
       which changes S1's step on g while b floats.
     - README and datasheet (integration rules); no bench
     - no
   * - D1
     - The storage-speed bench tied two bench DACs to one reference source, so the
       "500 uA" channels stored about 250 uA and the "31 uA" ones about 16 uA (253.5 and
       16.3 uA at tt): settle_fs and settle_low never saw their codes.
     - high
     - One reference source a DAC. The bench prints each channel's stored currents, and
       the measurement fails when one lies more than 5 % from its code (for the 250 ns
       channels, whose line has not settled, on their first storage). Tests: the right
       current, a half one, swapped columns, a garbled file.
     - rows settle_fs, settle_low (bench settle, every corner); tests/test_meas.py
     - yes
   * - D2
     - compliance took its reference at 1.5 V about 190 us before the 31 uA flag rose; at
       ff_hot the held current drifts +0.27 % meanwhile, so 4.66 % of loss read about 4.9 %.
       The knee was swept at 2.5 mV/us, slower than the electrode's own 7.7 mV/us.
     - medium
     - Each code has a twin channel stored at the same instant and held at 1.5 V; loss and
       headroom are taken against the twin's current at the instant the flag rises. A
       second pair sweeps at 7.7 mV/us and prints its figures with no row. With the twin,
       flag_low_loss reads 4.90 % at ff_hot (before the flag's rebuild, D10). At
       7.7 mV/us the flag rises after 5.11 % of loss at 500 uA, ff_hot, and 10.5 % at
       31 uA, where the fast sweep is a bound (31 uA slews the electrode at 0.48 mV/us).
       The flag rows keep the slow sweep.
     - rows flag_fs_loss, flag_low_loss, flag_fs_out, flag_low_out, headroom (bench
       compliance); *_fast figures printed
     - yes
   * - D3
     - benches/droop.sp held the store cell with an ideal amplifier and ideal sources on x
       and d standing in for the OTA and the cascode.
     - medium
     - The droop bench holds three 31 uA channels for 1 ms in rubis_core, with the drawn
       cascode and OTA and the phase logic event-driven, the electrode at 0.3 V, 1.5 V and
       vdd, and compares each with a twin stimulated right after the same storage:
       1.34 %/ms at ff_hot, 0.79 at ss_hot (runs of the bench at 61672f4, extracted core).
       The store cell's own configuration no longer runs the droop: in the whole channel
       it cost as much again in CI for the same extracted cell, so it keeps its DRC, LVS
       and coupling row.
     - row droop_low (rubis.toml)
     - yes
   * - D9
     - No corner paired the high supply with cold; a hand run at ff, 3.6 V, 0 C gave a
       flag trip 1.243 V below vdd against the 1.25 V edge.
     - medium
     - Crossings at ff and tt with 3.6 V and 0 C, with vdd_lv at 1.32 V and at 1.08 V, and
       ss at 3.6 V and 0 C, in crossings/rubis_crossings.toml (make crossings), with the
       flag, compliance, testload, stab, switches and power benches; results and misses
       in doc/crossings.md. Worst trip 1.209 V below vdd (ss_cold_hv) after D10.
     - make crossings (doc/crossings.md); not run by CI
     - no
   * - D10
     - rubis_flag's limiters were 150, 120 and 40 um long and the OTA's cascode-bias sink
       16 um, against hv models characterised to about 10 um.
     - medium
     - The flag's limiters are stacks of 0.3/10 um devices with their gates at the rails
       (22 and 20), the pull-up limiter is gone, and the OTA's sink is two 1/8 um devices
       in series. The trip moved 0.06 to 0.10 V toward 1.0 V below vdd at every corner
       and crossing (0.98 to 1.21 V), at 0.05 % more loss at 31 uA, ff_hot. The OTA's
       configuration passes DRC, LVS and its row.
     - rows flag_trip, flag_current (bench flag), flag loss rows (bench compliance);
       signoff/rubis_ota.toml
     - yes
   * - D13
     - Storage starts with vc parked for one clock, so the DAC current first charges Cmem
       with M3 off (g to the rail, 2 mA spikes on the line), and the loop spends most of
       the phase pulling g back; 250 ns of storage gives 9 to 19 % at 500 uA.
     - medium
     - None in this landing. The 500 ns rows hold with margin at every corner (settle_fs
       0.21 % at ss_hot against 1 %). Releasing park with S1 and Sdac leaves the loop
       live for a clock with x unconnected whenever the level shifters' edges skew, which
       is the case R6 guards against, and it was not tried. The settle bench prints the
       250 ns figures (13.0 to 19.5 % at 500 uA, 6.3 to 23.8 % at 31 uA; runs of the bench
       at 61672f4) with no row.
     - bench settle (err_fs_250ns_pct, err_low_250ns_pct, printed)
     - yes
   * - D14
     - Thin margins at the worst corner: S2 Ron 76.5 of 80 ohm, flag trip 1.19 (1.243 at
       3.6 V, 0 C) of 1.25 V, flag loss at 31 uA 4.66 of 5 %, storage phase margin at
       500 uA 54.4 of 50 deg, hold at 31 uA 2.71 of 3 %.
     - record
     - S2 widened from 32 to 36 um: 68.2 ohm at ss_hot (15 % inside). The trip moved to
       at most 1.21 V below vdd (D10). Hold at 31 uA is 2.10 % at ff_hot on the shielded
       store cell (30 % inside). Two rows stay inside their limits by less than 10 %, with
       their trade-offs: the flag loss at 31 uA (4.9 % at ff_hot against the twin's
       reference) moves about 0.27 % for each 0.1 V of trip, so a trip that keeps 10 % of
       loss margin sits about 0.2 V further from vdd, outside the centre the trip's own
       window asks for; the storage phase margin at 500 uA (53.8 deg at ss_cold on the
       shielded cell) would need a larger Cmem (area and slower storage at 31 uA) or a
       faster inner loop (more OTA current in storage and stimulation).
     - rows ron_s2, cascode_ron_s2, flag_trip, flag_low_loss, pm_store_fs, hold_low
     - yes
   * - P1
     - 31 uA, ff_hot, 1 ms of sleeping HOLD: with all bias from ibias cut, the follower
       stops, m drifts and S1's inner half leaks into g (18.7 %/ms).
     - high
     - The follower's current source MCS runs from its own net vf: from vdd through a
       PMOS switch when awake, through 24 series PMOS of 0.3/10 um with their gates at vss
       when asleep, 0.07 (ss_hot) to 0.13 uA (ff_hot) in series with MCS. hold_low at
       ff_hot with the sleeping HOLD: see the results table.
     - rows hold_fs, hold_low (bench hold, sleeping HOLD, every corner)
     - yes
   * - P3
     - Through WAKE vc stays parked, so d sits near 0 V, not at VDN; offset cancellation
       needs the same VDN and OTA offset at the sample and in STIM, and nodes that swing
       volts recover slowly on 1 uA.
     - high
     - The VDN generator is cut at its drains with nb, pv and vdn held; N_WAKE = 30 from
       the worst corner of the wake bench (28 clocks needed at ss_hot after 1 ms of
       sleeping HOLD, 24 at tt, 21 at ff_hot); the wake rows read vdn (80 uV) and the
       OTA's tail and fold currents (0.1 %) at the end of WAKE with vc parked. The OTA is
       stopped through its bias input, so its own bias nodes do swing (S3).
     - rows wake_vdn, wake_tail, wake_fold (bench wake, every corner)
     - yes
   * - P4
     - tt, the array clock at 20 MHz: an ungated flip-flop costs about 0.7 uW, and a phase
       generator with WAKE has 31; a bench that stops the clock would read zero.
     - high
     - One sg13g2_lgcp_1 a channel, in rtl/rubis_phase.sv, shared by the self-test in
       rubis_logic; the sleep bench runs the phase logic as kit transistors with the clock
       running at 20 MHz (0.376 uW asleep at tt) beside the channel's own supplies.
     - rows sleep_idle_power, sleep_hold_power (bench sleep, tt)
     - yes

Rows S1 to S9 come from a review of the sleep mode as built (a plan of it with the first
simulation figures), by a reviewer who had only the specification and that plan and worked
cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - S1
     - The channels of an array share their bias source: a sleeping channel's open ibias
       pin takes its mirror output from saturation to the rail, whose channel charge
       moves the common gate line by about 40 mV times the share of channels that switch
       on one edge; 1 of 64 changing state during another's storage moves every bias
       about 1.7 %, about 0.6 % of copy error at the sample.
     - high
     - Open. No bench has the shared source with many channels. The README asks the bias
       distributor to hold its gate line from a low-impedance buffer, and the protocol
       keeps p_wake edges of other channels out of a storing channel's window from
       STORE_ENTER to OPEN_SMP. A bench with repeated channels is listed in
       signoff/pending.
     - signoff/pending (sleep_shared_bias)
     - no
   * - S2
     - A store during a wake headed for stimulation went to STORE_ENTER at the end of the
       same wake: raised right after another channel's store fell, it closed Sdac 3 edges
       later, inside the other channel's ownership of the line (about 15 % of copy error
       at 500 uA by charge sharing).
     - high
     - Fixed: the retarget counts a whole wake from the store, so Sdac closes N_WAKE + 2
       edges after store is first sampled high in every case; the logic bench checks it
       (directed case and random run).
     - logic bench (row logic_bench)
     - yes
   * - S3
     - The OTA is stopped through its bias input, so ib, vbn, vbnc and vbpc swing toward
       the rails while asleep and a wake after a long sleep at 85 C starts from
       leakage equilibrium; 28 of 30 clocks at ss_hot leaves 7 % of time margin.
     - medium
     - The wake bench has two cases: 1 ms of sleeping HOLD after a storage, and asleep
       from the operating point; both at every corner, with the extracted OTA. The rows
       read at the end of the 30 clocks and stand 54 % (vdn) and 86 % (fold) inside their
       bounds at the worst corner. N_WAKE was not raised: every whole-driver bench's
       requests are timed for 30 clocks.
     - rows wake_vdn, wake_tail, wake_fold
     - yes
   * - S4
     - The clock gate is enabled by the raw requests: an asynchronous request could make
       its latch metastable; a stim level left high also runs the clock of unarmed idle
       channels (about 5 uW a channel while it is high).
     - medium
     - None: the requests must come from registers on the array's clock, stated in the
       README; a stim is a level held through its wake and pulse, and the array
       controller raises it only for channels in HOLD.
     - README (protocol)
     - no
   * - S5
     - The wake row judges bias proxies at 31 uA against values 12 us later, not the copy
       error.
     - medium
     - The copy error after the sleeping HOLD is the hold bench's rows at both codes and
       every corner; the wake rows bound the two terms of the offset argument.
     - rows hold_fs, hold_low, wake_*
     - yes
   * - S6
     - A one-clock stim strobe falls inside its wake and never stimulates.
     - medium
     - None: stim is a level, held for the pulse; README.
     - README (protocol); logic bench (stim fallen in its wake)
     - yes
   * - S7
     - A serial wake in front of each storage cuts the shared line's throughput about three
       times.
     - medium
     - None needed: the next channel raises store 30 clocks ahead, during the first
       channel's storage; the four-cycle bench hands the line over that way.
     - bench cycles (row function)
     - yes
   * - S8
     - The trickle depends on m (vdd minus m over the stack), so with g at 0 in IDLE it is
       higher than stated, and at 500 uA at ss it is about 15 nA.
     - low
     - The sleep bench measures the channel's supply in IDLE after reset (g not stored)
       and in HOLD; at 15 nA the trickle still holds m against the tens of pA that S1a
       leaks at ff_hot.
     - rows sleep_idle_power, sleep_hold_power; hold rows
     - yes
   * - S9
     - 1 ms cases with the clock at 20 MHz would take far longer than CI allows.
     - low
     - The whole-driver benches stop the clock in steady phases; the sleep bench clocks
       only the logic alone at 20 MHz.
     - bench times in the README
     - yes
