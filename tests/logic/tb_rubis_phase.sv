`timescale 1ns / 1ps

module tb_rubis_phase;

  localparam int PERIOD = 50;
  localparam int RANDOM_CYCLES = 100000;
  localparam int SEED = 1729;
  // wake length: the wake bench needs 28 clocks at ss_hot after 1 ms of sleeping hold
  localparam int WAKE_CLOCKS = 30;
  // gated clock edges after the last edge that saw a request or an awake channel
  localparam int TAIL_CLOCKS = 3;

  // switch patterns: smp bp dac out park wake
  localparam logic [5:0] IDLE_HOLD   = 6'b010010;
  localparam logic [5:0] WAKE        = 6'b010011;
  localparam logic [5:0] STORE_ENTER = 6'b111011;
  localparam logic [5:0] STORE       = 6'b111001;
  localparam logic [5:0] OPEN_BP     = 6'b101001;
  localparam logic [5:0] OPEN_SMP    = 6'b001001;
  localparam logic [5:0] OPEN_DAC    = 6'b000011;
  localparam logic [5:0] STIM        = 6'b010101;

  logic clk = 1'b0;
  bit   clock_on = 1'b0;
  logic rst_n;
  logic store;
  logic stim;
  logic p_smp, p_bp, p_dac, p_out, p_park, p_wake;

  rubis_phase dut (
    .clk(clk), .rst_n(rst_n), .store(store), .stim(stim),
    .p_smp(p_smp), .p_bp(p_bp), .p_dac(p_dac), .p_out(p_out), .p_park(p_park), .p_wake(p_wake)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  wire [5:0] pattern = {p_smp, p_bp, p_dac, p_out, p_park, p_wake};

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

  // reference model, written from the phase table and the wake rules
  typedef enum {M_IDLE, M_WAKE, M_STORE, M_SAMPLE, M_HOLD, M_STIM} model_state_t;
  model_state_t model_state;
  int           model_step;
  bit [1:0]     model_release;
  bit [1:0]     model_store, model_stim;
  bit           model_stim_low_in_hold;
  bit           model_to_stim;     // the wake ends in stim
  bit           model_from_hold;   // a withdrawn wake goes back to hold
  logic [5:0]   model_pattern;

  // coverage of the wake rules
  int wakes_withdrawn = 0;
  int retargets = 0;
  int stim_falls_in_wake = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      model_release <= 2'b00;
      model_store <= 2'b00;
      model_stim <= 2'b00;
      model_state <= M_IDLE;
      model_step <= 0;
      model_stim_low_in_hold <= 1'b0;
      model_to_stim <= 1'b0;
      model_from_hold <= 1'b0;
    end else begin
      model_release <= {model_release[0], 1'b1};
      if (model_release[1]) begin
        model_store <= {model_store[0], store};
        model_stim <= {model_stim[0], stim};
        model_stim_low_in_hold <= (model_state == M_HOLD) && !model_stim[1];
        model_step <= model_step + 1;
        case (model_state)
          M_IDLE:
            if (model_store[1]) begin
              model_state <= M_WAKE; model_step <= 0; model_to_stim <= 1'b0; model_from_hold <= 1'b0;
            end
          M_WAKE:
            if (model_to_stim && model_store[1]) begin
              // store outranks the stim: a whole wake from the store, then storage
              model_to_stim <= 1'b0;
              model_step <= 0;
              if (checking) retargets++;
            end else if (model_to_stim ? !model_stim[1] : !model_store[1]) begin
              model_state <= model_from_hold ? M_HOLD : M_IDLE;
              model_step <= 0;
              if (checking) begin
                wakes_withdrawn++;
                if (model_to_stim) stim_falls_in_wake++;
              end
            end else if (model_step == WAKE_CLOCKS - 1) begin
              model_state <= model_to_stim ? M_STIM : M_STORE;
              model_step <= 0;
            end
          M_STORE:
            if (model_step >= 1 && !model_store[1]) begin model_state <= M_SAMPLE; model_step <= 0; end
          M_SAMPLE:
            if (model_step == 2) begin model_state <= M_HOLD; model_step <= 0; end
          M_HOLD:
            if (model_store[1]) begin
              model_state <= M_WAKE; model_step <= 0; model_to_stim <= 1'b0; model_from_hold <= 1'b1;
            end else if (model_stim[1] && model_stim_low_in_hold) begin
              model_state <= M_WAKE; model_step <= 0; model_to_stim <= 1'b1; model_from_hold <= 1'b1;
            end
          M_STIM:
            if (model_store[1]) begin
              model_state <= M_WAKE; model_step <= 0; model_to_stim <= 1'b0; model_from_hold <= 1'b0;
            end else if (!model_stim[1]) begin
              model_state <= M_IDLE; model_step <= 0;
            end
        endcase
      end
    end

  always_comb
    case (model_state)
      M_WAKE:   model_pattern = WAKE;
      M_STORE:  model_pattern = (model_step == 0) ? STORE_ENTER : STORE;
      M_SAMPLE: model_pattern = (model_step == 0) ? OPEN_BP : (model_step == 1) ? OPEN_SMP : OPEN_DAC;
      M_STIM:   model_pattern = STIM;
      default:  model_pattern = IDLE_HOLD;
    endcase

  function automatic bit allowed_pattern(input logic [5:0] value);
    case (value)
      IDLE_HOLD, WAKE, STORE_ENTER, STORE, OPEN_BP, OPEN_SMP, OPEN_DAC, STIM: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  function automatic bit allowed_step(input logic [5:0] from, input logic [5:0] to);
    if (from == to) return from != OPEN_BP && from != OPEN_SMP && from != OPEN_DAC && from != STORE_ENTER;
    case (from)
      IDLE_HOLD:   return to == WAKE;
      WAKE:        return to == STORE_ENTER || to == STIM || to == IDLE_HOLD;
      STORE_ENTER: return to == STORE;
      STORE:       return to == OPEN_BP;
      OPEN_BP:     return to == OPEN_SMP;
      OPEN_SMP:    return to == OPEN_DAC;
      OPEN_DAC:    return to == IDLE_HOLD;
      STIM:        return to == IDLE_HOLD || to == WAKE;
      default:     return 1'b0;
    endcase
  endfunction

  // every invariant, each clock
  logic [5:0] previous = IDLE_HOLD;
  bit         model_was_wake_to_stim = 1'b0;
  int         wake_run = 0;     // clocks of the wake pattern just before this one
  int         closings = 0;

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
      check(!(p_dac && !p_smp) || (!p_bp && previous[5]), "sdac on with s1 open before sbp opened");
      check(!(p_smp && !p_bp) || previous == STORE, "s1 on with sbp off outside the first sampling step");
      check(!(!previous[4] && p_bp) || pattern == IDLE_HOLD, "sbp closed before the sequence ended");
      check(!(p_out && !previous[2]) || model_was_wake_to_stim, "pulse started other than from a wake out of hold");
      // sleep: nothing closes in a sleeping channel, and a closing follows a whole wake
      check(p_wake || !(p_smp || p_dac || p_out), "s1, sdac or s2 closed while asleep");
      if ((p_smp && !previous[5]) || (p_dac && !previous[3]) || (p_out && !previous[2])) begin
        closings++;
        check(previous == WAKE && wake_run >= WAKE_CLOCKS,
              $sformatf("s1, sdac or s2 closed after %0d clocks of wake, %0d needed", wake_run, WAKE_CLOCKS));
      end
      wake_run = (pattern == WAKE) ? wake_run + 1 : 0;
      previous = pattern;
      model_was_wake_to_stim = (model_state == M_WAKE) && model_to_stim && model_from_hold;
    end

  // the gated clock: an edge reaches the registers while a request is high or the channel
  // is awake, and for TAIL_CLOCKS edges after; none later
  int edges_asleep = 0;   // clock edges since one that saw a request or an awake channel
  int gated_edges = 0;
  int clock_edges = 0;
  int stray_edges = 0;

  always @(posedge clk) begin
    if (store !== 1'b0 || stim !== 1'b0 || previous[0] !== 1'b0 || model_release[1] !== 1'b1) edges_asleep = 0;
    else edges_asleep++;
    #1;
    if (checking) begin
      clock_edges++;
      if (dut.gclk === 1'b1) gated_edges++;
      if (dut.gclk === 1'b1 && edges_asleep > TAIL_CLOCKS) begin
        stray_edges++;
        check(1'b0, $sformatf("gated clock ran %0d edges after the channel settled asleep", edges_asleep));
      end
    end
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
    for (int i = 0; i < 6; i++)
      if ($isunknown(pattern[i])) reset_unknowns++;
    check(pattern === IDLE_HOLD, {"idle pattern, asleep, ", where});
  endtask

  // a store held through the wake and 8 clocks of storage, then low into hold
  task automatic store_and_hold(input logic stim_value);
    drive(1'b1, stim_value);
    wait_cycles(WAKE_CLOCKS + 10);
    drive(1'b0, stim_value);
    wait_cycles(8);
  endtask

  // clocks from now until the pattern leaves the wake, counting those with p_wake high
  task automatic measure_wake(output int awake, output logic [5:0] after);
    awake = 0;
    @(negedge clk);
    while (!p_wake && awake < 10) begin
      @(negedge clk);
      awake++;
    end
    awake = 0;
    while (pattern === WAKE && awake < 4 * WAKE_CLOCKS) begin
      @(negedge clk);
      awake++;
    end
    after = pattern;
  endtask

  int edges;
  int awake;
  logic [5:0] after;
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

    // the gated clock stops in a settled idle
    wait_cycles(4);
    edges = gated_edges;
    wait_cycles(20);
    check(gated_edges == edges, $sformatf("%0d gated clock edges in a settled idle", gated_edges - edges));

    // normal cycle; the wake from idle lasts WAKE_CLOCKS
    drive(1'b1, 1'b0);
    measure_wake(awake, after);
    check(awake == WAKE_CLOCKS && after === STORE_ENTER,
          $sformatf("store from idle: %0d clocks of wake then %b, %0d then storage expected", awake, after, WAKE_CLOCKS));
    wait_cycles(8);
    drive(1'b0, 1'b0);
    wait_cycles(8);
    check(pattern === IDLE_HOLD, "hold after store, asleep");
    wait_cycles(4);
    edges = gated_edges;
    wait_cycles(20);
    check(gated_edges == edges, $sformatf("%0d gated clock edges in a settled hold", gated_edges - edges));
    drive(1'b0, 1'b1);
    measure_wake(awake, after);
    check(awake == WAKE_CLOCKS && after === STIM,
          $sformatf("stim from hold: %0d clocks of wake then %b, %0d then stim expected", awake, after, WAKE_CLOCKS));
    wait_cycles(10);
    #1 check(pattern === STIM, "pulse runs while stim is high");
    drive(1'b0, 1'b0);
    wait_cycles(4);
    #1 check(pattern === IDLE_HOLD, "stim low ends the pulse, asleep");

    // stim in idle and during store is ignored, and wakes nothing in idle
    drive(1'b0, 1'b1);
    wait_cycles(6);
    #1 check(pattern === IDLE_HOLD, "stim in idle ignored, asleep");
    drive(1'b0, 1'b0);
    drive(1'b1, 1'b0);
    wait_cycles(3);
    drive(1'b1, 1'b1);
    wait_cycles(WAKE_CLOCKS + 3);
    #1 check(!p_out && p_dac, "stim during the wake and the storage ignored");
    drive(1'b0, 1'b0);
    wait_cycles(8);

    // stim held high through store into hold
    drive(1'b0, 1'b1);
    store_and_hold(1'b1);
    wait_cycles(12);
    #1 check(pattern === IDLE_HOLD, "stim already high on entering hold wakes nothing");
    drive(1'b0, 1'b0);
    wait_cycles(4);
    drive(1'b0, 1'b1);
    wait_cycles(WAKE_CLOCKS + 4);
    #1 check(pattern === STIM, "stim raised again in hold starts a pulse");

    // store during stim ends stim first, stays awake, then a whole wake
    drive(1'b1, 1'b1);
    wait_cycles(2);
    #1 check(pattern === STIM, "store not yet seen");
    wait_cycles(1);
    #1 check(pattern === WAKE, "store in stim: parked and awake first");
    wait_cycles(WAKE_CLOCKS - 1);
    #1 check(pattern === WAKE, "store in stim: the wake's last clock");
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
    while (!p_dac && edges < 4 * WAKE_CLOCKS) begin
      @(posedge clk);
      #1 edges++;
    end
    check(edges == WAKE_CLOCKS + 2,
          $sformatf("sdac closes %0d edges after store sampled high, %0d expected", edges, WAKE_CLOCKS + 2));
    drive(1'b0, 1'b0);
    wait_cycles(8);

    // a stim that falls during its wake: back to hold asleep, and the held value still
    // gives a pulse on the next stim edge
    drive(1'b0, 1'b1);
    wait_cycles(10);
    #1 check(pattern === WAKE, "stim from hold wakes");
    drive(1'b0, 1'b0);
    wait_cycles(3);
    #1 check(pattern === IDLE_HOLD, "stim fallen during the wake: hold, asleep");
    wait_cycles(WAKE_CLOCKS);
    #1 check(pattern === IDLE_HOLD && !p_out, "no pulse from a withdrawn stim");
    drive(1'b0, 1'b1);
    measure_wake(awake, after);
    check(awake == WAKE_CLOCKS && after === STIM, "the held value pulses after a withdrawn stim");
    drive(1'b0, 1'b0);
    wait_cycles(6);

    // a store during a wake headed for stim: a whole wake counted again from the store, so
    // that sdac closes as late after the store as from hold (the port rule counts on it)
    store_and_hold(1'b0);
    drive(1'b0, 1'b1);
    wait_cycles(3);
    #1 check(pattern === WAKE, "stim edge in hold wakes");
    edges = 1;
    drive(1'b1, 1'b1);
    while (pattern === WAKE && edges < 4 * WAKE_CLOCKS) begin
      @(posedge clk);
      #1 edges++;
    end
    check(pattern === STORE_ENTER && edges == WAKE_CLOCKS + 4,
          $sformatf("store retargets the wake: %b after %0d clocks of wake, storage after %0d expected",
                    pattern, edges, WAKE_CLOCKS + 4));
    drive(1'b0, 1'b0);
    wait_cycles(8);

    // a store that falls during its wake: back to where it woke from, sdac never closed
    drive(1'b0, 1'b0);
    wait_cycles(8);
    drive(1'b1, 1'b0);
    wait_cycles(10);
    #1 check(pattern === WAKE, "store from hold wakes");
    drive(1'b0, 1'b0);
    wait_cycles(3);
    #1 check(pattern === IDLE_HOLD, "store fallen during the wake: hold, asleep");
    drive(1'b0, 1'b1);
    measure_wake(awake, after);
    check(after === STIM, "the held value pulses after a withdrawn store");
    drive(1'b0, 1'b0);
    wait_cycles(6);
    drive(1'b1, 1'b0);
    wait_cycles(20);
    drive(1'b0, 1'b0);
    wait_cycles(3);
    #1 check(pattern === IDLE_HOLD, "store fallen during a wake from idle: idle, asleep");
    drive(1'b0, 1'b1);
    wait_cycles(WAKE_CLOCKS + 6);
    #1 check(pattern === IDLE_HOLD, "no stored value after a withdrawn store from idle");
    drive(1'b0, 1'b0);
    wait_cycles(6);

    // reset during stim: idle and asleep at once, without a clock edge
    store_and_hold(1'b0);
    drive(1'b0, 1'b1);
    wait_cycles(WAKE_CLOCKS + 4);
    #1 check(pattern === STIM, "pulse before reset");
    @(posedge clk);
    #20 rst_n = 1'b0;
    checking = 1'b0;
    #1 count_unknowns("at reset during stim");
    previous = IDLE_HOLD;
    wake_run = 0;
    drive(1'b0, 1'b0);
    #10 rst_n = 1'b1;
    wait_cycles(3);
    checking = 1'b1;

    // reset during a wake: asleep at once
    drive(1'b1, 1'b0);
    wait_cycles(10);
    #1 check(pattern === WAKE, "wake before reset");
    @(posedge clk);
    #20 rst_n = 1'b0;
    checking = 1'b0;
    #1 count_unknowns("at reset during a wake");
    previous = IDLE_HOLD;
    wake_run = 0;
    drive(1'b0, 1'b0);
    #10 rst_n = 1'b1;
    wait_cycles(3);
    checking = 1'b1;

    // requests seen on one edge only, into a settled hold, then a settled idle: a wake of
    // one clock, then back asleep
    drive(1'b0, 1'b0);
    store_and_hold(1'b0);
    wait_cycles(8);
    drive(1'b1, 1'b0);
    drive(1'b0, 1'b0);
    wait_cycles(2);
    #1 check(pattern === WAKE, "store seen on one edge wakes");
    wait_cycles(1);
    #1 check(pattern === IDLE_HOLD, "store seen on one edge: back to hold");
    wait_cycles(8);
    drive(1'b0, 1'b1);
    drive(1'b0, 1'b0);
    wait_cycles(2);
    #1 check(pattern === WAKE, "stim seen on one edge wakes");
    wait_cycles(1);
    #1 check(pattern === IDLE_HOLD, "stim seen on one edge: back to hold");
    wait_cycles(8);
    drive(1'b0, 1'b1);
    measure_wake(awake, after);
    check(awake == WAKE_CLOCKS && after === STIM, "hold still pulses after requests of one edge");
    drive(1'b0, 1'b0);
    wait_cycles(8);
    drive(1'b1, 1'b0);
    drive(1'b0, 1'b0);
    wait_cycles(3);
    #1 check(pattern === IDLE_HOLD, "store seen on one edge in idle: back to idle");
    wait_cycles(8);
    drive(1'b0, 1'b1);
    wait_cycles(WAKE_CLOCKS + 6);
    #1 check(pattern === IDLE_HOLD, "stim in idle after a store of one edge wakes nothing");
    drive(1'b0, 1'b0);
    wait_cycles(8);

    // seeded random store and stim, some seen on one edge only; one step in four holds its
    // inputs for about a wake
    random_state = SEED;
    edges = gated_edges;
    for (int cycle = 0; cycle < RANDOM_CYCLES; ) begin
      int hold_cycles;
      int choice;
      choice = next_random() % 8;
      hold_cycles = next_random() % 13;
      if (next_random() % 4 == 0) hold_cycles += WAKE_CLOCKS - 8 + next_random() % 16;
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
    check(wakes_withdrawn >= 200 && retargets >= 50 && stim_falls_in_wake >= 80,
          "random run covers withdrawn wakes, retargeted wakes and stims fallen in a wake");
    $display("random run: %0d stores, %0d pulses, %0d stores during stim, %0d stim edges ignored",
             stores, pulses, stores_in_stim, stims_ignored);
    $display("random run: %0d wakes withdrawn (%0d by stim), %0d retargeted to storage, %0d closings",
             wakes_withdrawn, stim_falls_in_wake, retargets, closings);
    $display("gated clock: %0d of %0d edges passed over the whole bench, %0d after settling asleep",
             gated_edges, clock_edges, stray_edges);

    checking = 1'b0;
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
