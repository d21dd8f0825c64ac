`timescale 1ns/1ps

// several channels' phase logic in one icarus run, because ngspice can load libvvp only
// once a process; port bits run from channel 0 on the left

module rubis_phase_bank #(parameter int CHANNELS = 2) (
  input  logic [0:CHANNELS-1] clk,
  input  logic [0:CHANNELS-1] rst_n,
  input  logic [0:CHANNELS-1] store,
  input  logic [0:CHANNELS-1] stim,
  output logic [0:CHANNELS-1] p_smp,
  output logic [0:CHANNELS-1] p_bp,
  output logic [0:CHANNELS-1] p_dac,
  output logic [0:CHANNELS-1] p_out,
  output logic [0:CHANNELS-1] p_park,
  output logic [0:CHANNELS-1] p_wake
);

  for (genvar channel = 0; channel < CHANNELS; channel++) begin : channels
    rubis_phase phase (
      .clk(clk[channel]), .rst_n(rst_n[channel]), .store(store[channel]), .stim(stim[channel]),
      .p_smp(p_smp[channel]), .p_bp(p_bp[channel]), .p_dac(p_dac[channel]),
      .p_out(p_out[channel]), .p_park(p_park[channel]), .p_wake(p_wake[channel])
    );
  end

endmodule
