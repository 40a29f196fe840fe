// ============================================================================
// tb_model.sv
// Sequencer against its cycle-table reference model
// ============================================================================

`timescale 1ns/1ps

module tb_model;

  // ---------------------------------------------------------------------------
  // Cycle table
  // ---------------------------------------------------------------------------

  // Cycles counted from the edge that accepts START, as the architecture's
  // sequence table gives them. These are typed in here, never taken from the
  // sequencer's parameters.
  localparam int AZ1_END      = 9;
  localparam int AZC_END      = 10;
  localparam int ZERO_END     = 11;
  localparam int SIGNAL_START = 12;
  localparam int HOLD_START   = 18;
  localparam int SIGNAL_END   = 19;
  localparam int WINDOW_END   = 29;
  localparam int SYNC_STAGES  = 2;

  localparam int DIRECTED_SEED = 20261221;
  localparam int RANDOM_SEED   = 7331;
  localparam int RANDOM_CYCLES = 40000;

  logic CLK = 1'b0, RST_N = 1'b1, START = 1'b0, KEEP = 1'b0;
  logic PD, AZ1, AZC, ZERO, SIG, TRK, VALID;

  int failures = 0;
  int checks   = 0;
  int seed     = DIRECTED_SEED;

  giraz_seq dut (.*);

  always #50 CLK = ~CLK;

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  int model_cycle  = -1;
  bit model_pd     = 1'b1;
  int model_sync   = 0;
  bit model_enable = 1'b0;
  bit model_armed  = 1'b0;

  function automatic logic [6:0] model_outputs();
    int n;
    bit on;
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

  always @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      model_cycle  = -1;
      model_pd     = 1'b1;
      model_sync   = 0;
      model_enable = 1'b1;
      model_armed  = 1'b1;
    end else begin
      bit released;
      bit busy;
      released     = model_sync == SYNC_STAGES;
      busy         = model_busy();
      model_enable = START || model_cycle >= 0 || !model_pd || !released;

      if (!released) model_sync++;
      else if (START && !busy) begin
        model_cycle = 0;
        model_pd    = 1'b0;
      end else begin
        if (model_cycle >= 0) model_cycle++;
        if (model_cycle == SIGNAL_END) model_pd = !KEEP;
        else if (!busy && !model_pd && !KEEP) model_pd = 1'b1;
        if (model_cycle == WINDOW_END) model_cycle = -1;
      end
    end

  // ---------------------------------------------------------------------------
  // Output comparison
  // ---------------------------------------------------------------------------

  realtime last_clock_edge = -1.0;
  realtime last_reset_edge = -1.0;

  always @(posedge CLK)   last_clock_edge = $realtime;
  always @(negedge RST_N) last_reset_edge = $realtime;

  task automatic compare(string where);
    logic [6:0] got, want;
    if (!model_armed) return;
    got  = {PD, AZ1, AZC, ZERO, SIG, TRK, VALID};
    want = model_outputs();
    checks += 7;
    if (got !== want) begin
      failures++;
      if (failures <= 40)
        $display("FAIL %0t %s cycle %0d: PD AZ1 AZC ZERO SIG TRK VALID = %b, model %b",
                 $time, where, model_cycle, got, want);
    end
  endtask

  always @(posedge CLK) begin
    #1 compare("after edge");
    if (model_armed) begin
      checks++;
      if (dut.clock_gate.GCLK !== model_enable) begin
        failures++;
        if (failures <= 40)
          $display("FAIL %0t gated clock %b, model enable %b", $time, dut.clock_gate.GCLK, model_enable);
      end
    end
  end

  always @(negedge CLK) compare("mid cycle");
  always @(negedge RST_N) #0.5 compare("reset");

  // An output may move only at a clock edge or at reset.
  always @(PD, AZ1, AZC, ZERO, SIG, TRK, VALID)
    if (model_armed && $realtime != last_clock_edge && $realtime != last_reset_edge) begin
      failures++;
      $display("FAIL %0t output moved between edges: %b", $time, {PD, AZ1, AZC, ZERO, SIG, TRK, VALID});
    end

  // ---------------------------------------------------------------------------
  // Break before make
  // ---------------------------------------------------------------------------

  realtime az1_open_time = 0.0;
  realtime azc_open_time = 0.0;

  always @(ZERO, SIG, AZC, TRK)
    if (model_armed) begin
      checks++;
      if ((ZERO && SIG) || (AZC && SIG) || (AZC && TRK)) begin
        failures++;
        $display("FAIL %0t overlap ZERO=%b AZC=%b SIG=%b TRK=%b", $time, ZERO, AZC, SIG, TRK);
      end
    end

  // Reset opens every switch at once, so the order holds only outside it.
  always @(negedge AZ1) az1_open_time = $realtime;

  always @(negedge AZC) begin
    azc_open_time = $realtime;
    if (model_armed && $realtime != last_reset_edge) begin
      checks++;
      if (AZ1 !== 1'b0 || az1_open_time >= $realtime) begin
        failures++;
        $display("FAIL %0t AZC opened before AZ1", $time);
      end
    end
  end

  always @(negedge ZERO)
    if (model_armed && $realtime != last_reset_edge) begin
      checks++;
      if (AZC !== 1'b0 || azc_open_time >= $realtime) begin
        failures++;
        $display("FAIL %0t ZERO opened before AZC", $time);
      end
    end

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  function automatic int pick(int low, int high);
    int span;
    span = high - low + 1;
    return low + (($random(seed) % span) + span) % span;
  endfunction

  // Synchronous inputs move between 1 and 97 ns after a rising edge. The
  // asynchronous reset is released at least 2 ns clear of a rising edge,
  // because a release on the edge may take either of two cycles.
  task automatic cycle(bit start_next, bit keep_next, bit reset_fall = 1'b0, bit reset_rise = 1'b0);
    realtime start_at, keep_at, fall_at, rise_at;
    @(posedge CLK);
    start_at = pick(1000, 97000) * 1ps;
    keep_at  = pick(1000, 97000) * 1ps;
    fall_at  = pick(2000, 60000) * 1ps;
    rise_at  = reset_fall ? fall_at + pick(0, 37000) * 1ps : pick(2000, 97000) * 1ps;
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
    if (model_cycle != target) begin
      failures++;
      $display("FAIL %0t stimulus never reached cycle %0d", $time, target);
    end
  endtask

  task automatic convert(bit keep_value);
    cycle(1'b1, keep_value);
    cycle(1'b0, keep_value);
  endtask

  // START high for the one edge that samples it at model cycle target
  task automatic start_at_cycle(int target, bit keep_value);
    if (target == 0) begin
      cycle(1'b1, keep_value);
      cycle(1'b1, keep_value);
    end else begin
      convert(keep_value);
      run_until(target - 1, keep_value);
      cycle(1'b1, keep_value);
    end
    cycle(1'b0, keep_value);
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

    // KEEP falling at every cycle of the window
    for (int fall = SIGNAL_END - 3; fall < WINDOW_END; fall++) begin
      convert(1'b1);
      run_until(fall, 1'b1);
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
  endtask

  // ---------------------------------------------------------------------------
  // Constrained-random run
  // ---------------------------------------------------------------------------

  // Each START bin is the model cycle at the edge that samples START (bin 0
  // is idle), and each reset bin a group of cycles: idle, auto-zero, gaps,
  // signal, hold edge, read window.
  int start_bins [0:WINDOW_END];
  int keep_bins  [0:1];
  int reset_bins [0:5];

  function automatic int reset_group(int n);
    if (n < 0)             return 0;
    if (n < AZ1_END)       return 1;
    if (n < SIGNAL_START)  return 2;
    if (n < HOLD_START)    return 3;
    if (n < SIGNAL_END)    return 4;
    return 5;
  endfunction

  bit covering = 1'b0;

  always @(posedge CLK)
    if (covering && RST_N && model_sync == SYNC_STAGES) begin
      if (START) start_bins[model_cycle + 1]++;
      if (model_cycle == SIGNAL_END - 1) keep_bins[KEEP]++;
    end

  always @(negedge RST_N)
    if (covering) reset_bins[reset_group(model_cycle)]++;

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
        default: start_next = model_cycle == target - 1 || model_cycle < 0 && pick(0, 9) == 0;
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
    for (int bin = 0; bin <= WINDOW_END; bin++) if (start_bins[bin] == 0) holes++;
    for (int bin = 0; bin < 2; bin++)           if (keep_bins[bin] == 0)  holes++;
    for (int bin = 0; bin < 6; bin++)           if (reset_bins[bin] == 0) holes++;
    $write("START by cycle:");
    for (int bin = 0; bin <= WINDOW_END; bin++) $write(" %0d", start_bins[bin]);
    $display("");
    $display("KEEP at the SIG edge low/high: %0d %0d", keep_bins[0], keep_bins[1]);
    $write("reset by phase:");
    for (int bin = 0; bin < 6; bin++) $write(" %0d", reset_bins[bin]);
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
