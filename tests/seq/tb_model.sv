// ============================================================================
// tb_model.sv
// Sequencer behind pgate against its cycle-table reference model
// ============================================================================

`timescale 1ns/1ps

module tb_model;

  // ---------------------------------------------------------------------------
  // Cycle table
  // ---------------------------------------------------------------------------

  // Cycles counted from the edge that accepts START, or from the first rising
  // edge after the falling edge that wakes the macro. These are typed in here,
  // never taken from the sequencer's parameters.
  localparam int AZ1_END      = 9;
  localparam int AZC_END      = 10;
  localparam int ZERO_END     = 11;
  localparam int SIGNAL_START = 12;
  localparam int HOLD_START   = 18;
  localparam int SIGNAL_END   = 19;
  localparam int WINDOW_END   = 29;
  localparam int POWER_UP     = 4;

  localparam int DIRECTED_SEED = 20261221;
  localparam int RANDOM_SEED   = 7331;
  localparam int RANDOM_CYCLES = 40000;

  localparam logic [6:0] SLEEP_VALUES = 7'b1000000;

  logic CLK = 1'b0, RST_N = 1'bx, START = 1'b0, KEEP = 1'b0;
  logic PD, AZ1, AZC, ZERO, SIG, TRK, VALID;

  int failures = 0;
  int checks   = 0;
  int seed     = DIRECTED_SEED;

  giraz_logic dut (.*);

  always #50 CLK = ~CLK;

  // ---------------------------------------------------------------------------
  // Coverage
  // ---------------------------------------------------------------------------

  // Each START bin is the model cycle at the rising edge that samples START
  // (bin 0 is awake and idle). The wake bins are START at a falling edge
  // while asleep, against a sleep request, and at each rising edge of the
  // power-up. Each reset bin is a group of cycles: idle, auto-zero, gaps,
  // signal, hold edge, read window, asleep, power-up. The model samples them
  // before it moves, so no bin races the model at an edge.
  int start_bins [0:WINDOW_END];
  int wake_bins  [0:POWER_UP + 1];
  int keep_bins  [0:1];
  int reset_bins [0:7];
  bit covering = 1'b0;

  function automatic int reset_group(int n, bit asleep, int woken);
    if (asleep)            return 6;
    if (woken <= POWER_UP) return 7;
    if (n < 0)             return 0;
    if (n < AZ1_END)       return 1;
    if (n < SIGNAL_START)  return 2;
    if (n < HOLD_START)    return 3;
    if (n < SIGNAL_END)    return 4;
    return 5;
  endfunction

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  bit model_armed   = 1'b0;
  bit model_asleep  = 1'b1;
  int model_cycle   = -1;
  bit model_pd      = 1'b1;
  bit model_request = 1'b0;
  bit model_waking  = 1'b0;
  int model_woken   = POWER_UP + 1;

  function automatic logic [6:0] model_outputs();
    int n;
    bit on;
    if (model_asleep) return SLEEP_VALUES;
    n  = model_cycle;
    on = n >= 0;
    return {model_pd,
            on && n < AZ1_END,
            on && n < AZC_END,
            on && n < ZERO_END,
            on && n >= SIGNAL_START && n < SIGNAL_END,
            on && n >= SIGNAL_START && n < HOLD_START,
            on && n >= HOLD_START && n < WINDOW_END};
  endfunction

  // START counts as busy through the edge that opens SIG.
  function automatic bit model_busy();
    return model_cycle >= 0 && model_cycle < SIGNAL_END;
  endfunction

  always @(negedge RST_N) begin
    if (covering) reset_bins[reset_group(model_cycle, model_asleep, model_woken)]++;
    model_armed   = 1'b1;
    model_asleep  = 1'b1;
    model_cycle   = -1;
    model_pd      = 1'b1;
    model_request = 1'b0;
    model_waking  = 1'b0;
    model_woken   = POWER_UP + 1;
  end

  // The wake's first rising edge is its cycle-0 edge, so it takes no step.
  always @(posedge CLK)
    if (RST_N === 1'b1 && !model_asleep) begin
      bit busy;
      busy = model_busy();
      if (covering) begin
        if (START && model_woken < POWER_UP) wake_bins[2 + model_woken]++;
        else if (START) start_bins[model_cycle + 1]++;
        if (model_cycle == SIGNAL_END - 1) keep_bins[KEEP]++;
      end
      if (model_woken <= POWER_UP) model_woken++;

      if (model_waking) model_waking = 1'b0;
      else if (START && !busy) begin
        model_cycle   = 0;
        model_pd      = 1'b0;
        model_request = 1'b0;
      end else begin
        if (model_cycle >= 0) model_cycle++;
        if (model_cycle == SIGNAL_END) model_pd = !KEEP;
        else if (!busy && !KEEP) model_pd = 1'b1;
        if (model_cycle == WINDOW_END) model_cycle = -1;
        model_request = model_cycle < 0 && !KEEP;
      end
    end

  // A START at the falling edge wakes the macro, or keeps it awake against
  // a sleep request.
  always @(negedge CLK)
    if (RST_N === 1'b1) begin
      if (covering && START) begin
        if (model_asleep)       wake_bins[0]++;
        else if (model_request) wake_bins[1]++;
      end
      if (START && model_asleep) begin
        model_asleep  = 1'b0;
        model_cycle   = 0;
        model_pd      = 1'b0;
        model_request = 1'b0;
        model_waking  = 1'b1;
        model_woken   = 0;
      end else if (!START && model_request && !model_asleep) begin
        model_asleep = 1'b1;
        model_cycle  = -1;
      end
    end

  // ---------------------------------------------------------------------------
  // Output comparison
  // ---------------------------------------------------------------------------

  realtime last_clock_edge = -1.0;
  realtime last_reset_edge = -1.0;

  always @(CLK)           last_clock_edge = $realtime;
  always @(negedge RST_N) last_reset_edge = $realtime;

  function automatic logic [6:0] outputs();
    return {PD, AZ1, AZC, ZERO, SIG, TRK, VALID};
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= 40) $display("FAIL %0t %s", $time, message);
  endtask

  // The header must be off exactly while the model sleeps, because an awake
  // idle macro with PD high shows the same outputs as a sleeping one.
  task automatic compare(string where);
    logic [6:0] want;
    if (!model_armed) return;
    want = model_outputs();
    checks += 8;
    if (outputs() !== want)
      fail($sformatf("%s cycle %0d: PD AZ1 AZC ZERO SIG TRK VALID = %b, model %b",
                     where, model_cycle, outputs(), want));
    if (dut.VDD_SEQ !== !model_asleep)
      fail($sformatf("%s: header %b, model asleep %b", where, dut.VDD_SEQ, model_asleep));
  endtask

  always @(posedge CLK)   #1 compare("after rising edge");
  always @(negedge CLK)   #1 compare("after falling edge");
  always @(negedge RST_N) #0.5 compare("reset");

  // An output may move only at a clock edge or at reset, and never to x.
  always @(PD, AZ1, AZC, ZERO, SIG, TRK, VALID)
    if (model_armed) begin
      if ($realtime != last_clock_edge && $realtime != last_reset_edge)
        fail($sformatf("output moved between edges: %b", outputs()));
      if (^outputs() === 1'bx)
        fail($sformatf("unknown output: %b", outputs()));
    end

  // ---------------------------------------------------------------------------
  // Break before make
  // ---------------------------------------------------------------------------

  realtime az1_open_time = 0.0;
  realtime azc_open_time = 0.0;

  always @(ZERO, SIG, AZC, TRK)
    if (model_armed) begin
      checks++;
      if ((ZERO && SIG) || (AZC && SIG) || (AZC && TRK))
        fail($sformatf("overlap ZERO=%b AZC=%b SIG=%b TRK=%b", ZERO, AZC, SIG, TRK));
    end

  // Reset opens every switch at once, so the order holds only outside it.
  always @(negedge AZ1) az1_open_time = $realtime;

  always @(negedge AZC) begin
    azc_open_time = $realtime;
    if (model_armed && $realtime != last_reset_edge) begin
      checks++;
      if (AZ1 !== 1'b0 || az1_open_time >= $realtime) fail("AZC opened before AZ1");
    end
  end

  always @(negedge ZERO)
    if (model_armed && $realtime != last_reset_edge) begin
      checks++;
      if (AZC !== 1'b0 || azc_open_time >= $realtime) fail("ZERO opened before AZC");
    end

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  function automatic int pick(int low, int high);
    int span;
    span = high - low + 1;
    return low + (($random(seed) % span) + span) % span;
  endfunction

  // Synchronous inputs are launched in the high half of CLK, from 0.2 ns
  // after the rising edge, and fixed_launch pins the delay in the race cases.
  realtime fixed_launch = 0.0;

  function automatic realtime launch();
    if (fixed_launch > 0.0) return fixed_launch;
    return (pick(0, 1) ? pick(200, 5000) : pick(5000, 45000)) * 1ps;
  endfunction

  // The asynchronous reset moves at least 2 ns clear of either clock edge,
  // because a change on an edge may fall in either of two cycles.
  function automatic realtime reset_time(int low_ps, int high_ps);
    int at;
    do at = pick(low_ps, high_ps); while (at > 48000 && at < 52000);
    return at * 1ps;
  endfunction

  task automatic cycle(bit start_next, bit keep_next, bit reset_fall = 1'b0, bit reset_rise = 1'b0);
    realtime start_at, keep_at, fall_at, rise_at;
    @(posedge CLK);
    start_at = launch();
    keep_at  = launch();
    fall_at  = reset_time(2000, reset_rise ? 90000 : 98000);
    rise_at  = reset_fall ? reset_time(int'(fall_at / 1ps) + 1000, 98000) : reset_time(2000, 98000);
    fork
      begin #(start_at) START = start_next; end
      begin #(keep_at)  KEEP  = keep_next;  end
      if (reset_fall) begin #(fall_at) RST_N = 1'b0; end
      if (reset_rise) begin #(rise_at) RST_N = 1'b1; end
    join
  endtask

  task automatic idle(int count, bit keep_value = 1'b0);
    repeat (count) cycle(1'b0, keep_value);
  endtask

  task automatic reset_pulse(int low_cycles, bit start_value = 1'b0);
    if (low_cycles == 0) cycle(start_value, KEEP, 1'b1, 1'b1);
    else begin
      cycle(start_value, KEEP, 1'b1, 1'b0);
      repeat (low_cycles - 1) cycle(start_value, KEEP);
      cycle(start_value, KEEP, 1'b0, 1'b1);
    end
  endtask

  // Input changes made by the next cycle call are sampled at the edge that
  // leaves the model at target + 1.
  task automatic run_until(int target, bit keep_value);
    int guard;
    guard = 0;
    while (model_cycle != target && guard < 64) begin
      cycle(1'b0, keep_value);
      guard++;
    end
    if (model_cycle != target) fail($sformatf("stimulus never reached cycle %0d", target));
  endtask

  task automatic convert(bit keep_value);
    cycle(1'b1, keep_value);
    cycle(1'b0, keep_value);
  endtask

  // START high for the one rising edge that samples it at model cycle target
  task automatic start_at_cycle(int target, bit keep_value);
    convert(keep_value);
    if (target > 0) run_until(target - 1, keep_value);
    cycle(1'b1, keep_value);
    cycle(1'b0, keep_value);
  endtask

  // The next rising edge raises SLEEP, from the window end or from KEEP
  // falling while idle.
  task automatic approach_sleep(bit from_idle);
    if (from_idle) begin
      convert(1'b1);
      run_until(WINDOW_END - 1, 1'b1);
      idle(3, 1'b1);
      cycle(1'b0, 1'b0);
    end else begin
      convert(1'b0);
      run_until(WINDOW_END - 1, 1'b0);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Directed cases
  // ---------------------------------------------------------------------------

  task automatic directed;
    // power-up reset, then a single START at each edge after release
    #3 RST_N = 1'b0;
    for (int offset = 0; offset < 4; offset++) begin
      reset_pulse(2);
      repeat (offset) cycle(1'b0, 1'b0);
      cycle(1'b1, 1'b0);
      idle(36);
    end

    // START sampled at every cycle of a conversion, KEEP low and high
    for (int keep_value = 0; keep_value < 2; keep_value++)
      for (int target = 0; target < WINDOW_END; target++) begin
        start_at_cycle(target, keep_value);
        idle(34, keep_value);
        idle(3);
      end

    // START held high, so every read window restarts
    repeat (75) cycle(1'b1, 1'b0);
    repeat (75) cycle(1'b1, 1'b1);
    idle(40);

    // KEEP falling at every cycle of the window and in the three after it
    for (int fall = SIGNAL_END - 3; fall < WINDOW_END + 3; fall++) begin
      convert(1'b1);
      run_until(fall < WINDOW_END ? fall : WINDOW_END - 1, 1'b1);
      if (fall >= WINDOW_END) idle(fall - WINDOW_END + 1, 1'b1);
      idle(36);
    end

    // KEEP low while awake and idle, with and without START at the same edge
    convert(1'b1);
    idle(35, 1'b1);
    cycle(1'b1, 1'b0);
    idle(35);
    convert(1'b1);
    idle(35, 1'b1);
    idle(5);

    // sleep entry raced by START in the cycle that SLEEP rises, the next and
    // the one after, launched 0.2 ns and 5 ns after the edge
    for (int slow = 0; slow < 2; slow++)
      for (int from_idle = 0; from_idle < 2; from_idle++)
        for (int lag = 0; lag < 3; lag++) begin
          approach_sleep(from_idle);
          fixed_launch = slow ? 5ns : 0.2ns;
          idle(lag);
          convert(1'b0);
          fixed_launch = 0.0;
          idle(36);
        end

    // START in each cycle of the power-up, and held through it
    for (int lag = 1; lag <= POWER_UP + 1; lag++) begin
      cycle(1'b1, 1'b0);
      repeat (lag - 1) cycle(1'b0, 1'b0);
      cycle(1'b1, 1'b0);
      idle(36);
    end
    repeat (POWER_UP + 2) cycle(1'b1, 1'b0);
    idle(36);

    // RST_N in each half cycle of the power-up, from the wake edge on
    for (int half = 0; half < 2 * (POWER_UP + 1); half++) begin
      @(posedge CLK);
      fork
        begin #1ns START = 1'b1; #100ns START = 1'b0; end
        begin #(70ns + half * 50ns) RST_N = 1'b0; #100ns RST_N = 1'b1; end
      join
      idle(3);
      convert(1'b0);
      idle(34);
    end

    // reset in every cycle, held from none to three cycles
    for (int target = -1; target < WINDOW_END; target++) begin
      if (target >= 0) begin
        convert(target[0]);
        run_until(target, target[0]);
      end
      reset_pulse(pick(0, 3));
      idle(2);
      convert(1'b0);
      idle(34);
    end

    // START held across a reset and its release
    repeat (5) cycle(1'b1, 1'b0);
    reset_pulse(2, 1'b1);
    repeat (40) cycle(1'b1, 1'b0);
    idle(40);

    // START pulses wholly inside the low half of CLK wake nothing and start
    // nothing: asleep, busy, in the window and awake idle
    for (int where = 0; where < 4; where++) begin
      case (where)
        0: idle(3);
        1: begin convert(1'b1); run_until(5, 1'b1); end
        2: begin convert(1'b1); run_until(22, 1'b1); end
        3: begin convert(1'b1); run_until(WINDOW_END - 1, 1'b1); idle(3, 1'b1); end
      endcase
      @(posedge CLK);
      #55ns START = 1'b1;
      #40ns START = 1'b0;
      idle(36, where > 0);
      idle(3);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Constrained-random run
  // ---------------------------------------------------------------------------

  task automatic random_run(int count);
    int  mode, mode_left, target, reset_left;
    bit  start_next, keep_next, fall, rise;
    mode       = 0;
    mode_left  = 0;
    target     = 0;
    reset_left = -1;
    keep_next  = KEEP;
    seed       = RANDOM_SEED;
    covering   = 1'b1;

    for (int n = 0; n < count; n++) begin
      if (mode_left == 0) begin
        mode      = pick(0, 4);
        mode_left = pick(5, 120);
        target    = pick(SIGNAL_END - 4, WINDOW_END);
      end
      mode_left--;

      // START patterns
      case (mode)
        0: start_next = 1'b0;
        1: start_next = pick(0, 29) == 0;
        2: start_next = pick(0, 1);
        3: start_next = 1'b1;
        default: start_next = model_cycle == target - 1 || model_request || model_asleep && pick(0, 9) == 0;
      endcase

      if (pick(0, 24) == 0) keep_next = !keep_next;

      // reset pulses of zero to four cycles
      fall = 1'b0;
      rise = 1'b0;
      if (reset_left >= 0) reset_left--;
      else if (pick(0, 199) == 0) begin
        fall       = 1'b1;
        reset_left = pick(0, 4);
      end
      if (reset_left == 0) begin
        rise       = 1'b1;
        reset_left = -1;
      end

      cycle(start_next, keep_next, fall, rise);
    end
    covering = 1'b0;
  endtask

  task automatic coverage_report;
    int holes;
    holes = 0;
    foreach (start_bins[bin]) if (start_bins[bin] == 0) holes++;
    foreach (wake_bins[bin])  if (wake_bins[bin] == 0)  holes++;
    foreach (keep_bins[bin])  if (keep_bins[bin] == 0)  holes++;
    foreach (reset_bins[bin]) if (reset_bins[bin] == 0) holes++;
    $write("START by cycle:");
    foreach (start_bins[bin]) $write(" %0d", start_bins[bin]);
    $display("");
    $write("START at a wake, against SLEEP, in the power-up:");
    foreach (wake_bins[bin]) $write(" %0d", wake_bins[bin]);
    $display("");
    $display("KEEP at the SIG edge low/high: %0d %0d", keep_bins[0], keep_bins[1]);
    $write("reset by phase:");
    foreach (reset_bins[bin]) $write(" %0d", reset_bins[bin]);
    $display("");
    if (holes > 0) begin
      failures += holes;
      $display("FAIL random run left %0d coverage bins empty", holes);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    foreach (start_bins[bin]) start_bins[bin] = 0;
    foreach (wake_bins[bin])  wake_bins[bin]  = 0;
    foreach (keep_bins[bin])  keep_bins[bin]  = 0;
    foreach (reset_bins[bin]) reset_bins[bin] = 0;

    directed();
    random_run(RANDOM_CYCLES);
    coverage_report();

    $display("seq checks: %0d", checks);
    $display("seq failures: %0d", failures);
    $finish;
  end

endmodule
