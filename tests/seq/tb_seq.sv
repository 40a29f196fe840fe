// ============================================================================
// tb_seq.sv
// Directed cases of the sequencer behind pgate
// ============================================================================

`timescale 1ns/1ps

module tb_seq;

  // ---------------------------------------------------------------------------
  // Cycle table and clock
  // ---------------------------------------------------------------------------

  localparam int AZ1_END      = 9;
  localparam int AZC_END      = 10;
  localparam int ZERO_END     = 11;
  localparam int SIGNAL_START = 12;
  localparam int HOLD_START   = 18;
  localparam int SIGNAL_END   = 19;
  localparam int WINDOW_END   = 29;

  localparam realtime PERIOD       = 100ns;
  localparam realtime FIRST_EDGE   = 50ns;
  localparam realtime WAKE_TO_HOLD = 1850ns;
  localparam realtime NEVER        = 1.0e12;

  localparam logic [6:0] SLEEP_VALUES = 7'b1000000;

  logic CLK = 1'b0, RST_N = 1'bx, START = 1'b0, KEEP = 1'b0;
  logic PD, AZ1, AZC, ZERO, SIG, TRK, VALID;

  int failures    = 0;
  int checks      = 0;
  int conversions = 0;
  int wakes       = 0;
  int last_rise   = -1;
  bit armed       = 1'b0;

  giraz_logic dut (.*);

  always #50 CLK = ~CLK;
  always @(posedge CLK) last_rise++;

  function automatic realtime rise_at(int k);
    return FIRST_EDGE + k * PERIOD;
  endfunction

  function automatic realtime fall_at(int k);
    return rise_at(k) + PERIOD / 2;
  endfunction

  function automatic logic [6:0] outputs();
    return {PD, AZ1, AZC, ZERO, SIG, TRK, VALID};
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= 60) $display("FAIL %0t %s", $time, message);
  endtask

  // ---------------------------------------------------------------------------
  // Expected course
  // ---------------------------------------------------------------------------

  // Each case declares what the macro must do as segments, each holding from
  // its start time until the next: asleep, or a conversion whose cycle 0
  // begins at its origin edge. A wake starts its segment at the falling edge
  // half a cycle before the origin. PD follows the table until the read
  // window and then is high from the first edge that samples KEEP low.
  realtime segment_from   [$];
  bit      segment_asleep [$];
  realtime segment_origin [$];
  realtime segment_keep   [$];

  bit      course_asleep = 1'b1;
  realtime course_from   = 0.0;
  realtime course_origin = 0.0;
  realtime course_keep   = 0.0;

  task automatic expect_sleep(realtime from);
    segment_from.push_back(from);
    segment_asleep.push_back(1'b1);
    segment_origin.push_back(0.0);
    segment_keep.push_back(0.0);
  endtask

  task automatic expect_conversion(realtime from, realtime origin, realtime keep_low);
    segment_from.push_back(from);
    segment_asleep.push_back(1'b0);
    segment_origin.push_back(origin);
    segment_keep.push_back(keep_low);
  endtask

  task automatic advance_course;
    while (segment_from.size() > 0 && segment_from[0] <= $realtime) begin
      course_from   = segment_from.pop_front();
      course_asleep = segment_asleep.pop_front();
      course_origin = segment_origin.pop_front();
      course_keep   = segment_keep.pop_front();
    end
  endtask

  function automatic logic [6:0] expected();
    int n;
    if (course_asleep) return SLEEP_VALUES;
    n = $realtime < course_origin ? 0 : $floor(($realtime - course_origin) / PERIOD);
    return {n >= SIGNAL_END && $realtime >= course_keep,
            n < AZ1_END,
            n < AZC_END,
            n < ZERO_END,
            n >= SIGNAL_START && n < SIGNAL_END,
            n >= SIGNAL_START && n < HOLD_START,
            n >= HOLD_START && n < WINDOW_END};
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  // Outputs and the header are compared a quarter cycle after every edge.
  always @(CLK) begin
    #25;
    if (armed) begin
      advance_course();
      checks++;
      if (outputs() !== expected())
        fail($sformatf("PD AZ1 AZC ZERO SIG TRK VALID = %b, want %b", outputs(), expected()));
      if (dut.VDD_SEQ !== !course_asleep)
        fail($sformatf("header %b, want %b", dut.VDD_SEQ, !course_asleep));
    end
  end

  always @(PD, AZ1, AZC, ZERO, SIG, TRK, VALID)
    if (armed && (^outputs() === 1'bx)) fail($sformatf("unknown output %b", outputs()));

  always @(ZERO, SIG, AZC, TRK)
    if (armed && ((ZERO && SIG) || (AZC && SIG) || (AZC && TRK)))
      fail($sformatf("overlap ZERO=%b AZC=%b SIG=%b TRK=%b", ZERO, AZC, SIG, TRK));

  // VALID rises exactly at the hold edge, 1.85 us after the wake edge when
  // the conversion comes from sleep.
  always @(posedge VALID)
    if (armed) begin
      conversions++;
      advance_course();
      if (course_asleep)
        fail("VALID rose while asleep");
      else if ($realtime != course_origin + HOLD_START * PERIOD)
        fail($sformatf("VALID rose %0t after cycle 0, want %0t", $realtime - course_origin, HOLD_START * PERIOD));
      else if (course_from < course_origin) begin
        wakes++;
        if ($realtime - course_from != WAKE_TO_HOLD)
          fail($sformatf("wake to hold %0t, want %0t", $realtime - course_from, WAKE_TO_HOLD));
      end
    end

  // ---------------------------------------------------------------------------
  // Case helpers
  // ---------------------------------------------------------------------------

  task automatic at(realtime time_point);
    if (time_point > $realtime) #(time_point - $realtime);
  endtask

  // the first rising edge a full cycle ahead
  function automatic int next_base();
    return last_rise + 2;
  endfunction

  int case_start_count;

  task automatic begin_case;
    case_start_count = conversions;
  endtask

  task automatic end_case(string label, int wanted, realtime asleep_from);
    at(asleep_from + 3 * PERIOD);
    $display("%9.1f us  %0d of %0d conversions  %s", $realtime / 1000.0, conversions - case_start_count, wanted, label);
    if (conversions - case_start_count != wanted)
      fail($sformatf("%s: %0d conversions, want %0d", label, conversions - case_start_count, wanted));
  endtask

  // START high for cycles rising edges from edge k, launched after each edge
  task automatic start_pulse(int k, realtime launch, int cycles = 1);
    at(rise_at(k) + launch);
    START = 1'b1;
    at(rise_at(k + cycles) + launch);
    START = 1'b0;
  endtask

  // A wake from a START launched after edge k: cycle 0 begins at edge k + 1,
  // and with KEEP low the macro sleeps after the window end.
  task automatic wake(string label, int k, realtime launch);
    begin_case();
    expect_conversion(fall_at(k), rise_at(k + 1), 0.0);
    expect_sleep(fall_at(k + 1 + WINDOW_END));
    start_pulse(k, launch);
    end_case(label, 1, fall_at(k + 1 + WINDOW_END));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // In each case START is launched after rising edge waking, so the falling
  // edge that follows wakes the macro, and rising edge zero is cycle 0.

  task automatic power_up_reset;
    int waking;
    #5 RST_N = 1'b0;
    expect_sleep($realtime);
    #1 armed = 1'b1;
    at(rise_at(3) + 37ns);
    RST_N = 1'b1;

    // a single START one to four cycles after the release
    for (int offset = 1; offset <= 4; offset++) begin
      waking = next_base() + offset;
      wake($sformatf("single START %0d cycles after release", offset), waking, 1ns);
    end
  endtask

  // START launched 0.2 ns and 5 ns after the edge
  task automatic wake_to_hold;
    wake("wake, START launched 0.2 ns after the edge", next_base(), 0.2ns);
    wake("wake, START launched 5 ns after the edge", next_base(), 5ns);
  endtask

  // START sampled at the rising edge that ends cycle n: ignored while busy,
  // accepted in the window
  task automatic start_in_conversion(int n, realtime launch);
    int waking, zero, accepted;
    waking = next_base();
    zero   = waking + 1;
    begin_case();
    expect_conversion(fall_at(waking), rise_at(zero), 0.0);
    if (n >= SIGNAL_END) begin
      accepted = zero + n + 1;
      expect_conversion(rise_at(accepted), rise_at(accepted), 0.0);
      expect_sleep(fall_at(accepted + WINDOW_END));
    end else begin
      accepted = 0;
      expect_sleep(fall_at(zero + WINDOW_END));
    end
    start_pulse(waking, launch);
    start_pulse(zero + n, launch);
    end_case($sformatf("START at the edge after cycle %0d", n), n >= SIGNAL_END ? 2 : 1,
             accepted ? fall_at(accepted + WINDOW_END) : fall_at(zero + WINDOW_END));
  endtask

  // KEEP high from before the wake, first sampled low at the edge that ends
  // cycle n; the macro sleeps after the window end or after that edge,
  // whichever is later.
  task automatic keep_falls(int n, realtime launch);
    int waking, zero, low_edge, sleep_edge;
    waking = next_base();
    zero   = waking + 1;
    low_edge   = zero + n + 1;
    sleep_edge = low_edge > zero + WINDOW_END ? low_edge : zero + WINDOW_END;
    begin_case();
    expect_conversion(fall_at(waking), rise_at(zero), rise_at(low_edge));
    expect_sleep(fall_at(sleep_edge));
    at(rise_at(waking - 1) + launch);
    KEEP = 1'b1;
    start_pulse(waking, launch);
    at(rise_at(zero + n) + launch);
    KEEP = 1'b0;
    end_case($sformatf("KEEP sampled low at the edge after cycle %0d", n), 1, fall_at(sleep_edge));
  endtask

  // Awake and idle with KEEP high, KEEP falls and START rises in one cycle.
  task automatic keep_falls_with_start(realtime launch);
    int waking, zero, idle_edge, accepted;
    waking = next_base();
    zero   = waking + 1;
    idle_edge = zero + WINDOW_END + 3;
    accepted  = idle_edge + 1;
    begin_case();
    expect_conversion(fall_at(waking), rise_at(zero), NEVER);
    expect_conversion(rise_at(accepted), rise_at(accepted), 0.0);
    expect_sleep(fall_at(accepted + WINDOW_END));
    at(rise_at(waking - 1) + launch);
    KEEP = 1'b1;
    start_pulse(waking, launch);
    at(rise_at(idle_edge) + launch);
    KEEP = 1'b0;
    start_pulse(idle_edge, launch);
    end_case("KEEP falling with START while idle", 2, fall_at(accepted + WINDOW_END));
  endtask

  // SLEEP rises at the window end (KEEP low) or at the edge after KEEP
  // falls while idle. START is launched lag cycles after that edge: with lag
  // 0 pgate sees START and SLEEP at the same falling edge and START wins;
  // with lag 1 or more the macro sleeps and START wakes it again.
  task automatic start_against_sleep(bit from_idle, int lag, realtime launch);
    int waking, zero, sleep_edge, start_edge;
    string label;
    waking = next_base();
    zero   = waking + 1;
    sleep_edge = from_idle ? zero + WINDOW_END + 3 : zero + WINDOW_END;
    start_edge = sleep_edge + lag;
    begin_case();
    expect_conversion(fall_at(waking), rise_at(zero), from_idle ? rise_at(sleep_edge) : 0.0);
    if (lag == 0) begin
      expect_conversion(rise_at(start_edge + 1), rise_at(start_edge + 1), 0.0);
      expect_sleep(fall_at(start_edge + 1 + WINDOW_END));
    end else begin
      expect_sleep(fall_at(sleep_edge));
      expect_conversion(fall_at(start_edge), rise_at(start_edge + 1), 0.0);
      expect_sleep(fall_at(start_edge + 1 + WINDOW_END));
    end
    if (from_idle) begin
      at(rise_at(waking - 1) + launch);
      KEEP = 1'b1;
    end
    start_pulse(waking, launch);
    if (from_idle) begin
      at(rise_at(sleep_edge - 1) + launch);
      KEEP = 1'b0;
    end
    start_pulse(start_edge, launch);
    if (from_idle) label = "from idle";
    else           label = "at the window end";
    end_case($sformatf("START %0d cycles after SLEEP rises %s, launched %.1f ns after the edge",
                       lag, label, launch),
             2, fall_at(start_edge + 1 + WINDOW_END));
  endtask

  // One wake, and a second START that pgate and the sequencer see during
  // the power-up, or START held through it: one conversion.
  task automatic start_in_power_up(int lag, int held, realtime launch);
    int waking, zero;
    string label;
    waking = next_base();
    zero   = waking + 1;
    begin_case();
    expect_conversion(fall_at(waking), rise_at(zero), 0.0);
    expect_sleep(fall_at(zero + WINDOW_END));
    if (held > 0) start_pulse(waking, launch, held);
    else begin
      start_pulse(waking, launch);
      start_pulse(waking + lag, launch);
    end
    if (held > 0) label = $sformatf("START held %0d cycles from the wake", held);
    else          label = $sformatf("START %0d cycles after the wake", lag);
    end_case(label, 1, fall_at(zero + WINDOW_END));
  endtask

  // RST_N low for one cycle from 20 ns after clock edge half, counted from
  // the wake edge as 0. No conversion follows, and the macro stays asleep
  // until the next START.
  task automatic reset_in_power_up(int half);
    int waking;
    realtime fall_time;
    waking    = next_base();
    fall_time = fall_at(waking) + half * PERIOD / 2 + 20ns;
    begin_case();
    expect_conversion(fall_at(waking), rise_at(waking + 1), 0.0);
    expect_sleep(fall_time);
    fork
      start_pulse(waking, 1ns);
      begin
        at(fall_time);
        RST_N = 1'b0;
        #(PERIOD) RST_N = 1'b1;
      end
    join
    end_case($sformatf("RST_N %0d half cycles after the wake", half), 0, fall_time + 5 * PERIOD);
    wake($sformatf("wake after RST_N %0d half cycles after the wake", half), next_base(), 1ns);
  endtask

  // RST_N low for four cycles from the edge after cycle n
  task automatic reset_in_conversion(int n);
    int waking, zero;
    realtime fall_time;
    waking    = next_base();
    zero      = waking + 1;
    fall_time = rise_at(zero + n) + 20ns;
    begin_case();
    expect_conversion(fall_at(waking), rise_at(zero), 0.0);
    expect_sleep(fall_time);
    start_pulse(waking, 1ns);
    at(fall_time);
    RST_N = 1'b0;
    #(4 * PERIOD + 23ns) RST_N = 1'b1;
    end_case($sformatf("RST_N in cycle %0d", n), n >= HOLD_START ? 1 : 0, fall_time + 6 * PERIOD);
    wake($sformatf("wake after RST_N in cycle %0d", n), next_base(), 1ns);
  endtask

  // A START pulse wholly inside the low half of CLK wakes nothing while
  // asleep and starts nothing while awake and idle.
  task automatic start_glitch(bit awake);
    int waking, zero, glitch_edge, sleep_edge;
    waking = next_base();
    zero   = waking + 1;
    glitch_edge = awake ? zero + WINDOW_END + 2 : waking;
    sleep_edge  = zero + WINDOW_END + 5;
    begin_case();
    if (awake) begin
      expect_conversion(fall_at(waking), rise_at(zero), rise_at(sleep_edge));
      expect_sleep(fall_at(sleep_edge));
      at(rise_at(waking - 1) + 1ns);
      KEEP = 1'b1;
      start_pulse(waking, 1ns);
    end
    at(rise_at(glitch_edge) + 55ns);
    START = 1'b1;
    #40ns START = 1'b0;
    if (awake) begin
      at(rise_at(sleep_edge - 1) + 1ns);
      KEEP = 1'b0;
    end
    end_case(awake ? "START glitch while awake and idle" : "START glitch while asleep",
             awake ? 1 : 0, awake ? fall_at(sleep_edge) : rise_at(glitch_edge + 2));
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  int start_cycles [0:8] = '{0, 4, 11, 17, 18, 19, 21, 27, 28};

  initial begin
    power_up_reset();
    wake_to_hold();

    // START while busy, in the read window and at the window end
    foreach (start_cycles[index]) start_in_conversion(start_cycles[index], 1ns);

    // KEEP released in the window, at the window end and while idle
    for (int n = 25; n <= 33; n++) keep_falls(n, 1ns);
    keep_falls_with_start(1ns);

    // START against the sleep request, both entries, both launch delays
    for (int slow = 0; slow < 2; slow++)
      for (int from_idle = 0; from_idle < 2; from_idle++)
        for (int lag = 0; lag < 3; lag++)
          start_against_sleep(from_idle, lag, slow ? 5ns : 0.2ns);

    // START during the power-up
    for (int lag = 1; lag <= 4; lag++) start_in_power_up(lag, 0, 0.2ns);
    start_in_power_up(0, 6, 5ns);

    // RST_N during the power-up and mid-conversion
    for (int half = 0; half < 8; half++) reset_in_power_up(half);
    reset_in_conversion(14);
    reset_in_conversion(22);

    start_glitch(1'b0);
    start_glitch(1'b1);

    $display("seq cases: %0d conversions, %0d from a wake, %0d checks", conversions, wakes, checks);
    $display("seq failures: %0d", failures);
    $finish;
  end

endmodule
