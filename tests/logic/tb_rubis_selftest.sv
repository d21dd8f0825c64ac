`timescale 1ns / 1ps

module tb_rubis_selftest;

  localparam int PERIOD = 50;
  localparam int TEST_LIMIT = 400;      // cycles from test_start to test_done, at most
  localparam int TEST_CYCLES = 290;     // a whole test with a working driver, 283 expected
  localparam int WAKE_CLOCKS = 30;      // the channel's wake before s1, sdac or s2 closes
  localparam int PULSE_MIN = 40;        // blanking and check window, in cycles
  localparam real FULL_SCALE_UA = 500.0;
  localparam real LOW_CODE_UA = 31.0;
  localparam real HEADROOM_V = 3.0;     // vdd 3.3 V less the 0.3 V knee
  localparam int FLAG_DELAY = 100;      // ns, knee to flag

  typedef enum {
    NORMAL,         // flag follows the load
    GLITCHES,       // plus the flag high in the first 400 ns of stim and 100 ns after it
    STUCK_LOW,
    STUCK_HIGH,
    OUTSIDE_ONLY,   // flag high outside stim only
    LATE_LOW,       // low load: flag rises 1.7 us into stim
    SLOW_HIGH,      // high load: flag rises 1.2 us into stim, as vc's slew gives at ff_hot
    NO_FULL_SCALE,  // the driver stores the low code whatever dac_fs says
    SWAPPED_LOADS   // tl_lo enables 12 kohm and tl_hi 3 kohm
  } driver_mode_t;

  logic clk = 1'b0;
  bit   clock_on = 1'b0;
  logic rst_n, store, stim, tl_lo, tl_hi, test_start, flag;
  logic p_smp, p_bp, p_dac, p_out, p_park, p_wake, tl_lo_o, tl_hi_o, dac_fs, test_done, test_pass;

  rubis_logic dut (
    .clk(clk), .rst_n(rst_n), .store(store), .stim(stim), .tl_lo(tl_lo), .tl_hi(tl_hi),
    .test_start(test_start), .flag(flag),
    .p_smp(p_smp), .p_bp(p_bp), .p_dac(p_dac), .p_out(p_out), .p_park(p_park), .p_wake(p_wake),
    .tl_lo_o(tl_lo_o), .tl_hi_o(tl_hi_o), .dac_fs(dac_fs),
    .test_done(test_done), .test_pass(test_pass)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  wire [10:0] outputs = {p_smp, p_bp, p_dac, p_out, p_park, p_wake, tl_lo_o, tl_hi_o, dac_fs, test_done, test_pass};

  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;
  bit forcing = 1'b0;    // s2's drive forced: the reference comparison pauses

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      if (failed <= 30) $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // behavioural driver: holds what the dac line carries when s1 opens, sinks it in stim
  driver_mode_t mode = NORMAL;
  real          held_ua = 0.0;
  real          load_kohm = 1.0e9;
  bit           knee;
  logic         knee_flag;
  logic         glitch = 1'b0;
  logic         late = 1'b0;
  time          stim_rise;

  always @(negedge p_smp)
    held_ua = (dac_fs === 1'b1 && mode != NO_FULL_SCALE) ? FULL_SCALE_UA : LOW_CODE_UA;

  always @* begin
    case ({tl_lo_o ^ (mode == SWAPPED_LOADS), tl_hi_o ^ (mode == SWAPPED_LOADS)})
      2'b10:   load_kohm = 3.0;
      2'b01:   load_kohm = 12.0;
      2'b11:   load_kohm = 2.4;
      default: load_kohm = 1.0e9;
    endcase
    knee = held_ua * 1.0e-3 * load_kohm > HEADROOM_V;
  end

  assign #(FLAG_DELAY) knee_flag = p_out && knee;

  // hazards that the flag may show outside the sampled window
  always @(posedge p_out) begin
    stim_rise = $time;
    glitch <= 1'b1;
    glitch <= #400 1'b0;
  end
  always @(negedge p_out) begin
    glitch <= 1'b1;
    glitch <= #100 1'b0;
  end
  always @(posedge p_out) if (mode == LATE_LOW && tl_lo_o) late <= #1700 1'b1;
  always @(negedge p_out) late <= 1'b0;
  logic slow = 1'b0;
  always @(posedge p_out) if (mode == SLOW_HIGH) slow <= #1200 1'b1;
  always @(negedge p_out) slow <= 1'b0;

  always_comb
    case (mode)
      GLITCHES:     flag = knee_flag || glitch;
      STUCK_LOW:    flag = 1'b0;
      STUCK_HIGH:   flag = 1'b1;
      OUTSIDE_ONLY: flag = !p_out;
      LATE_LOW:     flag = knee_flag || late;
      SLOW_HIGH:    flag = knee_flag && slow;
      default:      flag = knee_flag;
    endcase

  // invariants of a test, each clock
  bit testing = 1'b0;
  bit user_owns = 1'b0;
  int stores = 0;
  int pulses = 0;
  int pulse_cycles = 0;
  int pulse_lo = 0;
  int pulse_hi = 0;
  int short_pulses = 0;
  int done_rises = 0;

  always @(negedge clk) begin
    if (testing) begin
      check(!(tl_lo_o && tl_hi_o), "both test loads on");
      check(!p_dac || dac_fs, "sdac closed without full scale requested");
      check(!p_out || (tl_lo_o ^ tl_hi_o), "stim without exactly one test load");
      check(!$isunknown(outputs), "output unknown in a test");
      if (p_out) pulse_cycles++;
    end
    if (user_owns) begin
      check(tl_lo_o === tl_lo && tl_hi_o === tl_hi, "test loads not passed through");
`ifndef GATE_LEVEL
      check(dut.phase_store === store && dut.phase_stim === stim, "store or stim not passed through");
`endif
      check(dac_fs === 1'b0, "full scale requested outside a test");
    end
  end

  always @(posedge p_smp) if (testing) stores++;
  always @(posedge p_out) if (testing) begin
    pulses++;
    pulse_cycles = 0;
    if (tl_lo_o) pulse_lo++;
    if (tl_hi_o) pulse_hi++;
  end
  always @(negedge p_out) if (testing && pulse_cycles < PULSE_MIN) short_pulses++;
  always @(posedge test_done) done_rises++;

  // sleep: nothing closes in a sleeping channel, and a closing follows a whole wake
  logic [2:0] closed_before = 3'b000;
  int         awake_clocks = 0;

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      check(p_wake || !(p_smp || p_dac || p_out), "s1, sdac or s2 closed while asleep");
      if (|({p_smp, p_dac, p_out} & ~closed_before))
        check(awake_clocks >= WAKE_CLOCKS,
              $sformatf("s1, sdac or s2 closed after %0d clocks awake, %0d needed", awake_clocks, WAKE_CLOCKS));
    end
    closed_before = {p_smp, p_dac, p_out};
    awake_clocks = (p_wake === 1'b1) ? awake_clocks + 1 : 0;
  end

`ifndef GATE_LEVEL
  // the phase generator behind the channel's shared clock gate against one with its own
  // gate and the same store and stim: a request lost by the gate shows as a difference
  logic r_smp, r_bp, r_dac, r_out, r_park, r_wake;

  rubis_phase reference (
    .clk(clk), .rst_n(rst_n), .store(dut.phase_store), .stim(dut.phase_stim),
    .p_smp(r_smp), .p_bp(r_bp), .p_dac(r_dac), .p_out(r_out), .p_park(r_park), .p_wake(r_wake)
  );

  int compared = 0;
  int gated_edges = 0;
  int quiet_edges = 0;   // clock edges since one that saw a request, a test or an awake channel

  always @(negedge clk)
    if (rst_n === 1'b1 && !forcing) begin
      compared++;
      check({p_smp, p_bp, p_dac, p_out, p_park, p_wake} === {r_smp, r_bp, r_dac, r_out, r_park, r_wake},
            $sformatf("phase outputs %b, own-gated phase generator %b",
                      {p_smp, p_bp, p_dac, p_out, p_park, p_wake}, {r_smp, r_bp, r_dac, r_out, r_park, r_wake}));
    end

  // asleep and settled, the channel's gated clock stops: self-test and phase generator
  always @(posedge clk) begin
    if (dut.phase_store !== 1'b0 || dut.phase_stim !== 1'b0 || p_wake !== 1'b0 || dut.test_busy !== 1'b0)
      quiet_edges = 0;
    else quiet_edges++;
    #1;
    if (dut.gclk === 1'b1) gated_edges++;
    if (rst_n === 1'b1) check(!(dut.gclk === 1'b1 && quiet_edges > 3),
                              $sformatf("gated clock ran %0d edges after the channel settled", quiet_edges));
  end
`endif

  // port rule: full scale stays on the line for 3 edges after our store ends
  int edges_after_sdac = 99;
  always @(posedge clk) begin
    if (p_dac) edges_after_sdac = 0;
    else if (edges_after_sdac < 99) edges_after_sdac++;
    if (testing && edges_after_sdac <= 3) check(dac_fs === 1'b1, "full scale dropped within 3 edges of sdac opening");
  end

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic pulse_start();
    @(posedge clk);
    #10 test_start = 1'b1;
    wait_cycles(3);
    #10 test_start = 1'b0;
  endtask

  task automatic count_unknowns(input string where);
    for (int i = 0; i < 11; i++)
      if ($isunknown(outputs[i])) reset_unknowns++;
    check(!$isunknown(outputs), {"outputs defined ", where});
    check(outputs === 11'b01001000000, {"idle outputs, asleep, ", where});
  endtask

  // one whole test with the driver in a given mode, and its expected result
  task automatic run_test(input driver_mode_t run_mode, input bit expect_pass, input string name);
    int cycles;
    mode = run_mode;
    user_owns = 1'b0;
    stores = 0;
    pulses = 0;
    pulse_lo = 0;
    pulse_hi = 0;
    short_pulses = 0;
    done_rises = 0;
    testing = 1'b1;
    pulse_start();
    check(!test_done && !test_pass, {name, ": result cleared by test_start"});
    cycles = 0;
    while (!test_done && cycles < TEST_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    testing = 1'b0;
    check(test_done === 1'b1, $sformatf("%s: test_done after %0d cycles", name, cycles));
    check(test_pass === expect_pass, $sformatf("%s: test_pass %b, %b expected", name, test_pass, expect_pass));
    check(stores == 2, $sformatf("%s: %0d stores, 2 expected", name, stores));
    check(cycles <= TEST_CYCLES, $sformatf("%s: %0d cycles, %0d at most", name, cycles, TEST_CYCLES));
    if (expect_pass) begin
      check(pulses == 2 && pulse_lo == 1 && pulse_hi == 1,
            $sformatf("%s: %0d pulses (%0d low load, %0d high), one of each expected", name, pulses, pulse_lo, pulse_hi));
      check(short_pulses == 0, $sformatf("%s: %0d pulses shorter than the blanking and window", name, short_pulses));
    end
    check(done_rises == 1, $sformatf("%s: test_done rose %0d times", name, done_rises));
    $display("%s: test_pass = %b after %0d cycles, %0d stores, %0d pulses", name, test_pass, cycles, stores, pulses);
    wait_cycles(4);
    user_owns = 1'b1;
  endtask

  int unsigned random_state = 32'd2718;

  function automatic int unsigned next_random();
    random_state = random_state * 32'd1103515245 + 32'd12345;
    return random_state >> 8;
  endfunction

  // inputs change in the first half of a period, away from the compare on the falling edge
  task automatic user_activity(input int cycles);
    for (int i = 0; i < cycles; i++) begin
      @(posedge clk);
      #(2 + next_random() % 20);
      case (next_random() % 4)
        0: store = ~store;
        1: stim = ~stim;
        2: tl_lo = ~tl_lo;
        default: tl_hi = ~tl_hi;
      endcase
    end
    @(posedge clk);
    #10 {store, stim, tl_lo, tl_hi} = 4'b0000;
    wait_cycles(8);
  endtask

  int cycles;

  initial begin
    // reset with every input unknown; the clock starts after reset
    {rst_n, store, stim, tl_lo, tl_hi, test_start} = 'x;
    #(3 * PERIOD + 5);
    rst_n = 1'b0;
    #1 count_unknowns("at reset assertion");
    clock_on = 1'b1;
    wait_cycles(3);
    #1 count_unknowns("with unknown inputs in reset");
    {store, stim, tl_lo, tl_hi, test_start} = 5'b00000;
    wait_cycles(1);
    #10 rst_n = 1'b1;
    for (int i = 0; i < 4; i++) begin
      @(negedge clk);
      count_unknowns("during reset release");
    end
    user_owns = 1'b1;

    // user controls pass through, no result before a test
    user_activity(60);
    check(!test_done && !test_pass, "no result before a test");

    // a good driver passes, also with the hazards outside the window
    run_test(NORMAL, 1'b1, "good driver");
    user_activity(40);
    check(test_done && test_pass, "result held until the next test_start");
    run_test(GLITCHES, 1'b1, "flag high in blanking and after stim");

    // a bad driver fails
    run_test(STUCK_LOW, 1'b0, "flag stuck low");
    run_test(STUCK_HIGH, 1'b0, "flag stuck high");
    run_test(OUTSIDE_ONLY, 1'b0, "flag high outside stim only");
    run_test(LATE_LOW, 1'b0, "flag rising late into the low load");
    run_test(SLOW_HIGH, 1'b1, "flag rising 1.2 us into the high load");
    run_test(NO_FULL_SCALE, 1'b0, "low code stored");
    run_test(SWAPPED_LOADS, 1'b0, "test loads swapped");

    // s2's drive, which the self-test reads back, forced low throughout or for two cycles
    // inside the first check window
    forcing = 1'b1;
    force dut.p_out = 1'b0;
    run_test(NORMAL, 1'b0, "s2 drive held low");
    release dut.p_out;
    fork
      run_test(NORMAL, 1'b0, "s2 drive lost in the window");
      begin
        @(posedge p_out);
        wait_cycles(30);
        #10 force dut.p_out = 1'b0;
        wait_cycles(2);
        #10 release dut.p_out;
      end
    join

    // sdac's drive, from which the self-test counts the storage, held low: no storage seen
    force dut.p_dac = 1'b0;
    run_test(NORMAL, 1'b0, "sdac drive held low");
    release dut.p_dac;
    forcing = 1'b0;

    run_test(NORMAL, 1'b1, "good driver after failures");

    // user controls are ignored during a test
    fork
      run_test(NORMAL, 1'b1, "user toggling during a test");
      begin
        wait_cycles(6);
        for (int i = 0; i < 100 && !test_done; i++) begin
          @(posedge clk);
          #(2 + next_random() % 46);
          {store, stim, tl_lo, tl_hi} = 4'(next_random() % 16);
        end
        {store, stim, tl_lo, tl_hi} = 4'b0000;
      end
    join

    // test_start during a test: ignored, one result at the normal time
    fork
      run_test(NORMAL, 1'b1, "test_start again during a test");
      begin
        wait_cycles(60);
        pulse_start();
        wait_cycles(40);
        pulse_start();
      end
    join

    // test_start held high: one test only
    mode = NORMAL;
    user_owns = 1'b0;
    testing = 1'b1;
    @(posedge clk);
    #10 test_start = 1'b1;
    wait_cycles(4);
    check(!test_done, "held test_start clears the result");
    cycles = 0;
    while (!test_done && cycles < TEST_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    check(test_done && test_pass, "test with test_start held high");
    stores = 0;
    wait_cycles(200);
    check(stores == 0 && test_done, "held test_start starts no second test");
    testing = 1'b0;
    user_owns = 1'b1;
    #10 test_start = 1'b0;
    wait_cycles(4);

    // reset in the middle of the high-load stimulation: idle at once, result cleared
    mode = NORMAL;
    user_owns = 1'b0;
    pulse_start();
    cycles = 0;
    while (!(p_out && tl_hi_o) && cycles < TEST_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    check(p_out && tl_hi_o, "high-load stimulation reached before reset");
    wait_cycles(10);
    #20 rst_n = 1'b0;
    #1 count_unknowns("at reset during a test");
    wait_cycles(2);
    #10 rst_n = 1'b1;
    wait_cycles(3);
    user_owns = 1'b1;
    wait_cycles(100);
    check(!test_done && !test_pass && !dac_fs, "no result and no test after reset");
    run_test(NORMAL, 1'b1, "good driver after reset");

    // reset in the middle of the first storage
    user_owns = 1'b0;
    pulse_start();
    cycles = 0;
    while (!p_dac && cycles < TEST_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    wait_cycles(3);
    #20 rst_n = 1'b0;
    #1 count_unknowns("at reset during storage");
    wait_cycles(2);
    #10 rst_n = 1'b1;
    wait_cycles(3);
    user_owns = 1'b1;
    run_test(STUCK_HIGH, 1'b0, "flag stuck high after reset");

    user_owns = 1'b0;
`ifndef GATE_LEVEL
    $display("phase outputs compared on %0d clocks; gated clock passed %0d edges", compared, gated_edges);
`endif
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
