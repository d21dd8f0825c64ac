compliance: stored current while the output is swept from 1.5 V to 0 V, both codes, slow and at the electrode's slew, each against a twin held at 1.5 V

.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/rubis_phase_cosim.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* 1 fF on every node for wiring; without it ss_cold stopped the solver at the first storage edge
.option cshunt=1e-15

* supplies, ramped so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})

* bias and dac sources, one of each a channel; each code's twin stores from its own dac at
* the same time as the swept channels, and its held current is the reference at every instant
xbias_fs ibias_fs vdd bench_bias
xbias_fs_fast ibias_fs_fast vdd bench_bias
xbias_fs_twin ibias_fs_twin vdd bench_bias
xbias_low ibias_low vdd bench_bias
xbias_low_fast ibias_low_fast vdd bench_bias
xbias_low_twin ibias_low_twin vdd bench_bias
idac_fs ref_fs 0 pwl(0 0 100n 0 200n 500u)
idac_fs_fast ref_fs_fast 0 pwl(0 0 100n 0 200n 500u)
idac_fs_twin ref_fs_twin 0 pwl(0 0 100n 0 200n 500u)
idac_low ref_low 0 pwl(0 0 100n 0 200n 31u)
idac_low_fast ref_low_fast 0 pwl(0 0 100n 0 200n 31u)
idac_low_twin ref_low_twin 0 pwl(0 0 100n 0 200n 31u)
xdac_fs ref_fs dac_fs vdd bench_dac
xdac_fs_fast ref_fs_fast dac_fs_fast vdd bench_dac
xdac_fs_twin ref_fs_twin dac_fs_twin vdd bench_dac
xdac_low ref_low dac_low vdd bench_dac
xdac_low_fast ref_low_fast dac_low_fast vdd bench_dac
xdac_low_twin ref_low_twin dac_low_twin vdd bench_dac

* electrode forced from 1.5 V down to 0 V. Slow: 25 mV/us down to 0.45 V, then 2.5 mV/us
* through the knee, where a faster ramp outruns the loop and loses current before vc reaches
* its swing. Fast: 7.7 mV/us all the way, the slew of 500 uA into the 65 nF electrode
* (31 uA slews it at only 0.48 mV/us, so there the fast sweep is a bound). Twins: 1.5 V
vout out_src 0 pwl(0 0 100n 1.5 7u 1.5 49u 0.45 229u 0)
vfast fast_src 0 pwl(0 0 100n 1.5 7u 1.5 202u 0)
vtwin twin_src 0 pwl(0 0 100n 1.5)
vsout_fs out_src out_fs 0
vsout_low out_src out_low 0
vsfast_fs fast_src out_fs_fast 0
vsfast_low fast_src out_low_fast 0
vstwin_fs twin_src out_fs_twin 0
vstwin_low twin_src out_low_twin 0

* storage from reset on, so that stimulation starts about 2 us before the sweep as it did
* without the wake
* the store and stim requests rise 30 clocks (N_WAKE) ahead of the phase they start, so that
* the channel wakes first; the clock runs through each wake
* clock only around each change of phase, 20 MHz, inverted by an ideal source, so it rests high and
* rises 25 ns after each source pulse starts
vclk1 clk1s 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 37)
vclk2 clk2 clk1s pulse(0 {vdd_lv} 2.35u 1n 1n 24n 50n 6)
vclk3 clk3 clk2 pulse(0 {vdd_lv} 3.55u 1n 1n 24n 50n 33)
vclk4 clk_in clk3 pulse(0 {vdd_lv} 229.05u 1n 1n 24n 50n 3)
eclk clk 0 vdd_lv clk_in 1

* logic inputs, 1 ns edges, each through a kit buffer; a 1 kohm source resistance on a
* few fF of gate stalls the solver, so the kit cells take the edges directly
vrst rst_n_in 0 pwl(0 0 188n 0 189n {vdd_lv})
vstore store_in 0 pwl(0 0 0.33u 0 0.331u {vdd_lv} 2.33u {vdd_lv} 2.331u 0)
vstim stim_in 0 pwl(0 0 3.53u 0 3.531u {vdd_lv} 229.03u {vdd_lv} 229.031u 0)
xrst rst_n rst_n_in vdd_lv 0 sg13g2_buf_1
xstore store store_in vdd_lv 0 sg13g2_buf_1
xstim stim stim_in vdd_lv 0 sg13g2_buf_1
vtl tl 0 0

* six channels, each with its own phase generator as on the chip (one kit buffer into each
* level shifter), all in one icarus simulation on the same clock and inputs
xfs vdd vdd_lv 0 out_fs dac_fs ibias_fs tl tl flag_fs
+ lv_smp_fs lv_bp_fs lv_dac_fs lv_out_fs lv_park_fs lv_wake_fs rubis_core
xfs_fast vdd vdd_lv 0 out_fs_fast dac_fs_fast ibias_fs_fast tl tl flag_fs_fast
+ lv_smp_fs_fast lv_bp_fs_fast lv_dac_fs_fast lv_out_fs_fast lv_park_fs_fast lv_wake_fs_fast rubis_core
xfs_twin vdd vdd_lv 0 out_fs_twin dac_fs_twin ibias_fs_twin tl tl flag_fs_twin
+ lv_smp_fs_twin lv_bp_fs_twin lv_dac_fs_twin lv_out_fs_twin lv_park_fs_twin lv_wake_fs_twin rubis_core
xlow vdd vdd_lv 0 out_low dac_low ibias_low tl tl flag_low
+ lv_smp_low lv_bp_low lv_dac_low lv_out_low lv_park_low lv_wake_low rubis_core
xlow_fast vdd vdd_lv 0 out_low_fast dac_low_fast ibias_low_fast tl tl flag_low_fast
+ lv_smp_low_fast lv_bp_low_fast lv_dac_low_fast lv_out_low_fast lv_park_low_fast lv_wake_low_fast rubis_core
xlow_twin vdd vdd_lv 0 out_low_twin dac_low_twin ibias_low_twin tl tl flag_low_twin
+ lv_smp_low_twin lv_bp_low_twin lv_dac_low_twin lv_out_low_twin lv_park_low_twin lv_wake_low_twin rubis_core
xlogic clk rst_n store stim lv_smp_fs lv_bp_fs lv_dac_fs lv_out_fs lv_park_fs lv_wake_fs
+ clk rst_n store stim lv_smp_fs_fast lv_bp_fs_fast lv_dac_fs_fast lv_out_fs_fast lv_park_fs_fast lv_wake_fs_fast
+ clk rst_n store stim lv_smp_fs_twin lv_bp_fs_twin lv_dac_fs_twin lv_out_fs_twin lv_park_fs_twin lv_wake_fs_twin
+ clk rst_n store stim lv_smp_low lv_bp_low lv_dac_low lv_out_low lv_park_low lv_wake_low
+ clk rst_n store stim lv_smp_low_fast lv_bp_low_fast lv_dac_low_fast lv_out_low_fast lv_park_low_fast lv_wake_low_fast
+ clk rst_n store stim lv_smp_low_twin lv_bp_low_twin lv_dac_low_twin lv_out_low_twin lv_park_low_twin lv_wake_low_twin
+ vdd_lv 0 rubis_phase_x6

.control
save v(out_src) v(fast_src) i(vsout_fs) i(vsout_low) i(vsfast_fs) i(vsfast_low) i(vstwin_fs) i(vstwin_low)
+ v(flag_fs) v(flag_low) v(flag_fs_fast) v(flag_low_fast) v(flag_fs_twin) v(flag_low_twin)
+ v(xfs.vc) v(xlow.vc) v(xfs_fast.vc) v(xlow_fast.vc)
tran 100n 229u 6u 400n
set wr_singlescale
set wr_vecnames
let v_out = v(out_src)
let i_out = i(vsout_fs)
let i_twin = i(vstwin_fs)
let flag = v(flag_fs)
let flag_twin = v(flag_fs_twin)
let vc = v(xfs.vc)
wrdata compliance_fs.dat v_out i_out i_twin flag flag_twin vc
let i_out = i(vsout_low)
let i_twin = i(vstwin_low)
let flag = v(flag_low)
let flag_twin = v(flag_low_twin)
let vc = v(xlow.vc)
wrdata compliance_low.dat v_out i_out i_twin flag flag_twin vc
let v_out = v(fast_src)
let i_out = i(vsfast_fs)
let i_twin = i(vstwin_fs)
let flag = v(flag_fs_fast)
let flag_twin = v(flag_fs_twin)
let vc = v(xfs_fast.vc)
wrdata compliance_fs_fast.dat v_out i_out i_twin flag flag_twin vc
let i_out = i(vsfast_low)
let i_twin = i(vstwin_low)
let flag = v(flag_low_fast)
let flag_twin = v(flag_low_twin)
let vc = v(xlow_fast.vc)
wrdata compliance_low_fast.dat v_out i_out i_twin flag flag_twin vc
.endc
.end
