sleep power: a channel with its phase logic as kit transistors, clock running at 20 MHz

.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/rubis_phase.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* the channel's supplies; the bench's clock, inputs, dac and load have their own
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})
vbench vdd_bench 0 pwl(0 0 100n {vdd})
vbenchlv vdd_bench_lv 0 pwl(0 0 100n {vdd_lv})

* the channel's 1 uA of bias, counted as drawn from vdd
xbias ibias_pin vdd_bench bench_bias
vibias ibias_pin ibias 0
cbias ibias_pin 0 100f

* 500 uA from the dac; load 4 kohm to the supply
idac ref 0 pwl(0 0 100n 0 200n 500u)
xdac ref dac vdd_bench bench_dac
rload vdd_bench out 4k

* the array's clock runs throughout, through a kit inverter on the bench's logic supply
vclk clk_in 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n)
xclk clk clk_in vdd_bench_lv 0 sg13g2_inv_1

* reset, idle to 6 us, store 6 to 9.5 us (wake and 2 us of storage), hold to the end
vrst rst_n_in 0 pwl(0 0 188n 0 189n {vdd_lv})
vstore store_in 0 pwl(0 0 5.93u 0 5.931u {vdd_lv} 9.43u {vdd_lv} 9.431u 0)
xrst rst_n rst_n_in vdd_bench_lv 0 sg13g2_buf_1
xstore store store_in vdd_bench_lv 0 sg13g2_buf_1
vstim stim 0 0
vtl tl 0 0

xdut vdd vdd_lv 0 out dac ibias clk rst_n store stim tl tl flag rubis

.control
save v(vdd) v(vdd_lv) i(vdd) i(vlv) i(vibias) v(xdut.xcore.p_smp) v(xdut.xcore.p_wake)
tran 50n 14u
* the channel must really store and sleep: these measures fail the run otherwise
meas tran t_s1_closed when v(xdut.xcore.p_smp)=1.5 rise=1
meas tran t_woken when v(xdut.xcore.p_wake)=1.5 rise=1
meas tran t_asleep when v(xdut.xcore.p_wake)=1.5 fall=1
meas tran v_supply avg v(vdd) from=3.5u to=5.5u
meas tran v_logic avg v(vdd_lv) from=3.5u to=5.5u
meas tran i_idle avg i(vdd) from=3.5u to=5.5u
meas tran i_idle_lv avg i(vlv) from=3.5u to=5.5u
meas tran i_idle_bias avg i(vibias) from=3.5u to=5.5u
meas tran i_hold avg i(vdd) from=11.5u to=13.5u
meas tran i_hold_lv avg i(vlv) from=11.5u to=13.5u
meas tran i_hold_bias avg i(vibias) from=11.5u to=13.5u
let p_idle_uw = 1e6 * (v_supply * (i_idle_bias - i_idle) - v_logic * i_idle_lv)
let p_hold_uw = 1e6 * (v_supply * (i_hold_bias - i_hold) - v_logic * i_hold_lv)
let p_idle_logic_uw = -1e6 * v_logic * i_idle_lv
let p_hold_logic_uw = -1e6 * v_logic * i_hold_lv
let p_hold_bias_uw = 1e6 * v_supply * i_hold_bias
let woken_us = 1e6 * t_woken
let asleep_us = 1e6 * t_asleep
let s1_closed_us = 1e6 * t_s1_closed
echo "p_idle_uw = $&p_idle_uw"
echo "p_hold_uw = $&p_hold_uw"
echo "p_idle_logic_uw = $&p_idle_logic_uw"
echo "p_hold_logic_uw = $&p_hold_logic_uw"
echo "p_hold_bias_uw = $&p_hold_bias_uw"
echo "woken_us = $&woken_us"
echo "s1_closed_us = $&s1_closed_us"
echo "asleep_us = $&asleep_us"
.endc
.end
