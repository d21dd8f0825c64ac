# Logic implementation flow

The driver's logic is placed and routed by the stock OpenROAD-flow-scripts (ORFS) flow on the
ihp-sg13g2 platform, from the RTL under rtl/ to a routed and filled layout. One script,
flow/run.sh, runs the flow and then checks the final layout. It prints the routing violation
count and the worst setup and hold slack at the slow and fast corners, which the `flow` bench
of signoff/rubis.toml holds to the specification's rows (no violation, no negative slack).

![Routed logic with the sleep mode (the run of Results), metal fill hidden](flow.png)

## Running

    make flow                      # into build/flow; NUM_CORES sets the cores (default: nproc)
    make flow-picture              # the same, then doc/flow.png from the final GDS
    signoff sim signoff/rubis.toml flow --corner tt --out build/w_flow

The script runs from the project's root and writes into `$SIGNOFF_DIR` when that is set. It
exits non-zero and prints no figure when a tool, a report or a figure is missing, when the
flow or the final check stops, or when the router's report and its metric disagree. The flow
takes about one minute on two or three cores.

## Flow

| setting | value | reason |
|---|---|---|
| top, sources | `DESIGN_NAME`, `VERILOG_FILES` in flow/config.mk | every rtl/*.sv is read; the top picks its modules |
| front end | Yosys with slang | SystemVerilog as written |
| corners | `CORNERS = slow fast` | repair at both corners, as timed |
| liberty | sg13g2_stdcell slow 1.08 V 125 C, fast 1.32 V -40 C | the platform's corner views |
| die, core | 140 x 140 um, core 20 um inside | the stock power ring needs a core of at least 100 um |
| clock tree | cluster size 8, buffer distance 100 um | the library's fanout limit of 8 binds the tree too |
| after the tree | SDC sourced again, then repair_timing, hold margin 0.1 ns | port budgets move to the tree's mean arrival |
| fill | sg13g2_fill_1 and _2 only, metal fill on | decap cells break rule M1.b beside some cells |
| seed | `OR_SEED = 1` | the detailed router's only seed |

The stages are synthesis, floorplan with the stock power grid, global placement, I/O placement,
resizing, detailed placement, clock tree synthesis with the timing repair above, global route
with its incremental repair, detailed route, fill cells, metal fill and the final GDS merge.
The die size is set by the stock power ring, not by the logic, whose 301 cells after synthesis
(55 flip-flops and one clock gate) take 5022 um2 (50 % of the core).

## Constraints

The clock is 20 MHz (50 ns) with 0.25 ns of setup and 0.1 ns of hold uncertainty for the
chip's tree ahead of the block. Every cell and net delay is derated by 5 %, early and late.
Port budgets count from the mean clock arrival at the block's registers, as the chip's digital
core has a tree of its own.

| ports | driver | load | input or output delay | reason |
|---|---|---|---|---|
| clk, rst_n, store, stim | sg13g2_buf_4 | | 20 ns max, 0.2 ns min | registers of the digital core on the same clock, a long route across the channel array |
| flag (rubis_logic) | sg13g2_inv_1 | | 0 ns for its clock, bound of 50 ns, no hold check | asynchronous, from the flag's down shifter into a synchroniser |
| p_*, tl_* | | 15 fF | 20 ns max, 0 min | level shifter (about 10 fF, under 10 ns) and its switch within the period |
| other outputs | | 15 fF | 20 ns max, 0 min | registered in the digital core after the same route |

The synchronisers of store and stim are timed as synchronous paths, which is the tighter case
for hold.

The channel's registers all run behind one clock gate, sg13g2_lgcp_1, instantiated in the RTL
(rtl/rubis_phase.sv, module rubis_clock_gate). The platform lists the cell as dont_use, which
only keeps synthesis from inferring gates of its own; the instance is kept. Clock tree synthesis
sees clk with the gate as its only sink and builds the tree behind it (55 sinks, 9 buffers), so
the tree sleeps with the registers. OpenSTA times the gate's enable against clk at the gate
(clock-gating check): store and stim reach it through the enable directly, with the 20 ns
input delay.

The top is rubis_logic, the self-test sequencer ahead of the phase generator, so every row of
the table applies.

## Final check

flow/check.tcl reads the final database (6_final.odb, with fill) into OpenROAD. It runs the
detailed router's rule check on the whole layout again, then extracts the routed wires with
the platform's OpenRCX rules. Resistance and capacitance are scaled by 1.11 for the slow corner
and by 0.89 for the fast one, the spread of about 11 % about nominal that the sign-off timing
uses for this kit. Each corner gets its own Liberty and parasitics in one session, the
project's SDC is read with the clock propagated, and the 5 % derate is set again. Recovery and
removal checks on the reset pins are part of the setup and hold figures. The check fails when
`check_setup` finds unconstrained or unclocked paths, or when any slew, capacitance or fanout
limit is broken.

route_violations is the larger of the detailed router's final count (5_route_drc.rpt, which
must equal its metric) and the count on the final layout.

## Results

The flow bench of signoff/rubis.toml (`signoff sim signoff/rubis.toml flow`, two cores) on the
logic with the sleep mode (WAKE, p_wake and the clock gate), commit e72843f, with rubis_logic as
top. The figures are from the routed and extracted layout.

| figure | value | binding path |
|---|---|---|
| route_violations | 0 | |
| setup_slow_ns | 9.185 | tl_lo to tl_lo_o, the self-test's pass-through of the user's test-load request (20 ns in, 20 ns out) |
| hold_slow_ns | 0.201 | test_start into its synchroniser |
| setup_fast_ns | 9.524 | the same pass-through |
| hold_fast_ns | 0.0968 | the clock gate's tail counter, tail[1] into tail[0] |

The gate's own check on the same layout, with the same script's corners and derate and a
report to the gate's enable pin: setup 27.94 ns (slow, from store) and hold 0.324 ns (fast, from
the tail counter).

Before the sleep mode (no clock gate), the clean-clone run of `.ci/run` on commit f1eb6f9 gave
9.154, 0.189, 9.507 and 0.0995 ns with no violation.

An earlier run with rubis_phase alone as top (63 cells, 20 flip-flops) gave 28.616, 0.2015,
29.280 and 0.1069 ns with no violation, the same to the last digit from `make flow` on three
cores and from the script on two.

Not run: the flow's `make lvs`, which fails as installed, and the kit's KLayout DRC deck on the
final GDS. The routing check is the detailed router's own rule engine.

## Tool notes

`adjust_rc` scales the values that `extract_parasitics` found, not the last adjusted ones: a
second call of 0.89/1.11 for the fast corner gave 0.80 of nominal. The fast corner takes 0.89.
