droop: 31 uA held 1 ms in the whole channel with the electrode at 0.3 V, 1.5 V and vdd, against a twin stimulated right after its store

* the store cell is held by the drawn cascode and OTA in rubis_core, phase logic event-driven.
* rubis.toml supplies every cell and drops these copies; rubis_store.toml supplies only the
* extracted store cell, so the others come from their schematics here
.include $ROOT/build/cells/rubis_ls.spice
.include $ROOT/build/cells/rubis_vdn.spice
.include $ROOT/build/cells/rubis_ota.spice
.include $ROOT/build/cells/rubis_cascode.spice
.include $ROOT/build/cells/rubis_flag.spice
.include $ROOT/build/cells/rubis_testload.spice
.include $ROOT/build/cells/rubis_trickle.spice
.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/rubis_phase_cosim.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* 1 fF on every node for wiring; without it the solver stopped with "timestep too small"
* at the first storage edge at ss_cold
.option cshunt=1e-15

.param t_store=1.83u t_store_len=2u t_stim=5.03u t_hold=1m

* supplies, ramped so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})

* bias and dac sources, one of each a channel; the line is left free after the store, as in
* the hold bench. Only the low code is held: its overdrive is the smaller, so the same charge
* on g moves its current the most
xbias1 ibias1 vdd bench_bias
xbias2 ibias2 vdd bench_bias
xbias3 ibias3 vdd bench_bias
xbias4 ibias4 vdd bench_bias
idac1 ref1 0 pwl(0 0 100n 0 200n 31u)
idac2 ref2 0 pwl(0 0 100n 0 200n 31u)
idac3 ref3 0 pwl(0 0 100n 0 200n 31u)
idac4 ref4 0 pwl(0 0 100n 0 200n 31u)
xdac1 ref1 dac1 vdd bench_dac
xdac2 ref2 dac2 vdd bench_dac
xdac3 ref3 dac3 vdd bench_dac
xdac4 ref4 dac4 vdd bench_dac

* electrodes. In hold x floats (vc parked, S2 and Sdac open) where the leakage of M3, S2 and
* Sdac balances, so the electrode acts through S2. Each is back at 1.5 V 5 us before its
* stimulation, and every current is read into 1.5 V
vout15 out15 0 pwl(0 0 100n 1.5)
vout03 out03 0 pwl(0 0 100n 0.3 {t_stim+t_hold-10u} 0.3 {t_stim+t_hold-5u} 1.5)
voutdd outdd 0 pwl(0 0 100n {vdd} {t_stim+t_hold-10u} {vdd} {t_stim+t_hold-5u} 1.5)
vsout1 out15 out1 0
vsout2 out03 out2 0
vsout3 out15 out3 0
vsout4 outdd out4 0

* the store and stim requests rise 30 clocks (N_WAKE) ahead of the phase they start, so that
* the channel wakes first; the clock runs through each wake
* clock only around each change of phase, 20 MHz, inverted by an ideal source, so it rests high and
* rises 25 ns after each source pulse starts
vclk1 clk1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclk1s clk1s clk1 pulse(0 {vdd_lv} 1.85u 1n 1n 24n 50n 34)
vclk2 clk2 clk1s pulse(0 {vdd_lv} 3.85u 1n 1n 24n 50n 6)
vclk3 clk3 clk2 pulse(0 {vdd_lv} {t_stim+20n} 1n 1n 24n 50n 33)
vclk4 clk_in clk3 pulse(0 {vdd_lv} {t_stim+t_hold+20n} 1n 1n 24n 50n 33)
eclk clk 0 vdd_lv clk_in 1

* logic inputs, 1 ns edges, each through a kit buffer; a 1 kohm source resistance on a
* few fF of gate stalls the solver, so the kit cells take the edges directly. The twin is
* stimulated at once, the others after 1 ms of hold; no stimulation ends within the run,
* since each current is read 10 us after S2 closes
vrst rst_n_in 0 pwl(0 0 187n 0 188n {vdd_lv})
vstore store_in 0 pwl(0 0 {t_store} 0 {t_store+1n} {vdd_lv} {t_store+t_store_len} {vdd_lv} {t_store+t_store_len+1n} 0)
vstim_now stim_now_in 0 pwl(0 0 {t_stim} 0 {t_stim+1n} {vdd_lv})
vstim_late stim_late_in 0 pwl(0 0 {t_stim+t_hold} 0 {t_stim+t_hold+1n} {vdd_lv})
xrst rst_n rst_n_in vdd_lv 0 sg13g2_buf_1
xstore store store_in vdd_lv 0 sg13g2_buf_1
xstim_now stim_now stim_now_in vdd_lv 0 sg13g2_buf_1
xstim_late stim_late stim_late_in vdd_lv 0 sg13g2_buf_1
vtl tl 0 0

* twin; electrode at 0.3 V, 1.5 V and vdd in hold
xc1 vdd vdd_lv 0 out1 dac1 ibias1 tl tl flag1 lv_smp1 lv_bp1 lv_dac1 lv_out1 lv_park1 lv_wake1 rubis_core
xc2 vdd vdd_lv 0 out2 dac2 ibias2 tl tl flag2 lv_smp2 lv_bp2 lv_dac2 lv_out2 lv_park2 lv_wake2 rubis_core
xc3 vdd vdd_lv 0 out3 dac3 ibias3 tl tl flag3 lv_smp3 lv_bp3 lv_dac3 lv_out3 lv_park3 lv_wake3 rubis_core
xc4 vdd vdd_lv 0 out4 dac4 ibias4 tl tl flag4 lv_smp4 lv_bp4 lv_dac4 lv_out4 lv_park4 lv_wake4 rubis_core
xlogic clk rst_n store stim_now lv_smp1 lv_bp1 lv_dac1 lv_out1 lv_park1 lv_wake1
+ clk rst_n store stim_late lv_smp2 lv_bp2 lv_dac2 lv_out2 lv_park2 lv_wake2
+ clk rst_n store stim_late lv_smp3 lv_bp3 lv_dac3 lv_out3 lv_park3 lv_wake3
+ clk rst_n store stim_late lv_smp4 lv_bp4 lv_dac4 lv_out4 lv_park4 lv_wake4 vdd_lv 0 rubis_phase_x4

.control
save i(vsout1) i(vsout2) i(vsout3) i(vsout4)
+ v(xc1.p_out) v(xc2.p_out) v(xc3.p_out) v(xc4.p_out) v(xc2.x) v(xc3.x) v(xc4.x)
tran 100n 1018u 0 2u
let i_low_twin = i(vsout1)
let i_low_out03 = i(vsout2)
let i_low_out15 = i(vsout3)
let i_low_outvdd = i(vsout4)
let s2_low_twin = v(xc1.p_out)
let s2_low_out03 = v(xc2.p_out)
let s2_low_out15 = v(xc3.p_out)
let s2_low_outvdd = v(xc4.p_out)
let x_low_out03 = v(xc2.x)
let x_low_out15 = v(xc3.x)
let x_low_outvdd = v(xc4.x)
set wr_singlescale
set wr_vecnames
wrdata droop.dat i_low_twin i_low_out03 i_low_out15 i_low_outvdd
+ s2_low_twin s2_low_out03 s2_low_out15 s2_low_outvdd x_low_out03 x_low_out15 x_low_outvdd
.endc
.end
