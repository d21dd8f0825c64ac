sleep power, logic part: the phase generator as kit transistors, clock running at 20 MHz

.include $SIGNOFF_HEADER
.include $ROOT/build/logic/rubis_phase.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.option cshunt=1e-15

* the logic's supply alone; clock and inputs come from the bench's own. Both start at their
* level: ramped, the solver stopped on the clock net while they rose
vlv vdd_lv 0 {vdd_lv}
vbenchlv vdd_bench_lv 0 {vdd_lv}

CLOCK_AND_INPUTS

* each output drives a level shifter's input inverter, about 2 fF
vlow low 0 0
xlogic clk rst_n store low p_smp p_bp p_dac p_out p_park p_wake vdd_lv 0 rubis_phase
cs p_smp 0 2f
cb p_bp 0 2f
cd p_dac 0 2f
co p_out 0 2f
cp p_park 0 2f
cw p_wake 0 2f

.control
save v(vdd_lv) i(vlv) v(p_smp) v(p_wake)
tran 50n STOP
let i_logic = -i(vlv)
let smp = v(p_smp)
let wake = v(p_wake)
set wr_singlescale
set wr_vecnames
wrdata sleep_logic.dat i_logic smp wake
.endc
.end
