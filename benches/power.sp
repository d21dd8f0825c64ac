quiescent power: supply current of the driver in IDLE, STORE and STIM at 500 uA

.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/rubis_phase_cosim.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* supplies; dac, bias and load have their own so that vdd carries the driver alone
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})
vbench vdd_bench 0 pwl(0 0 100n {vdd})

* bias and dac sources
xbias ibias_pin vdd_bench bench_bias
vibias ibias_pin ibias 0
idac ref 0 pwl(0 0 100n 0 200n 500u)
xdac ref dac vdd_bench bench_dac

* load: 4 kohm to the supply
rload vdd_bench out 4k

* the store and stim requests rise 30 clocks (N_WAKE) ahead of the phase they start, so that
* the channel wakes first; the clock runs through each wake
* clock only around each change of phase, 20 MHz, inverted by an ideal source, so it rests high and
* rises 25 ns after each source pulse starts
vclk1 clk1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclk2 clk2 clk1 pulse(0 {vdd_lv} 4.45u 1n 1n 24n 50n 34)
vclk3 clk3 clk2 pulse(0 {vdd_lv} 9.05u 1n 1n 24n 50n 6)
vclk4 clk_in clk3 pulse(0 {vdd_lv} 9.75u 1n 1n 24n 50n 33)
eclk clk 0 vdd_lv clk_in 1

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
save v(vdd) i(vdd) i(vibias) v(xdut.xcore.p_smp) v(xdut.xcore.p_out)
tran 50n 14.5u
* the phases must really happen: a logic that never switches would leave every window idle,
* and these measures then fail the run
meas tran t_s1_closed when v(xdut.xcore.p_smp)=1.5 rise=1
meas tran t_s2_closed when v(xdut.xcore.p_out)=1.5 rise=1
meas tran v_supply avg v(vdd) from=3.0u to=4.3u
meas tran i_idle avg i(vdd) from=3.0u to=4.3u
meas tran i_store avg i(vdd) from=7.5u to=8.8u
meas tran i_stim avg i(vdd) from=13.0u to=14.4u
* the bias current is drawn from the supply too; asleep the channel opens its input
meas tran b_idle avg i(vibias) from=3.0u to=4.3u
meas tran b_store avg i(vibias) from=7.5u to=8.8u
meas tran b_stim avg i(vibias) from=13.0u to=14.4u
let p_idle_uw = 1e6 * v_supply * (b_idle - i_idle)
let p_store_uw = 1e6 * v_supply * (b_store - i_store)
let p_stim_uw = 1e6 * v_supply * (b_stim - i_stim)
let p_uw = p_idle_uw
if p_store_uw > p_uw
  let p_uw = p_store_uw
end
if p_stim_uw > p_uw
  let p_uw = p_stim_uw
end
echo "p_idle_uw = $&p_idle_uw"
echo "p_store_uw = $&p_store_uw"
echo "p_stim_uw = $&p_stim_uw"
echo "p_uw = $&p_uw"
let s1_closed_us = 1e6 * t_s1_closed
let s2_closed_us = 1e6 * t_s2_closed
echo "s1_closed_us = $&s1_closed_us"
echo "s2_closed_us = $&s2_closed_us"
.endc
.end
