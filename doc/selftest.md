# Self-test sequencer

The production self-test stores full scale, stimulates into the 3 kohm test load, where
the compliance flag must stay low, then stores full scale again and stimulates into the
12 kohm test load, where the flag must rise. It reports one pass bit. The sequencer
(rtl/rubis_selftest.sv) sits ahead of the phase generator in rtl/rubis_logic.sv, the
whole logic of one channel, and drives the phase generator through the same store and
stim inputs that the user drives. Outside a test the user's controls pass through
unchanged, so the phase generator's timing and the port rule of the shared DAC are the
same with or without the sequencer.

## Ports of rubis_logic

| port | direction | meaning |
|---|---|---|
| clk | in | 20 MHz clock, 1.2 V domain |
| rst_n | in | asynchronous reset, released on the clock |
| store, stim | in | user's storage and stimulation requests |
| tl_lo, tl_hi | in | user's test-load enables (3 kohm, 12 kohm) |
| test_start | in | a rising edge starts a test; synchronised |
| flag | in | compliance flag from the driver; synchronised |
| p_smp, p_bp, p_dac, p_out, p_park | out | switch drives to the level shifters (S1, Sbp, Sdac, S2, park) |
| p_wake | out | wake drive to its level shifter (the VDN generator's cuts and the follower's supply) |
| tl_lo_o, tl_hi_o | out | test-load enables to their level shifters |
| dac_fs | out | request for full scale on the shared DAC line |
| test_done | out | high from the end of a test until the next test_start or reset |
| test_pass | out | the pass bit, valid while test_done is high |

## Sequence

Each half of the test runs the same steps, in clock cycles of the sequencer. The
sequencer reads S2's drive (p_out) to know that the stimulation is running, so the flag
is judged only inside STIM and after the blanking: 1.5 us into the 3 kohm load, as a user
samples it, and 2 us into the 12 kohm load, where the flag rose 1.07 us after S2 closed at
ff_hot (bench selftest_tr, extracted core).

| step | cycles | store | stim | load | dac_fs | pass bit cleared when |
|---|---|---|---|---|---|---|
| request (first half only) | 4 | 0 | 0 | low | 1 | |
| store wait | until Sdac closes (p_dac), at most 40 (32 expected: the channel's wake) | 1 | 0 | this half's | 1 | Sdac never closes |
| store | 10 (500 ns) | 1 | 0 | this half's | 1 | |
| hold | 8 | 0 | 0 | this half's | 1 | |
| start | until p_out rises, at most 40 (33 expected: the channel's wake) | 0 | 1 | this half's | 1 | p_out never rises |
| blanking | 30 (1.5 us), 40 (2 us) in the second half | 0 | 1 | this half's | 1 | p_out falls |
| check | 10 (0.5 us) | 0 | 1 | this half's | 1 | p_out falls, or the flag differs from the half's expected level on any edge |
| finish | 8 | 0 | 0 | this half's | 1 | p_out still high at the last cycle |

The expected flag is low in the first half (3 kohm) and high in the second (12 kohm). A
test takes 283 cycles (14.15 us) with a working driver. The cycle counts are parameters of
rubis_selftest. Hold must leave the phase generator time to finish its storage-to-hold
sequence and arm stim (six edges after store falls), and the request step lets a store
or stimulation that the user left running end before the test stores (four edges). Full
scale stays requested from the first cycle to the last, so the line carries full scale
well beyond three edges after each of the test's storages ends.

Test-load enables change only between stimulations. The low load is enabled from the
request step and handed over to the high load at the end of the first half's finish
step, five cycles after S2 has opened.

## Special cases

- A test_start edge during a test is ignored; the running test ends once, at its normal
  time. A test_start held high starts one test only.
- Reset clears the sequencer at once, without a clock edge: full scale is released, the
  test loads are disabled, test_done and test_pass fall, and the user's store, stim and
  load enables read as low until reset is released.
- The user's store, stim, tl_lo and tl_hi are ignored for the whole test.

## Verification

tests/logic/tb_rubis_selftest.sv runs rubis_logic in Icarus around a behavioural driver
that holds the DAC line's current when S1 opens (full scale only if dac_fs is high then)
and raises the flag 100 ns after the stored current times the enabled load exceeds 3 V.
It checks on every clock that the two test loads are never both enabled, that Sdac never
closes without full scale requested, that STIM always has exactly one test load, that
full scale stays requested for three edges after Sdac opens, and that outside a test the
user's controls pass through with no full-scale request. Each case runs a whole test:

| case | expected test_pass |
|---|---|
| working driver | 1 |
| flag high in the first 400 ns of STIM and 100 ns after it | 1 |
| flag stuck low | 0 |
| flag stuck high | 0 |
| flag high outside STIM only | 0 |
| flag rising 1.5 us into the low-load stimulation | 0 |
| driver stores the low code whatever dac_fs says | 0 |
| test loads swapped | 0 |
| S2's drive (p_out) forced low throughout, or for two cycles inside the check window | 0 |
| user toggling store, stim and both loads during the test | 1 |
| test_start pulsed twice more during the test | 1, once |
| test_start held high after the test | no second test |
| reset in the high-load stimulation, then a new test | 1 |
| reset in the first storage, then a test with the flag stuck high | 0 |

The bench also resets with every input unknown and counts unknown outputs. benches/logic.sh
runs it after the phase generator's bench and prints the sums of both benches' failures
and unknown outputs (rows logic_bench and logic_reset). `make selftest_gates` runs the same
bench on the synthesised netlist with the kit's Verilog models, which have no delays; the
pass-through check of store and stim, which reads nets inside rubis_logic, is left out
there. It is run by hand, not by CI.

benches/selftest.sp runs the same test in ngspice at each corner. The synthesised
rubis_logic (scripts/synth_logic.sh: Yosys onto sg13g2_stdcell, the kit's Verilog models
in Icarus, one d_cosim instance) drives the driver's compiled Verilog-A model, with smp on
p_dac and stim on p_out, and the transistor-level test load behind two rubis_ls level
shifters. Kit buffers load every logic input and drive every logic output. The bench's
DAC is the PMOS mirror of benches/sources.inc at 31 uA, switched to 500 uA by dac_fs.
The model takes its default card, the fit at the typical corner, at every corner, with its
logic threshold set to half of vdd_lv; the test load, level shifters, DAC mirror and kit
cells follow the corner. The bench prints test_done and test_pass (rows
selftest_model_done and selftest_model), and beside them the output voltage and flag level
1.5 us into each stimulation. One corner takes about 50 s of CPU. The deck loads
build/model/rubis.osdi itself (pre_osdi), so it fails when the model is not built.

## Clock

The sequencer and the phase generator run on one gated clock, the channel's single clock
gate (sg13g2_lgcp_1 in rtl/rubis_phase.sv, module rubis_clock_gate). In rubis_logic the gate
runs while the user's store or stim is high, test_start is high, a test is running, the
channel is awake or reset is being released, and for 3 clocks after; rubis_phase's own gate
is then left out (parameter OWN_CLOCK_GATE = 0), so that a channel has one gate.
