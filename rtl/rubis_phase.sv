module rubis_phase #(
  parameter bit OWN_CLOCK_GATE = 1'b1   // 0: clk comes already gated (rubis_logic's one gate)
) (
  input  logic clk,
  input  logic rst_n,
  input  logic store,
  input  logic stim,
  output logic p_smp,
  output logic p_bp,
  output logic p_dac,
  output logic p_out,
  output logic p_park,
  output logic p_wake
);

  // clocks of wake before s1, sdac or s2 may close: the wake bench needs 28 at ss_hot
  // after 1 ms of sleeping hold (vdn within 80 uV, tail and fold within 0.1 %)
  localparam int unsigned N_WAKE = 30;

  typedef enum logic [3:0] {
    IDLE,
    WAKE,
    STORE_ENTER,
    STORE,
    OPEN_BP,
    OPEN_SMP,
    OPEN_DAC,
    HOLD,
    STIM
  } state_t;

  // one clock gate a channel; every register below runs on gclk
  logic gclk;
  logic reset_n;

  if (OWN_CLOCK_GATE) begin : gate
    rubis_clock_gate clock_gate (
      .clk(clk), .rst_n(rst_n), .busy(!reset_n || store || stim || p_wake), .gclk(gclk)
    );
  end else begin : no_gate
    assign gclk = clk;
  end

  // reset asserts at once and releases on the clock
  logic [1:0] reset_sync;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // input synchronisers
  logic [1:0] store_sync, stim_sync;
  logic       store_seen, stim_seen;

  always_ff @(posedge gclk or negedge reset_n)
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
  // sdac at edge N_WAKE + 5 or later, after its wake.
  // wake: a store (from idle, hold or stim) or an armed stim edge in hold wakes the
  // channel for N_WAKE clocks, parked, before s1 and sdac or s2 close; sdac closes
  // N_WAKE + 2 edges after store is first sampled high, and store stays high through it.
  // - a request that falls during its wake ends the wake: back to idle, or to hold with
  //   the held value intact; sdac never closes after the line may be another channel's
  // - a store during a wake headed for stim retargets it to storage and counts the wake
  //   again from the store, so that sdac closes N_WAKE + 2 edges after store is first
  //   sampled high, as from idle or hold; the port rule counts on it
  // - store during stim ends stim and wakes at once (parked, s2 open), never asleep between
  // - reset gives idle, asleep
  localparam int WAKE_BITS = $clog2(N_WAKE + 1);

  state_t               state, state_next;
  logic                 armed;
  logic                 wake_stim, wake_stim_next;   // the wake ends in stim, else in storage
  logic                 wake_hold, wake_hold_next;   // a withdrawn wake goes back to hold
  logic [WAKE_BITS-1:0] wake_count;
  logic                 wake_done;

  assign wake_done = wake_count == WAKE_BITS'(N_WAKE - 1);

  always_comb begin
    state_next     = state;
    wake_stim_next = wake_stim;
    wake_hold_next = wake_hold;
    case (state)
      IDLE:
        if (store_seen) begin
          state_next     = WAKE;
          wake_stim_next = 1'b0;
          wake_hold_next = 1'b0;
        end
      WAKE:
        if (wake_stim && store_seen) begin
          wake_stim_next = 1'b0;
        end else if (wake_stim ? !stim_seen : !store_seen) begin
          if (wake_hold) state_next = HOLD;
          else           state_next = IDLE;
        end else if (wake_done) begin
          if (wake_stim) state_next = STIM;
          else           state_next = STORE_ENTER;
        end
      STORE_ENTER: state_next = STORE;
      STORE:       if (!store_seen) state_next = OPEN_BP;
      OPEN_BP:     state_next = OPEN_SMP;
      OPEN_SMP:    state_next = OPEN_DAC;
      OPEN_DAC:    state_next = HOLD;
      HOLD:
        if (store_seen) begin
          state_next     = WAKE;
          wake_stim_next = 1'b0;
          wake_hold_next = 1'b1;
        end else if (stim_seen && armed) begin
          state_next     = WAKE;
          wake_stim_next = 1'b1;
          wake_hold_next = 1'b1;
        end
      // the pulse used the held value: a withdrawn store goes back to idle
      STIM:
        if (store_seen) begin
          state_next     = WAKE;
          wake_stim_next = 1'b0;
          wake_hold_next = 1'b0;
        end else if (!stim_seen) begin
          state_next = IDLE;
        end
      default: state_next = IDLE;
    endcase
  end

  // switch pattern of each state: smp bp dac out park wake
  logic [5:0] pattern_next;

  always_comb
    case (state_next)
      WAKE:        pattern_next = 6'b010011;
      STORE_ENTER: pattern_next = 6'b111011;
      STORE:       pattern_next = 6'b111001;
      OPEN_BP:     pattern_next = 6'b101001;
      OPEN_SMP:    pattern_next = 6'b001001;
      OPEN_DAC:    pattern_next = 6'b000011;
      STIM:        pattern_next = 6'b010101;
      default:     pattern_next = 6'b010010;
    endcase

  // state and switch registers
  // A pulse starts only on a stim edge seen inside hold, so a stim left high
  // through a store does not fire one.
  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      state      <= IDLE;
      armed      <= 1'b0;
      wake_stim  <= 1'b0;
      wake_hold  <= 1'b0;
      wake_count <= '0;
      {p_smp, p_bp, p_dac, p_out, p_park, p_wake} <= 6'b010010;
    end else begin
      state      <= state_next;
      armed      <= (state == HOLD) && !stim_seen;
      wake_stim  <= wake_stim_next;
      wake_hold  <= wake_hold_next;
      wake_count <= (state == WAKE && !(wake_stim && store_seen)) ? wake_count + 1'b1 : '0;
      {p_smp, p_bp, p_dac, p_out, p_park, p_wake} <= pattern_next;
    end

endmodule

// The channel's clock through the kit's latch gate (sg13g2_lgcp_1: its latch is open while
// clk is low, so gclk has no glitch). It runs while busy (a request, an awake channel, reset
// not released) and 3 clocks after: the request synchronisers flush in 2 and armed settles
// in the 3rd, so no register behind the gate is left stale (1 loses a request seen on one
// edge; 2 leaves armed stale, set again while the next request passes its synchroniser).
// Asleep and settled, nothing behind the gate toggles (about 0.7 uW a flip-flop at 20 MHz).
// The requests come from registers on the same clock, so the latch never sees them change
// inside its setup window.
module rubis_clock_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic busy,    // must hold the raw requests: their synchronisers run on gclk
  output logic gclk
);

  logic [1:0] tail;

  // cleared by the reset itself; busy keeps the clock until reset is released
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n)    tail <= 2'd0;
    else if (busy) tail <= 2'd3;
    else if (tail != 2'd0) tail <= tail - 2'd1;

  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(busy || tail != 2'd0), .GCLK(gclk));

endmodule
