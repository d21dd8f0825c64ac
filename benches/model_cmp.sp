model bench, comparison run: each code stored alone, then out swept from vdd down to 0 V

* the command (benches/model.py) puts the corner's header and netlist in place of
* SIGNOFF_HEADER and SIGNOFF_NETLIST, the project's root in place of ROOT, and the channel
* (transistors or the fitted model) in place of DUT. The same deck runs both
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc
.include $DUT

* a storage of 2 us (the driver's is 500 ns; the fit run takes its time constant), then
* stimulation from t_st
.param t_s=3u t_e=5u t_st=5.5u
.include $ROOT/benches/model_phases.inc

* 1 fF on every node for wiring; the compliance bench needed it at ss_cold
.option cshunt=1e-15

idac_fs ref_fs 0 pwl(0 0 100n 0 200n 500u)
idac_low ref_low 0 pwl(0 0 100n 0 200n 31u)
xdac_fs ref_fs dac_fs vdd bench_dac
xdac_low ref_low dac_low vdd bench_dac

* electrode: at vdd for 3 us of stimulation, then down at 50 mV/us to 0.7 V and at 10 mV/us
* to 0 V; the current is read against the voltage from 0.3 V to vdd, the flag where it
* rises below that. Near the knee the transistors' loop lags a moving output: at 50 mV/us
* all the way, they lost 0.5 to 0.9 % more at 0.3 V than at rest, at 10 mV/us about 0.2 %
* (ss_hot)
vout out_src 0 pwl(0 0 100n {vdd} 8.5u {vdd} {8.5u + (vdd - 0.7)*20u} 0.7 {8.5u + (vdd - 0.7)*20u + 70u} 0)
vsout_fs out_src out_fs 0
vsout_low out_src out_low 0

xfs out_fs dac_fs flag_fs p_smp p_bp p_dac p_out p_park vdd vdd_lv model_dut
xlow out_low dac_low flag_low p_smp p_bp p_dac p_out p_park vdd vdd_lv model_dut

.control
save v(out_src) i(vsout_fs) i(vsout_low) v(flag_fs) v(flag_low) v(p_out)
tran 10n 138u 0 100n
let v_out = v(out_src)
let i_fs = i(vsout_fs)
let i_low = i(vsout_low)
let flag_fs = v(flag_fs)
let flag_low = v(flag_low)
let stim = v(p_out)
set wr_singlescale
set wr_vecnames
wrdata model_cmp.dat v_out i_fs i_low flag_fs flag_low stim
.endc
.end
