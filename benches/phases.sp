phase logic as kit transistors: reset, one storage of 500 uA and one stimulation into 4 kohm

.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/rubis_phase.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* 10 fF on every node for wiring, as the kit logic's routed nets carry; with 1 fF the solver
* stopped with "timestep too small" on the bench's bias and dac lines where the transistor
* logic woke the channel or began its storage, at a different edge at each corner, and with
* none it stopped in the wake before storage
.option cshunt=1e-14

* supplies, ramped so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})

* bias and dac sources
xbias ibias vdd bench_bias
idac ref 0 pwl(0 0 100n 0 200n 500u)
xdac ref line vdd bench_dac
vsdac line dac 0

* load: 4 kohm to the supply
vsout vdd ltop 0
rload ltop out 4k

* the store and stim requests rise 30 clocks (N_WAKE) ahead of the phase they start, so that
* the channel wakes first; the clock runs through each wake
* clock only around each change of phase, 20 MHz, through a kit inverter, so it rests high and
* rises 25 ns after each source pulse starts
vclk1 clk1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclk2 clk2 clk1 pulse(0 {vdd_lv} 4.45u 1n 1n 24n 50n 34)
vclk3 clk3 clk2 pulse(0 {vdd_lv} 9.05u 1n 1n 24n 50n 6)
vclk4 clk_in clk3 pulse(0 {vdd_lv} 9.75u 1n 1n 24n 50n 33)
xclk clk clk_in vdd_lv 0 sg13g2_inv_1

* idle to 4.4 us, wake and store to 9 us, hold, wake and stim from 9.7 us
vrst rst_n_in 0 pwl(0 0 188n 0 189n {vdd_lv})
vstore store_in 0 pwl(0 0 4.43u 0 4.431u {vdd_lv} 9.03u {vdd_lv} 9.031u 0)
vstim stim_in 0 pwl(0 0 9.73u 0 9.731u {vdd_lv})
xrst rst_n rst_n_in vdd_lv 0 sg13g2_buf_1
xstore store store_in vdd_lv 0 sg13g2_buf_1
xstim stim stim_in vdd_lv 0 sg13g2_buf_1
vtl tl 0 0

xdut vdd vdd_lv 0 out dac ibias clk rst_n store stim tl tl flag rubis

.control
save v(vdd) v(vdd_lv) i(vlv) i(vsdac) i(vsout) v(xdut.xcore.p_smp) v(xdut.xcore.p_bp) v(xdut.xcore.p_dac)
+ v(xdut.xcore.p_out) v(xdut.xcore.p_park) v(xdut.xcore.p_wake)
tran 50n 14.5u
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let smp = v(xdut.xcore.p_smp) gt half
let bp = v(xdut.xcore.p_bp) gt half
let dac = v(xdut.xcore.p_dac) gt half
let sout = v(xdut.xcore.p_out) gt half
let park = v(xdut.xcore.p_park) gt half
let wake = v(xdut.xcore.p_wake) gt half

* switch states in idle, store, hold and stim against the phase table
let errors = 0
meas tran s1 find smp at=4u
meas tran s2 find bp at=4u
meas tran s3 find dac at=4u
meas tran s4 find sout at=4u
meas tran s5 find park at=4u
meas tran s6 find wake at=4u
let errors = errors + (s1 ne 0) + (s2 ne 1) + (s3 ne 0) + (s4 ne 0) + (s5 ne 1) + (s6 ne 0)
meas tran s1 find smp at=8.5u
meas tran s2 find bp at=8.5u
meas tran s3 find dac at=8.5u
meas tran s4 find sout at=8.5u
meas tran s5 find park at=8.5u
meas tran s6 find wake at=8.5u
let errors = errors + (s1 ne 1) + (s2 ne 1) + (s3 ne 1) + (s4 ne 0) + (s5 ne 0) + (s6 ne 1)
meas tran s1 find smp at=9.6u
meas tran s2 find bp at=9.6u
meas tran s3 find dac at=9.6u
meas tran s4 find sout at=9.6u
meas tran s5 find park at=9.6u
meas tran s6 find wake at=9.6u
let errors = errors + (s1 ne 0) + (s2 ne 1) + (s3 ne 0) + (s4 ne 0) + (s5 ne 1) + (s6 ne 0)
meas tran s1 find smp at=14u
meas tran s2 find bp at=14u
meas tran s3 find dac at=14u
meas tran s4 find sout at=14u
meas tran s5 find park at=14u
meas tran s6 find wake at=14u
let errors = errors + (s1 ne 0) + (s2 ne 1) + (s3 ne 0) + (s4 ne 1) + (s5 ne 0) + (s6 ne 1)

* the channel wakes for 30 clocks before s1 and s2 close, and sleeps in hold
* timed from 1 us, after reset: while the supplies ramp, before the logic's reset holds them,
* the shifters' outputs may follow vdd (doc/failures.md)
meas tran t_woken when v(xdut.xcore.p_wake)=half rise=1 from=1u
meas tran t_s1_closed when v(xdut.xcore.p_smp)=half rise=1 from=1u
meas tran t_woken_stim when v(xdut.xcore.p_wake)=half rise=2 from=1u
meas tran t_s2_closed when v(xdut.xcore.p_out)=half rise=1 from=1u
let errors = errors + (t_s1_closed - t_woken lt 1.49u) + (t_s2_closed - t_woken_stim lt 1.49u)

* storage to hold, one clock apart: sbp opens, s1 opens, sdac opens with park on, sbp closes
meas tran t_bp_open when v(xdut.xcore.p_bp)=half fall=1 from=9u
meas tran t_s1_open when v(xdut.xcore.p_smp)=half fall=1 from=9u
meas tran t_dac_open when v(xdut.xcore.p_dac)=half fall=1 from=9u
meas tran t_park_on when v(xdut.xcore.p_park)=half rise=1 from=9u
meas tran t_bp_close when v(xdut.xcore.p_bp)=half rise=1 from=9u
let errors = errors + (t_s1_open - t_bp_open lt 40n) + (t_dac_open - t_s1_open lt 40n)
let errors = errors + (t_bp_close - t_dac_open lt 40n) + (abs(t_park_on - t_dac_open) gt 5n)

* the stored current reaches the load
meas tran i_dac find i(vsdac) at=9.1u
meas tran i_out find i(vsout) at=14.4u
let err_fs_pct = 100 * abs(i_out / i_dac - 1)

* logic and level shifters: leakage with the clock stopped in stim
meas tran i_lv avg i(vlv) from=13.0u to=14.4u
meas tran v_logic avg v(vdd_lv) from=13.0u to=14.4u
let p_lv_nw = -1e9 * v_logic * i_lv
echo "sequence_errors = $&errors"
echo "err_fs_pct = $&err_fs_pct"
echo "p_lv_nw = $&p_lv_nw"
.endc
.end
