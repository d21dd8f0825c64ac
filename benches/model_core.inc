* model bench: one channel as transistors, rubis_core (netlist/rubis.spice) with its own
* 1 uA bias source; the phase pins come from the deck's kit buffers, the test load is off.
* The channel stays awake: the model describes storage and stimulation, and the sleeping
* hold's droop is the hold bench's
.subckt model_dut out dac flag p_smp p_bp p_dac p_out p_park vdd vdd_lv
xbias ibias vdd bench_bias
vtl tl 0 0
xcore vdd vdd_lv 0 out dac ibias tl tl flag p_smp p_bp p_dac p_out p_park vdd_lv rubis_core
.ends model_dut
