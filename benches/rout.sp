output resistance: 500 uA stored, electrode stepped 1.4 V, 1.6 V, 1.4 V

.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/rubis_phase_cosim.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* supplies, ramped so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})

* bias and dac source
xbias ibias vdd bench_bias
idac ref 0 pwl(0 0 100n 0 200n 500u)
xdac ref dac vdd bench_dac

* a 0.2 V step moves 500 uA by about 10 nA, 2e-5 of it, so this run solves to 1e-6
.option reltol=1e-6

* electrode steps, 1 us ramps, 10 us plateaus
vout out_src 0 pwl(0 0 100n 1.4 16u 1.4 17u 1.6 27u 1.6 28u 1.4 38u 1.4)
vsout out_src out 0

* the store and stim requests rise 30 clocks (N_WAKE) ahead of the phase they start, so that
* the channel wakes first; the clock runs through each wake
* clock only around each change of phase, 20 MHz, inverted by an ideal source, so it rests high and
* rises 25 ns after each source pulse starts
vclk1 clk1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclk1s clk1s clk1 pulse(0 {vdd_lv} 1.85u 1n 1n 24n 50n 34)
vclk2 clk2 clk1s pulse(0 {vdd_lv} 3.85u 1n 1n 24n 50n 6)
vclk3 clk_in clk2 pulse(0 {vdd_lv} 5.05u 1n 1n 24n 50n 33)
eclk clk 0 vdd_lv clk_in 1

* logic inputs, 1 ns edges, each through a kit buffer; a 1 kohm source resistance on a
* few fF of gate stalls the solver, so the kit cells take the edges directly
vrst rst_n_in 0 pwl(0 0 188n 0 189n {vdd_lv})
vstore store_in 0 pwl(0 0 1.83u 0 1.831u {vdd_lv} 3.83u {vdd_lv} 3.831u 0)
vstim stim_in 0 pwl(0 0 5.03u 0 5.031u {vdd_lv})
xrst rst_n rst_n_in vdd_lv 0 sg13g2_buf_1
xstore store store_in vdd_lv 0 sg13g2_buf_1
xstim stim stim_in vdd_lv 0 sg13g2_buf_1
vtl tl 0 0

xdut vdd vdd_lv 0 out dac ibias clk rst_n store stim tl tl flag rubis

.control
save v(out_src) i(vsout)
tran 200n 38u 6u
let v_out = v(out_src)
let i_out = i(vsout)
set wr_singlescale
set wr_vecnames
wrdata rout.dat v_out i_out
.endc
.end
