module rubis_phase (
  input  logic clk,
  input  logic rst_n,
  input  logic store,
  input  logic stim,
  output logic p_smp,
  output logic p_bp,
  output logic p_dac,
  output logic p_out,
  output logic p_park
);

  typedef enum logic [2:0] {
    IDLE,
    STORE_ENTER,
    STORE,
    OPEN_BP,
    OPEN_SMP,
    OPEN_DAC,
    HOLD,
    STIM
  } state_t;

  // reset asserts at once and releases on the clock
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // input synchronisers
  logic [1:0] store_sync, stim_sync;
  logic       store_seen, stim_seen;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      store_sync <= 2'b00;
      stim_sync  <= 2'b00;
    end else begin
      store_sync <= {store_sync[0], store};
      stim_sync  <= {stim_sync[0], stim};
    end

  assign store_seen = store_sync[1];
  assign stim_seen  = stim_sync[1];

  // next state
  // port rule: a store first sampled low at edge 0 reaches the state at edge 2 and
  // opens sbp; s1 opens at edge 3 and sdac at edge 4, the third edge acting on it.
  // Another channel whose store is first sampled high at edge 3 or later closes its
  // sdac at edge 5 or later, one clock after ours opened.
  state_t state, state_next;
  logic   armed;

  always_comb begin
    state_next = state;
    case (state)
      IDLE:        if (store_seen) state_next = STORE_ENTER;
      STORE_ENTER: state_next = STORE;
      STORE:       if (!store_seen) state_next = OPEN_BP;
      OPEN_BP:     state_next = OPEN_SMP;
      OPEN_SMP:    state_next = OPEN_DAC;
      OPEN_DAC:    state_next = HOLD;
      HOLD:
        if (store_seen)              state_next = STORE_ENTER;
        else if (stim_seen && armed) state_next = STIM;
      STIM:        if (store_seen || !stim_seen) state_next = IDLE;
      default:     state_next = IDLE;
    endcase
  end

  // switch pattern of each state: smp bp dac out park
  logic [4:0] pattern_next;

  always_comb
    case (state_next)
      STORE_ENTER: pattern_next = 5'b11101;
      STORE:       pattern_next = 5'b11100;
      OPEN_BP:     pattern_next = 5'b10100;
      OPEN_SMP:    pattern_next = 5'b00100;
      OPEN_DAC:    pattern_next = 5'b00001;
      STIM:        pattern_next = 5'b01010;
      default:     pattern_next = 5'b01001;
    endcase

  // state and switch registers
  // A pulse starts only on a stim edge seen inside hold, so a stim left high
  // through a store does not fire one.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      armed <= 1'b0;
      {p_smp, p_bp, p_dac, p_out, p_park} <= 5'b01001;
    end else begin
      state <= state_next;
      armed <= (state == HOLD) && !stim_seen;
      {p_smp, p_bp, p_dac, p_out, p_park} <= pattern_next;
    end

endmodule
