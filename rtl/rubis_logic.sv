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
  output logic tl_lo_o,
  output logic tl_hi_o,
  output logic dac_fs,
  output logic test_done,
  output logic test_pass
);

  logic phase_store, phase_stim;

  // the self-test reads the stim state from s2's own drive, so the flag is judged
  // only while the output is connected
  rubis_selftest selftest (
    .clk(clk), .rst_n(rst_n), .test_start(test_start), .flag(flag), .stimulating(p_out),
    .store_in(store), .stim_in(stim), .tl_lo_in(tl_lo), .tl_hi_in(tl_hi),
    .store(phase_store), .stim(phase_stim), .tl_lo(tl_lo_o), .tl_hi(tl_hi_o),
    .dac_fs(dac_fs), .test_done(test_done), .test_pass(test_pass)
  );

  rubis_phase phase (
    .clk(clk), .rst_n(rst_n), .store(phase_store), .stim(phase_stim),
    .p_smp(p_smp), .p_bp(p_bp), .p_dac(p_dac), .p_out(p_out), .p_park(p_park)
  );

endmodule
