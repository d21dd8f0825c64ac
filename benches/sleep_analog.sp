sleep power, analog part: one rubis_core with its phase logic event-driven

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/rubis.spice
.include rubis_phase_cosim.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc
.option cshunt=1e-15

* the channel's supplies; the event-driven logic, the bench's inputs and the load have their own
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})
vbench vdd_bench 0 pwl(0 0 100n {vdd})
vbenchlv vdd_bench_lv 0 pwl(0 0 100n {vdd_lv})

* the channel's 1 uA of bias, counted as drawn from vdd
xbias ibias_pin vdd_bench bench_bias
vibias ibias_pin ibias 0

* 500 uA from the dac; load 4 kohm to the supply
idac ref 0 pwl(0 0 100n 0 200n 500u)
xdac ref dac vdd_bench bench_dac
rload vdd_bench out 4k

CLOCK_AND_INPUTS

vlow low 0 0
xcore vdd vdd_lv 0 out dac ibias low low flag p_smp p_bp p_dac p_out p_park p_wake rubis_core
xlogic clk rst_n store low p_smp p_bp p_dac p_out p_park p_wake vdd_bench_lv 0 rubis_phase

.control
save v(vdd) v(vdd_lv) i(vdd) i(vlv) i(vibias) v(xcore.p_smp) v(xcore.p_wake)
tran 50n STOP
let i_supply = -i(vdd)
let i_logic_supply = -i(vlv)
let i_bias = i(vibias)
let smp = v(xcore.p_smp)
let wake = v(xcore.p_wake)
set wr_singlescale
set wr_vecnames
wrdata sleep_analog.dat i_supply i_logic_supply i_bias smp wake
.endc
.end
