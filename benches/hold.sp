droop: both codes held for 1 ms with the line free, then 100 us of stimulation into 2 kohm + 65 nF

.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/rubis_phase_cosim.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* 1 fF on every node for wiring; without it the solver stopped with "timestep too small"
* at the first storage edge at ss_cold
.option cshunt=1e-15

.param t_store=1.83u t_store_len=2u t_stim=1004.03u t_stim_len=101.5u
.param t_stim_end={t_stim+t_stim_len}

* supplies, ramped so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})

* bias and dac sources
xbias_fs ibias_fs vdd bench_bias
xbias_low ibias_low vdd bench_bias
idac_fs ref_fs 0 pwl(0 0 100n 0 200n 500u)
idac_low ref_low 0 pwl(0 0 100n 0 200n 31u)
xdac_fs ref_fs line_fs vdd bench_dac
xdac_low ref_low line_low vdd bench_dac
vsdac_fs line_fs dac_fs 0
vsdac_low line_low dac_low 0

* loads: 2 kohm + 65 nF to vdd; 100 Mohm of electrode leakage gives out a dc path
vsout_fs vdd ltop_fs 0
rload_fs ltop_fs lmid_fs 2k
cload_fs lmid_fs out_fs 65n
rleak_fs lmid_fs out_fs 100meg
vsout_low vdd ltop_low 0
rload_low ltop_low lmid_low 2k
cload_low lmid_low out_low 65n
rleak_low lmid_low out_low 100meg

* the store and stim requests rise 30 clocks (N_WAKE) ahead of the phase they start, so that
* the channel wakes first; the clock runs through each wake
* clock only around each change of phase, 20 MHz, inverted by an ideal source, so it rests high and
* rises 25 ns after each source pulse starts
vclk1 clk1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclk1s clk1s clk1 pulse(0 {vdd_lv} 1.85u 1n 1n 24n 50n 34)
vclk2 clk2 clk1s pulse(0 {vdd_lv} 3.85u 1n 1n 24n 50n 6)
vclk3 clk3 clk2 pulse(0 {vdd_lv} 1004.05u 1n 1n 24n 50n 33)
vclk4 clk_in clk3 pulse(0 {vdd_lv} 1105.55u 1n 1n 24n 50n 3)
eclk clk 0 vdd_lv clk_in 1

* logic inputs, 1 ns edges, each through a kit buffer; a 1 kohm source resistance on a
* few fF of gate stalls the solver, so the kit cells take the edges directly
vrst rst_n_in 0 pwl(0 0 187n 0 188n {vdd_lv})
vstore store_in 0 pwl(0 0 {t_store} 0 {t_store+1n} {vdd_lv} {t_store+t_store_len} {vdd_lv} {t_store+t_store_len+1n} 0)
vstim stim_in 0 pwl(0 0 {t_stim} 0 {t_stim+1n} {vdd_lv} {t_stim_end} {vdd_lv} {t_stim_end+1n} 0)
xrst rst_n rst_n_in vdd_lv 0 sg13g2_buf_1
xstore store store_in vdd_lv 0 sg13g2_buf_1
xstim stim stim_in vdd_lv 0 sg13g2_buf_1
vtl tl 0 0

* the two channels' phase logic runs event-driven in one icarus simulation
xfs vdd vdd_lv 0 out_fs dac_fs ibias_fs tl tl flag_fs lv_smp_fs lv_bp_fs lv_dac_fs lv_out_fs lv_park_fs lv_wake_fs rubis_core
xlow vdd vdd_lv 0 out_low dac_low ibias_low tl tl flag_low lv_smp_low lv_bp_low lv_dac_low lv_out_low lv_park_low lv_wake_low rubis_core
xlogic clk rst_n store stim lv_smp_fs lv_bp_fs lv_dac_fs lv_out_fs lv_park_fs lv_wake_fs
+ clk rst_n store stim lv_smp_low lv_bp_low lv_dac_low lv_out_low lv_park_low lv_wake_low vdd_lv 0 rubis_phase_x2

.control
save v(store) v(stim) v(xfs.p_smp) v(xlow.p_smp) i(vsout_fs) i(vsout_low) i(vsdac_fs) i(vsdac_low)
tran 100n 1106.5u 0 1u
let i_dac_fs = i(vsdac_fs)
let i_out_fs = i(vsout_fs)
let i_dac_low = i(vsdac_low)
let i_out_low = i(vsout_low)
let store = v(store)
let stim = v(stim)
let s1_fs = v(xfs.p_smp)
let s1_low = v(xlow.p_smp)
set wr_singlescale
set wr_vecnames
wrdata copy.dat i_dac_fs i_out_fs i_dac_low i_out_low s1_fs s1_low stim
.endc
.end
