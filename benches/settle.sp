storage speed: each code stored for 500 ns, 250 ns and 5 us after the other code was held

.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/rubis_phase_cosim.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* 1 fF on every node for wiring; without it the solver stopped with "timestep too small"
* at a storage edge (tt and ss_cold)
.option cshunt=1e-15

* supplies, ramped so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})

* bias, one source a channel
xbias1 ibias1 vdd bench_bias
xbias2 ibias2 vdd bench_bias
xbias3 ibias3 vdd bench_bias
xbias4 ibias4 vdd bench_bias
xbias5 ibias5 vdd bench_bias
xbias6 ibias6 vdd bench_bias

* dac codes: the other code first, the channel's own from 5.53 us; one reference source a
* dac, since two reference diodes on one source split its current
idac1 ref1 0 pwl(0 0 100n 0 200n 31u 5.53u 31u 5.531u 500u)
idac2 ref2 0 pwl(0 0 100n 0 200n 31u 5.53u 31u 5.531u 500u)
idac3 ref3 0 pwl(0 0 100n 0 200n 500u 5.53u 500u 5.531u 31u)
idac4 ref4 0 pwl(0 0 100n 0 200n 500u 5.53u 500u 5.531u 31u)
idac5 ref5 0 pwl(0 0 100n 0 200n 31u 5.53u 31u 5.531u 500u)
idac6 ref6 0 pwl(0 0 100n 0 200n 500u 5.53u 500u 5.531u 31u)
xdac1 ref1 line1 vdd bench_dac
xdac2 ref2 line2 vdd bench_dac
xdac3 ref3 line3 vdd bench_dac
xdac4 ref4 line4 vdd bench_dac
xdac5 ref5 line5 vdd bench_dac
xdac6 ref6 line6 vdd bench_dac

* stored-current sense
vsdac1 line1 dac1 0
vsdac2 line2 dac2 0
vsdac3 line3 dac3 0
vsdac4 line4 dac4 0
vsdac5 line5 dac5 0
vsdac6 line6 dac6 0

* loads: 4 kohm to vdd
vsout1 vdd l1 0
vsout2 vdd l2 0
vsout3 vdd l3 0
vsout4 vdd l4 0
vsout5 vdd l5 0
vsout6 vdd l6 0
rload1 l1 out1 4k
rload2 l2 out2 4k
rload3 l3 out3 4k
rload4 l4 out4 4k
rload5 l5 out5 4k
rload6 l6 out6 4k

* clocks stopped in every steady phase, one gated clock for each length of storage,
* inverted by ideal sources; each rests high and rises 25 ns after its source pulse starts
vclkl1 clkl1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclkl1s clkl1s clkl1 pulse(0 {vdd_lv} 1.85u 1n 1n 24n 50n 34)
vclkl2 clkl2 clkl1s pulse(0 {vdd_lv} 5.35u 1n 1n 24n 50n 6)
vclkl3 clkl3 clkl2 pulse(0 {vdd_lv} 6.05u 1n 1n 24n 50n 34)
vclkl4 clkl4 clkl3 pulse(0 {vdd_lv} 12.65u 1n 1n 24n 50n 6)
vclkl5 clkl5 clkl4 pulse(0 {vdd_lv} 13.05u 1n 1n 24n 50n 33)
vclkl6 clkl_in clkl5 pulse(0 {vdd_lv} 18.05u 1n 1n 24n 50n 3)
eclkl clk_long 0 vdd_lv clkl_in 1
vclks1 clks1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclks1s clks1s clks1 pulse(0 {vdd_lv} 1.85u 1n 1n 24n 50n 34)
vclks2 clks2 clks1s pulse(0 {vdd_lv} 5.35u 1n 1n 24n 50n 6)
vclks3 clks3 clks2 pulse(0 {vdd_lv} 9.05u 1n 1n 24n 50n 34)
vclks4 clks4 clks3 pulse(0 {vdd_lv} 11.05u 1n 1n 24n 50n 6)
vclks5 clks5 clks4 pulse(0 {vdd_lv} 13.05u 1n 1n 24n 50n 33)
vclks6 clks_in clks5 pulse(0 {vdd_lv} 18.05u 1n 1n 24n 50n 3)
eclks clk_short 0 vdd_lv clks_in 1
vclkq1 clkq1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclkq1s clkq1s clkq1 pulse(0 {vdd_lv} 1.85u 1n 1n 24n 50n 34)
vclkq2 clkq2 clkq1s pulse(0 {vdd_lv} 5.35u 1n 1n 24n 50n 6)
vclkq3 clkq3 clkq2 pulse(0 {vdd_lv} 9.55u 1n 1n 24n 50n 41)
vclkq4 clkq4 clkq3 pulse(0 {vdd_lv} 13.05u 1n 1n 24n 50n 33)
vclkq5 clkq_in clkq4 pulse(0 {vdd_lv} 18.05u 1n 1n 24n 50n 3)
eclkq clk_250ns 0 vdd_lv clkq_in 1

* logic inputs, 1 ns edges, each through a kit buffer; a 1 kohm source resistance on a
* few fF of gate stalls the solver, so the kit cells take the edges directly: a store of the
* other code, then 5 us (long), 500 ns (short) or 250 ns of the own code, each store
* request 30 clocks (N_WAKE) ahead of its storage so that the channel wakes first. The 250 ns
* storage starts as the short one ends, so that one burst of the clock serves both
vrst rst_n_in 0 pwl(0 0 188n 0 189n {vdd_lv})
vstore_long store_long_in 0 pwl(0 0 1.83u 0 1.831u {vdd_lv} 5.33u {vdd_lv} 5.331u 0 6.03u 0 6.031u {vdd_lv} 12.63u {vdd_lv} 12.631u 0)
vstore_short store_short_in 0 pwl(0 0 1.83u 0 1.831u {vdd_lv} 5.33u {vdd_lv} 5.331u 0 9.03u 0 9.031u {vdd_lv} 11.03u {vdd_lv} 11.031u 0)
vstore_250ns store_250ns_in 0 pwl(0 0 1.83u 0 1.831u {vdd_lv} 5.33u {vdd_lv} 5.331u 0 9.53u 0 9.531u {vdd_lv} 11.28u {vdd_lv} 11.281u 0)
vstim stim_in 0 pwl(0 0 13.03u 0 13.031u {vdd_lv} 18.03u {vdd_lv} 18.031u 0)
xrst rst_n rst_n_in vdd_lv 0 sg13g2_buf_1
xstore_long store_long store_long_in vdd_lv 0 sg13g2_buf_1
xstore_short store_short store_short_in vdd_lv 0 sg13g2_buf_1
xstore_250ns store_250ns store_250ns_in vdd_lv 0 sg13g2_buf_1
xstim stim stim_in vdd_lv 0 sg13g2_buf_1
vtl tl 0 0

* the six channels' phase logic runs event-driven in one icarus simulation
xfs_short vdd vdd_lv 0 out1 dac1 ibias1 tl tl flag1 lv_smp1 lv_bp1 lv_dac1 lv_out1 lv_park1 lv_wake1 rubis_core
xfs_long vdd vdd_lv 0 out2 dac2 ibias2 tl tl flag2 lv_smp2 lv_bp2 lv_dac2 lv_out2 lv_park2 lv_wake2 rubis_core
xlow_short vdd vdd_lv 0 out3 dac3 ibias3 tl tl flag3 lv_smp3 lv_bp3 lv_dac3 lv_out3 lv_park3 lv_wake3 rubis_core
xlow_long vdd vdd_lv 0 out4 dac4 ibias4 tl tl flag4 lv_smp4 lv_bp4 lv_dac4 lv_out4 lv_park4 lv_wake4 rubis_core
xfs_250ns vdd vdd_lv 0 out5 dac5 ibias5 tl tl flag5 lv_smp5 lv_bp5 lv_dac5 lv_out5 lv_park5 lv_wake5 rubis_core
xlow_250ns vdd vdd_lv 0 out6 dac6 ibias6 tl tl flag6 lv_smp6 lv_bp6 lv_dac6 lv_out6 lv_park6 lv_wake6 rubis_core
xlogic clk_short rst_n store_short stim lv_smp1 lv_bp1 lv_dac1 lv_out1 lv_park1 lv_wake1
+ clk_long rst_n store_long stim lv_smp2 lv_bp2 lv_dac2 lv_out2 lv_park2 lv_wake2
+ clk_short rst_n store_short stim lv_smp3 lv_bp3 lv_dac3 lv_out3 lv_park3 lv_wake3
+ clk_long rst_n store_long stim lv_smp4 lv_bp4 lv_dac4 lv_out4 lv_park4 lv_wake4
+ clk_250ns rst_n store_250ns stim lv_smp5 lv_bp5 lv_dac5 lv_out5 lv_park5 lv_wake5
+ clk_250ns rst_n store_250ns stim lv_smp6 lv_bp6 lv_dac6 lv_out6 lv_park6 lv_wake6 vdd_lv 0 rubis_phase_x6

.control
save v(stim) i(vsout1) i(vsout2) i(vsout3) i(vsout4) i(vsout5) i(vsout6)
+ i(vsdac1) i(vsdac2) i(vsdac3) i(vsdac4) i(vsdac5) i(vsdac6)
+ v(xfs_short.p_smp) v(xfs_long.p_smp) v(xlow_short.p_smp) v(xlow_long.p_smp) v(xfs_250ns.p_smp) v(xlow_250ns.p_smp)
tran 200n 18.5u
let i_fs_short = i(vsout1)
let i_fs_long = i(vsout2)
let i_low_short = i(vsout3)
let i_low_long = i(vsout4)
let i_fs_250ns = i(vsout5)
let i_low_250ns = i(vsout6)
let i_dac_fs_short = i(vsdac1)
let i_dac_fs_long = i(vsdac2)
let i_dac_low_short = i(vsdac3)
let i_dac_low_long = i(vsdac4)
let i_dac_fs_250ns = i(vsdac5)
let i_dac_low_250ns = i(vsdac6)
let s1_fs_short = v(xfs_short.p_smp)
let s1_fs_long = v(xfs_long.p_smp)
let s1_low_short = v(xlow_short.p_smp)
let s1_low_long = v(xlow_long.p_smp)
let s1_fs_250ns = v(xfs_250ns.p_smp)
let s1_low_250ns = v(xlow_250ns.p_smp)
let stim = v(stim)
set wr_singlescale
set wr_vecnames
wrdata settle.dat i_fs_short i_fs_long i_low_short i_low_long i_fs_250ns i_low_250ns
+ i_dac_fs_short i_dac_fs_long i_dac_low_short i_dac_low_long i_dac_fs_250ns i_dac_low_250ns
+ s1_fs_short s1_fs_long s1_low_short s1_low_long s1_fs_250ns s1_low_250ns stim
.endc
.end
