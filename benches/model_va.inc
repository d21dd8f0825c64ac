* model bench: one channel as the compiled Verilog-A model (model/rubis.va), with
* the fitted card rubis_fit that the bench writes beside the deck. smp is the phase
* generator's p_dac and stim its p_out, as the model's terminals say
.subckt model_dut out dac flag p_smp p_bp p_dac p_out p_park vdd vdd_lv
n1 out dac flag p_dac p_out vdd 0 rubis_fit
.ends model_dut
