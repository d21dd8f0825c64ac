model bench, fit run for the output resistance: 500 uA stored, out stepped 1.4 V, 1.6 V, 1.4 V

* the command (benches/model.py) puts the corner's header and netlist in place of
* SIGNOFF_HEADER and SIGNOFF_NETLIST, the project's root in place of ROOT, and the channel
* (transistors or the fitted model) in place of DUT
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc
.include $DUT

.param t_s=3u t_e=5u t_st=5.5u
.include $ROOT/benches/model_phases.inc

* a 0.2 V step moves 500 uA by about 1 nA, 2e-6 of it, so this run solves to 1e-6 like the
* rout bench (1e-7 moved the figure by 0.3 %)
.option reltol=1e-6

idac_fs ref_fs 0 pwl(0 0 100n 0 200n 500u)
xdac_fs ref_fs dac_fs vdd bench_dac

* electrode: 1.4 V, 1.6 V, 1.4 V, 1 us ramps and 5 us plateaus
vout out_src 0 pwl(0 0 100n 1.4 12u 1.4 13u 1.6 18u 1.6 19u 1.4 24u 1.4)
vsout_fs out_src out_fs 0

xfs out_fs dac_fs flag_fs p_smp p_bp p_dac p_out p_park vdd vdd_lv model_dut

.control
save v(out_src) i(vsout_fs)
tran 100n 24u 7u
let v_out = v(out_src)
let i_out = i(vsout_fs)
set wr_singlescale
set wr_vecnames
wrdata model_rout.dat v_out i_out
.endc
.end
