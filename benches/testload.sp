production test loads: full scale into the 3 kohm load (flag low), then into the 12 kohm load (flag high)

.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/rubis_phase_cosim.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* supplies, ramped so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})

* bias and dac sources
xbias ibias vdd bench_bias
idac ref 0 pwl(0 0 100n 0 200n 500u)
xdac ref dac vdd bench_dac

* electrode: only the test loads and 20 pF of wiring
cout out 0 20p

* the store and stim requests rise 30 clocks (N_WAKE) ahead of the phase they start, so that
* the channel wakes first; the clock runs through each wake
* clock only around each change of phase, 20 MHz, inverted by an ideal source, so it rests high and
* rises 25 ns after each source pulse starts
vclk1 clk1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclk1s clk1s clk1 pulse(0 {vdd_lv} 1.85u 1n 1n 24n 50n 34)
vclk2 clk2 clk1s pulse(0 {vdd_lv} 3.85u 1n 1n 24n 50n 6)
vclk3 clk3 clk2 pulse(0 {vdd_lv} 5.05u 1n 1n 24n 50n 33)
vclk4 clk4 clk3 pulse(0 {vdd_lv} 10.05u 1n 1n 24n 50n 3)
vclk5 clk5 clk4 pulse(0 {vdd_lv} 10.35u 1n 1n 24n 50n 34)
vclk6 clk6 clk5 pulse(0 {vdd_lv} 12.55u 1n 1n 24n 50n 6)
vclk7 clk7 clk6 pulse(0 {vdd_lv} 14.05u 1n 1n 24n 50n 33)
vclk8 clk_in clk7 pulse(0 {vdd_lv} 19.05u 1n 1n 24n 50n 3)
eclk clk 0 vdd_lv clk_in 1

* store, stimulate into the low load; store again, stimulate into the high load
vrst rst_n_in 0 pwl(0 0 188n 0 189n {vdd_lv})
vstore store_in 0 pwl(0 0 1.83u 0 1.831u {vdd_lv} 3.83u {vdd_lv} 3.831u 0 10.33u 0 10.331u {vdd_lv} 12.53u {vdd_lv} 12.531u 0)
vstim stim_in 0 pwl(0 0 5.03u 0 5.031u {vdd_lv} 10.03u {vdd_lv} 10.031u 0 14.03u 0 14.031u {vdd_lv} 19.03u {vdd_lv} 19.031u 0)
vtl_lo tl_lo_in 0 pwl(0 0 4.53u 0 4.531u {vdd_lv} 10.53u {vdd_lv} 10.531u 0)
vtl_hi tl_hi_in 0 pwl(0 0 13.53u 0 13.531u {vdd_lv} 19.53u {vdd_lv} 19.531u 0)
xrst rst_n rst_n_in vdd_lv 0 sg13g2_buf_1
xstore store store_in vdd_lv 0 sg13g2_buf_1
xstim stim stim_in vdd_lv 0 sg13g2_buf_1
xtl_lo tl_lo tl_lo_in vdd_lv 0 sg13g2_buf_1
xtl_hi tl_hi tl_hi_in vdd_lv 0 sg13g2_buf_1

xdut vdd vdd_lv 0 out dac ibias clk rst_n store stim tl_lo tl_hi flag rubis

.control
save v(out) v(flag) v(vdd_lv)
tran 50n 20u
meas tran out_lo_v find v(out) at=9.9u
meas tran out_hi_v find v(out) at=18.9u
meas tran flag_lo_v find v(flag) at=9.9u
meas tran flag_hi_v find v(flag) at=18.9u
meas tran v_logic find v(vdd_lv) at=9.9u
let flag_lo = 0
if flag_lo_v > v_logic / 2
  let flag_lo = 1
end
let flag_hi = 0
if flag_hi_v > v_logic / 2
  let flag_hi = 1
end
echo "out_lo_v = $&out_lo_v"
echo "out_hi_v = $&out_hi_v"
echo "flag_lo = $&flag_lo"
echo "flag_hi = $&flag_hi"
.endc
.end
