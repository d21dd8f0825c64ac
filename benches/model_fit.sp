model bench, fit run: each code stored after the other, then out held at 1.5 V and stepped down through the knee

* the command (benches/model.py) puts the corner's header and netlist in place of
* SIGNOFF_HEADER and SIGNOFF_NETLIST, the project's root in place of ROOT, and the channel
* (transistors or the fitted model) in place of DUT
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc
.include $DUT

* storage from t_s to t_e, the DAC stepping from the other code to the channel's own at
* t_c, so that the step shows how the stored current follows; stimulation from t_st
.param t_s=3u t_c=5u t_e=7u t_st=7.5u
.include $ROOT/benches/model_phases.inc

* 1 fF on every node for wiring; the compliance bench needed it at ss_cold
.option cshunt=1e-15

* DAC lines, each through a sense source into its channel
idac_fs ref_fs 0 pwl(0 0 100n 0 200n 31u {t_c} 31u {t_c+1n} 500u)
idac_low ref_low 0 pwl(0 0 100n 0 200n 500u {t_c} 500u {t_c+1n} 31u)
xdac_fs ref_fs line_fs vdd bench_dac
xdac_low ref_low line_low vdd bench_dac
vsdac_fs line_fs dac_fs 0
vsdac_low line_low dac_low 0

* electrode: 1.5 V for 5 us of stimulation (the copy), then a staircase through the knee,
* 2.5 us a level, each reached in 100 ns. A ramp, even of 10 mV/us, lost 1.5 % at 0.2 V to the
* loop's lag (ss_hot) against a settled level; the loop settles a 0.1 V step to 0.01 % in
* about 3 us, smaller steps sooner, and a level still moving at its end stays out of the fit
vout out_src 0 pwl(0 0 100n 1.5 12.5u 1.5 12.6u 0.5 15.0u 0.5 15.1u 0.4 17.5u 0.4 17.6u 0.3 20.0u 0.3
+ 20.1u 0.25 22.5u 0.25 22.6u 0.22 25.0u 0.22 25.1u 0.2 27.5u 0.2 27.6u 0.19 30.0u 0.19 30.1u 0.18
+ 32.5u 0.18 32.6u 0.17 35.0u 0.17 35.1u 0.16 37.5u 0.16 37.6u 0.15 40.0u 0.15 40.1u 0.14 42.5u 0.14
+ 42.6u 0.13 45.0u 0.13 45.1u 0.12 47.5u 0.12 47.6u 0.11 50.0u 0.11 50.1u 0.1 52.5u 0.1 52.6u 0.09
+ 55.0u 0.09 55.1u 0.08 57.5u 0.08 57.6u 0.07 60.0u 0.07 60.1u 0.06 62.5u 0.06 62.6u 0.05 65.0u 0.05
+ 65.1u 0.04 67.5u 0.04 67.6u 0.03 70.0u 0.03 70.1u 0.02 72.5u 0.02 72.6u 0.01 75.0u 0.01 75.1u 0
+ 77.5u 0)
vsout_fs out_src out_fs 0
vsout_low out_src out_low 0

xfs out_fs dac_fs flag_fs p_smp p_bp p_dac p_out p_park vdd vdd_lv model_dut
xlow out_low dac_low flag_low p_smp p_bp p_dac p_out p_park vdd vdd_lv model_dut

.control
save v(out_src) i(vsout_fs) i(vsout_low) v(flag_fs) v(flag_low) v(dac_fs) v(dac_low) i(vsdac_fs) i(vsdac_low) v(p_dac) v(p_out)
tran 10n 77.5u 0 100n
let v_out = v(out_src)
let i_fs = i(vsout_fs)
let i_low = i(vsout_low)
let flag_fs = v(flag_fs)
let flag_low = v(flag_low)
let v_dac_fs = v(dac_fs)
let v_dac_low = v(dac_low)
let i_dac_fs = i(vsdac_fs)
let i_dac_low = i(vsdac_low)
let smp = v(p_dac)
let stim = v(p_out)
set wr_singlescale
set wr_vecnames
wrdata model_fit.dat v_out i_fs i_low flag_fs flag_low v_dac_fs v_dac_low i_dac_fs i_dac_low smp stim
.endc
.end
