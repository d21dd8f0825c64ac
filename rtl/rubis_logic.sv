module rubis_logic (
  input  logic clk,
  input  logic rst_n,
  input  logic store,
  input  logic stim,
  input  logic tl_lo,
  input  logic tl_hi,
  input  logic test_start,
  input  logic flag,
  output logic p_smp,
  output logic p_bp,
  output logic p_dac,
  output logic p_out,
  output logic p_park,
  output logic p_wake,
  output logic tl_lo_o,
  output logic tl_hi_o,
  output logic dac_fs,
  output logic test_done,
  output logic test_pass
);

  logic phase_store, phase_stim;
  logic gclk, test_busy;

  // one clock gate for the channel, the self-test's registers and the phase generator's;
  // the phase generator needs its clock for its requests and while awake, the self-test
  // while it runs or test_start is high
  rubis_clock_gate clock_gate (
    .clk(clk), .rst_n(rst_n), .busy(test_busy || phase_store || phase_stim || p_wake), .gclk(gclk)
  );

  // the self-test reads the stim state from s2's own drive, so the flag is judged
  // only while the output is connected
  rubis_selftest selftest (
    .clk(gclk), .rst_n(rst_n), .test_start(test_start), .flag(flag), .storing(p_dac), .stimulating(p_out),
    .store_in(store), .stim_in(stim), .tl_lo_in(tl_lo), .tl_hi_in(tl_hi),
    .store(phase_store), .stim(phase_stim), .tl_lo(tl_lo_o), .tl_hi(tl_hi_o),
    .dac_fs(dac_fs), .test_done(test_done), .test_pass(test_pass), .busy(test_busy)
  );

  rubis_phase #(.OWN_CLOCK_GATE(1'b0)) phase (
    .clk(gclk), .rst_n(rst_n), .store(phase_store), .stim(phase_stim),
    .p_smp(p_smp), .p_bp(p_bp), .p_dac(p_dac), .p_out(p_out), .p_park(p_park), .p_wake(p_wake)
  );

endmodule
