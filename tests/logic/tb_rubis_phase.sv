`timescale 1ns / 1ps

module tb_rubis_phase;

  localparam int PERIOD = 50;
  localparam int RANDOM_CYCLES = 6000;
  localparam int SEED = 1729;

  localparam logic [4:0] IDLE_HOLD   = 5'b01001;
  localparam logic [4:0] STORE_ENTER = 5'b11101;
  localparam logic [4:0] STORE       = 5'b11100;
  localparam logic [4:0] OPEN_BP     = 5'b10100;
  localparam logic [4:0] OPEN_SMP    = 5'b00100;
  localparam logic [4:0] OPEN_DAC    = 5'b00001;
  localparam logic [4:0] STIM        = 5'b01010;

  logic clk = 1'b0;
  bit   clock_on = 1'b0;
  logic rst_n;
  logic store;
  logic stim;
  logic p_smp, p_bp, p_dac, p_out, p_park;

  rubis_phase dut (
    .clk(clk), .rst_n(rst_n), .store(store), .stim(stim),
    .p_smp(p_smp), .p_bp(p_bp), .p_dac(p_dac), .p_out(p_out), .p_park(p_park)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  wire [4:0] pattern = {p_smp, p_bp, p_dac, p_out, p_park};

  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;
  bit checking = 1'b0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      if (failed <= 20) $display("FAIL at %0t ns: %s (pattern %b)", $time, what, pattern);
    end
  endtask

  // reference model, written from the phase table
  typedef enum {M_IDLE, M_STORE, M_SAMPLE, M_HOLD, M_STIM} model_state_t;
  model_state_t model_state;
  int           model_step;
  bit [1:0]     model_release;
  bit [1:0]     model_store, model_stim;
  bit           model_stim_low_in_hold;
  logic [4:0]   model_pattern;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      model_release <= 2'b00;
      model_store <= 2'b00;
      model_stim <= 2'b00;
      model_state <= M_IDLE;
      model_step <= 0;
      model_stim_low_in_hold <= 1'b0;
    end else begin
      model_release <= {model_release[0], 1'b1};
      if (model_release[1]) begin
        model_store <= {model_store[0], store};
        model_stim <= {model_stim[0], stim};
        model_stim_low_in_hold <= (model_state == M_HOLD) && !model_stim[1];
        model_step <= model_step + 1;
        case (model_state)
          M_IDLE:
            if (model_store[1]) begin model_state <= M_STORE; model_step <= 0; end
          M_STORE:
            if (model_step >= 1 && !model_store[1]) begin model_state <= M_SAMPLE; model_step <= 0; end
          M_SAMPLE:
            if (model_step == 2) begin model_state <= M_HOLD; model_step <= 0; end
          M_HOLD:
            if (model_store[1]) begin model_state <= M_STORE; model_step <= 0; end
            else if (model_stim[1] && model_stim_low_in_hold) begin model_state <= M_STIM; model_step <= 0; end
          M_STIM:
            if (model_store[1] || !model_stim[1]) begin model_state <= M_IDLE; model_step <= 0; end
        endcase
      end
    end

  always_comb
    case (model_state)
      M_STORE:  model_pattern = (model_step == 0) ? STORE_ENTER : STORE;
      M_SAMPLE: model_pattern = (model_step == 0) ? OPEN_BP : (model_step == 1) ? OPEN_SMP : OPEN_DAC;
      M_STIM:   model_pattern = STIM;
      default:  model_pattern = IDLE_HOLD;
    endcase

  function automatic bit allowed_pattern(input logic [4:0] value);
    case (value)
      IDLE_HOLD, STORE_ENTER, STORE, OPEN_BP, OPEN_SMP, OPEN_DAC, STIM: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  function automatic bit allowed_step(input logic [4:0] from, input logic [4:0] to);
    if (from == to) return from != OPEN_BP && from != OPEN_SMP && from != OPEN_DAC && from != STORE_ENTER;
    case (from)
      IDLE_HOLD:   return to == STORE_ENTER || to == STIM;
      STORE_ENTER: return to == STORE;
      STORE:       return to == OPEN_BP;
      OPEN_BP:     return to == OPEN_SMP;
      OPEN_SMP:    return to == OPEN_DAC;
      OPEN_DAC:    return to == IDLE_HOLD;
      STIM:        return to == IDLE_HOLD;
      default:     return 1'b0;
    endcase
  endfunction

  // every invariant, each clock
  logic [4:0] previous = IDLE_HOLD;
  bit         model_was_hold = 1'b0;

  always @(negedge clk)
    if (checking) begin
      check(!$isunknown(pattern), "output unknown");
      check(allowed_pattern(pattern), "pattern of no state");
      check(allowed_step(previous, pattern), $sformatf("step %b -> %b not allowed", previous, pattern));
      check(pattern === model_pattern, $sformatf("model expects %b", model_pattern));
      check(!(p_out && p_dac), "s2 and sdac both on");
      check(!(p_out && p_smp), "s2 and s1 both on");
      check(!(p_out && p_park), "s2 on with vc parked");
      check(p_park || p_out || p_dac, "park off outside store and stim");
      check(!p_smp || p_dac, "s1 on without sdac");
      check(!(p_dac && !p_smp) || (!p_bp && previous[4]), "sdac on with s1 open before sbp opened");
      check(!(p_smp && !p_bp) || previous == STORE, "s1 on with sbp off outside the first sampling step");
      check(!(!previous[3] && p_bp) || pattern == IDLE_HOLD, "sbp closed before the sequence ended");
      check(!(p_out && !previous[1]) || model_was_hold, "pulse started outside hold");
      previous = pattern;
      model_was_hold = (model_state == M_HOLD);
    end

  // bench drive: inputs change 10 ns after a clock edge
  task automatic drive(input logic store_value, input logic stim_value);
    @(posedge clk);
    #10;
    store = store_value;
    stim = stim_value;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic count_unknowns(input string where);
    for (int i = 0; i < 5; i++)
      if ($isunknown(pattern[i])) reset_unknowns++;
    check(pattern === IDLE_HOLD, {"idle pattern ", where});
  endtask

  task automatic store_and_hold(input logic stim_value);
    drive(1'b1, stim_value);
    wait_cycles(8);
    drive(1'b0, stim_value);
    wait_cycles(8);
  endtask

  int edges;
  int unsigned random_state;

  function automatic int unsigned next_random();
    random_state = random_state * 32'd1103515245 + 32'd12345;
    return random_state >> 8;
  endfunction

  // coverage of the random run
  int  stores = 0;
  int  pulses = 0;
  int  stores_in_stim = 0;
  int  stims_ignored = 0;
  logic stim_before = 1'b0;

  always @(posedge clk)
    if (checking) begin
      if (model_state == M_STIM && model_store[1]) stores_in_stim++;
      if (model_stim[1] && !stim_before && model_state != M_HOLD) stims_ignored++;
      stim_before <= model_stim[1];
    end

  always @(posedge p_dac) if (checking) stores++;
  always @(posedge p_out) if (checking) pulses++;

  initial begin
    // reset with every input unknown; the clock starts after reset so no register
    // is set by an edge before it
    rst_n = 1'bx;
    store = 1'bx;
    stim = 1'bx;
    #(3 * PERIOD + 5);
    rst_n = 1'b0;
    #1;
    count_unknowns("at reset assertion");
    clock_on = 1'b1;
    wait_cycles(3);
    #1;
    count_unknowns("with unknown inputs in reset");
    store = 1'b0;
    stim = 1'b0;
    wait_cycles(1);
    #10;
    rst_n = 1'b1;
    for (int i = 0; i < 4; i++) begin
      @(negedge clk);
      count_unknowns("during reset release");
    end
    checking = 1'b1;

    // normal cycle
    store_and_hold(1'b0);
    check(pattern === IDLE_HOLD, "hold after store");
    drive(1'b0, 1'b1);
    wait_cycles(4);
    #1 check(pattern === STIM, "stim edge in hold starts a pulse");
    wait_cycles(10);
    drive(1'b0, 1'b0);
    wait_cycles(4);
    #1 check(pattern === IDLE_HOLD, "stim low ends the pulse");

    // stim in idle and during store is ignored
    drive(1'b0, 1'b1);
    wait_cycles(6);
    #1 check(!p_out, "stim in idle ignored");
    drive(1'b0, 1'b0);
    drive(1'b1, 1'b0);
    wait_cycles(3);
    drive(1'b1, 1'b1);
    wait_cycles(3);
    #1 check(!p_out, "stim during store ignored");
    drive(1'b0, 1'b0);
    wait_cycles(8);

    // stim held high through store into hold
    drive(1'b0, 1'b1);
    store_and_hold(1'b1);
    wait_cycles(12);
    #1 check(!p_out, "stim already high on entering hold starts no pulse");
    drive(1'b0, 1'b0);
    wait_cycles(4);
    drive(1'b0, 1'b1);
    wait_cycles(4);
    #1 check(pattern === STIM, "stim raised again in hold starts a pulse");

    // store during stim ends stim first
    drive(1'b1, 1'b1);
    wait_cycles(2);
    #1 check(pattern === STIM, "store not yet seen");
    wait_cycles(1);
    #1 check(pattern === IDLE_HOLD, "store in stim: idle first");
    wait_cycles(1);
    #1 check(pattern === STORE_ENTER, "store in stim: then store");
    drive(1'b1, 1'b0);
    wait_cycles(6);

    // port rule: store sampled low at edge 0, sdac opens at edge 4
    @(posedge clk);
    #10 store = 1'b0;
    @(posedge clk);
    edges = 0;
    while (p_dac && edges < 10) begin
      @(posedge clk);
      #1 edges++;
    end
    check(edges == 4, $sformatf("sdac opens %0d edges after store sampled low, 4 expected", edges));
    wait_cycles(6);
    @(posedge clk);
    #10 store = 1'b1;
    @(posedge clk);
    edges = 0;
    while (!p_dac && edges < 10) begin
      @(posedge clk);
      #1 edges++;
    end
    check(edges == 2, $sformatf("sdac closes %0d edges after store sampled high, 2 expected", edges));
    drive(1'b0, 1'b0);
    wait_cycles(8);

    // reset during stim: idle at once, without a clock edge
    drive(1'b0, 1'b1);
    wait_cycles(4);
    #1 check(pattern === STIM, "pulse before reset");
    store_and_hold(1'b0);
    drive(1'b0, 1'b1);
    wait_cycles(4);
    #1 check(pattern === STIM, "pulse before reset");
    @(posedge clk);
    #20 rst_n = 1'b0;
    checking = 1'b0;
    #1 count_unknowns("at reset during stim");
    previous = IDLE_HOLD;
    drive(1'b0, 1'b0);
    #10 rst_n = 1'b1;
    wait_cycles(3);
    checking = 1'b1;

    // seeded random store and stim
    random_state = SEED;
    for (int cycle = 0; cycle < RANDOM_CYCLES; ) begin
      int hold_cycles;
      int choice;
      choice = next_random() % 8;
      hold_cycles = 1 + next_random() % 12;
      @(posedge clk);
      #(2 + next_random() % 46);
      case (choice)
        0, 1:    store = 1'b1;
        2, 3:    store = 1'b0;
        4, 5, 6: stim = ~stim;
        default: begin store = 1'b0; stim = 1'b0; end
      endcase
      wait_cycles(hold_cycles);
      cycle += hold_cycles + 1;
    end
    drive(1'b0, 1'b0);
    wait_cycles(8);
    check(stores >= 50 && pulses >= 20 && stores_in_stim >= 3 && stims_ignored >= 20,
          "random run covers stores, pulses, store during stim and ignored stims");
    $display("random run: %0d stores, %0d pulses, %0d stores during stim, %0d stim edges ignored",
             stores, pulses, stores_in_stim, stims_ignored);

    checking = 1'b0;
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
