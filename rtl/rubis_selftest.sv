module rubis_selftest #(
  parameter int REQUEST_CYCLES = 4,   // dac line to full scale, and a running store or stim ended
  parameter int WAKE_CYCLES    = 40,  // store to sdac closed through the channel's wake, at most (32 expected)
  parameter int STORE_CYCLES   = 10,  // 500 ns of storage, from sdac closed
  parameter int HOLD_CYCLES    = 8,   // store seen low, sampling sequence done, stim armed
  parameter int START_CYCLES   = 40,  // stim to the stim state through the channel's wake, at most (33 expected)
  parameter int BLANK_CYCLES   = 30,  // 1.5 us, the flag's blanking in stim
  parameter int BLANK_HI_CYCLES = 40, // 2 us into 12 kohm: the flag rose 1.07 us after s2 closed at ff_hot
  parameter int CHECK_CYCLES   = 10,  // flag compared on every edge of this window
  parameter int END_CYCLES     = 8    // stim low to idle (3 expected), load switched after it
) (
  input  logic clk,
  input  logic rst_n,
  input  logic test_start,
  input  logic flag,
  input  logic storing,
  input  logic stimulating,
  input  logic store_in,
  input  logic stim_in,
  input  logic tl_lo_in,
  input  logic tl_hi_in,
  output logic store,
  output logic stim,
  output logic tl_lo,
  output logic tl_hi,
  output logic dac_fs,
  output logic test_done,
  output logic test_pass,
  output logic busy       // the sequencer needs its clock
);

  typedef enum logic [3:0] {
    IDLE,
    REQUEST,
    STORE_WAIT,
    STORE,
    HOLD,
    START,
    BLANK,
    CHECK,
    FINISH
  } state_t;

  // counter wide enough for the longest step
  function automatic int larger(input int a, input int b);
    return a > b ? a : b;
  endfunction

  localparam int LONGEST = larger(larger(larger(larger(REQUEST_CYCLES, WAKE_CYCLES), STORE_CYCLES),
                                         larger(HOLD_CYCLES, START_CYCLES)),
                                  larger(larger(larger(BLANK_CYCLES, BLANK_HI_CYCLES), CHECK_CYCLES), END_CYCLES));
  localparam int COUNT_BITS = $clog2(LONGEST + 1);

  // reset asserts at once and releases on the clock
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // synchronisers; the flag comes from the analog domain at any time
  logic [2:0] start_sync;
  logic [1:0] flag_sync;
  logic       start_edge, flag_seen;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync <= 3'b000;
      flag_sync  <= 2'b00;
    end else begin
      start_sync <= {start_sync[1:0], test_start};
      flag_sync  <= {flag_sync[0], flag};
    end

  assign start_edge = start_sync[1] && !start_sync[2];
  assign flag_seen  = flag_sync[1];

  // sequence: each half stores full scale, then stimulates into its own test load; store
  // stays high through the channel's wake, and the storage counts from sdac's closing
  state_t                state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic                  high_half, high_half_next;
  logic                  pass, pass_next;
  logic                  finished;

  function automatic logic [COUNT_BITS-1:0] last(input int cycles);
    return COUNT_BITS'(cycles - 1);
  endfunction

  always_comb begin
    state_next     = state;
    count_next     = count + 1'b1;
    high_half_next = high_half;
    pass_next      = pass;
    finished       = 1'b0;

    case (state)
      IDLE: begin
        count_next = '0;
        if (start_edge) begin
          state_next     = REQUEST;
          high_half_next = 1'b0;
          pass_next      = 1'b1;
        end
      end
      REQUEST:
        if (count == last(REQUEST_CYCLES)) begin state_next = STORE_WAIT; count_next = '0; end
      // a storage that never starts fails, and the test goes on
      STORE_WAIT:
        if (storing) begin
          state_next = STORE;
          count_next = '0;
        end else if (count == last(WAKE_CYCLES)) begin
          state_next = FINISH;
          count_next = '0;
          pass_next  = 1'b0;
        end
      STORE:
        if (count == last(STORE_CYCLES)) begin state_next = HOLD; count_next = '0; end
      HOLD:
        if (count == last(HOLD_CYCLES)) begin state_next = START; count_next = '0; end
      START:
        if (stimulating) begin
          state_next = BLANK;
          count_next = '0;
        end else if (count == last(START_CYCLES)) begin
          state_next = FINISH;
          count_next = '0;
          pass_next  = 1'b0;
        end
      BLANK:
        if (!stimulating) begin
          state_next = FINISH;
          count_next = '0;
          pass_next  = 1'b0;
        end else if (count == last(high_half ? BLANK_HI_CYCLES : BLANK_CYCLES)) begin
          state_next = CHECK;
          count_next = '0;
        end
      // low load: the flag must stay low; high load: it must have risen
      CHECK: begin
        if (!stimulating || flag_seen != high_half) pass_next = 1'b0;
        if (!stimulating || count == last(CHECK_CYCLES)) begin
          state_next = FINISH;
          count_next = '0;
        end
      end
      // a stimulation that has not ended by the last cycle fails, and the test goes on
      FINISH:
        if (count == last(END_CYCLES)) begin
          if (stimulating) pass_next = 1'b0;
          count_next = '0;
          if (high_half) begin
            state_next = IDLE;
            finished   = 1'b1;
          end else begin
            state_next     = STORE_WAIT;
            high_half_next = 1'b1;
          end
        end
      default: begin
        state_next = IDLE;
        count_next = '0;
      end
    endcase
  end

  // own drive of each state: store stim tl_lo tl_hi dac_fs
  logic [4:0] drive_next, drive;
  logic       testing;
  logic       load_lo, load_hi;

  always_comb begin
    load_lo = !high_half_next;
    load_hi = high_half_next;
    case (state_next)
      REQUEST:             drive_next = {2'b00, load_lo, load_hi, 1'b1};
      STORE_WAIT, STORE:   drive_next = {2'b10, load_lo, load_hi, 1'b1};
      HOLD:                drive_next = {2'b00, load_lo, load_hi, 1'b1};
      START, BLANK, CHECK: drive_next = {2'b01, load_lo, load_hi, 1'b1};
      FINISH:              drive_next = {2'b00, load_lo, load_hi, 1'b1};
      default:             drive_next = 5'b00000;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= IDLE;
      count     <= '0;
      high_half <= 1'b0;
      pass      <= 1'b0;
      testing   <= 1'b0;
      drive     <= 5'b00000;
      test_done <= 1'b0;
      test_pass <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      high_half <= high_half_next;
      pass      <= pass_next;
      testing   <= state_next != IDLE;
      drive     <= drive_next;
      if (start_edge && state == IDLE) begin
        test_done <= 1'b0;
        test_pass <= 1'b0;
      end else if (finished) begin
        test_done <= 1'b1;
        test_pass <= pass_next;
      end
    end

  // the user's controls pass through outside a test; reset gives a defined low
  assign store  = reset_n && (testing ? drive[4] : store_in);
  assign stim   = reset_n && (testing ? drive[3] : stim_in);
  assign tl_lo  = reset_n && (testing ? drive[2] : tl_lo_in);
  assign tl_hi  = reset_n && (testing ? drive[1] : tl_hi_in);
  assign dac_fs = drive[0];

  // the clock runs through a test, and while test_start is high so that its edge is seen
  assign busy = !reset_n || test_start || state != IDLE;

endmodule
