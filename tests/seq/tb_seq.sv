// ============================================================================
// tb_seq.sv
// Self-checking Icarus bench for giraz_seq
// ============================================================================

`timescale 1ns/1ps

module tb_seq;

  logic CLK = 1'b0, RST_N = 1'b1, START = 1'b0, KEEP = 1'b0;
  logic PD, AZ1, AZC, ZERO, SIG, TRK, VALID;
  int   failures = 0;
  int   gated_edges = 0;
  bit   watch_unknown = 1'b0;

  giraz_seq dut (.*);

  always #50 CLK = ~CLK;
  always @(posedge dut.gated_clock) gated_edges++;

  // no unknown output once reset has been applied
  always @(PD, AZ1, AZC, ZERO, SIG, TRK, VALID, CLK)
    if (watch_unknown && ((^{PD, AZ1, AZC, ZERO, SIG, TRK, VALID}) === 1'bx)) begin
      failures++;
      $display("FAIL %0t unknown output %b", $time, {PD, AZ1, AZC, ZERO, SIG, TRK, VALID});
    end

  // break before make
  always @(ZERO, SIG, AZC, TRK)
    if ((ZERO && SIG) || (AZC && SIG) || (AZC && TRK)) begin
      failures++;
      $display("FAIL %0t overlap ZERO=%b AZC=%b SIG=%b TRK=%b", $time, ZERO, AZC, SIG, TRK);
    end

  function automatic logic [6:0] expected(int n, bit keep_at_19);
    logic pd;
    pd = (n >= 19) ? !keep_at_19 : 1'b0;
    return {pd, n <= 8, n <= 9, n <= 10, n >= 12 && n <= 18, n >= 12 && n <= 17,
            n >= 18 && n <= 28};
  endfunction

  task automatic check(string label, logic [6:0] want);
    logic [6:0] got;
    got = {PD, AZ1, AZC, ZERO, SIG, TRK, VALID};
    if (got !== want) begin
      failures++;
      $display("FAIL %0t %s: PD AZ1 AZC ZERO SIG TRK VALID = %b, want %b", $time, label, got, want);
    end
  endtask

  // START high for the cycle before the next edge, which becomes cycle 0
  task automatic request;
    @(posedge CLK);
    #1 START = 1'b1;
  endtask

  // Follow one conversion from cycle 0 to cycle last. START is raised after
  // edge start_a and edge start_b, so it is sampled at edge n + 1.
  task automatic follow(string label, bit keep_at_19, int last, int start_a = -1, int start_b = -1);
    for (int n = 0; n <= last; n++) begin
      @(posedge CLK);
      #1 START = 1'b0;
      if (n == start_a || n == start_b) START = 1'b1;
      @(negedge CLK);
      check($sformatf("%s cycle %0d", label, n), expected(n, keep_at_19));
    end
  endtask

  task automatic idle_cycles(int count);
    repeat (count) @(posedge CLK);
    #1;
  endtask

  task automatic expect_gate(string label, bit should_run, int count);
    int edges_at_start;
    edges_at_start = gated_edges;
    idle_cycles(count);
    if ((gated_edges != edges_at_start) != should_run) begin
      failures++;
      $display("FAIL %0t %s: %0d gated edges in %0d cycles", $time, label, gated_edges - edges_at_start, count);
    end
  endtask

  initial begin
    // ----- reset, then a single START five cycles after release
    // power-up state is unknown until RST_N falls
    #5 RST_N = 1'b0;
    #1 watch_unknown = 1'b1;
    idle_cycles(3);
    check("in reset", 7'b1000000);
    #37 RST_N = 1'b1;
    idle_cycles(2);
    expect_gate("after release", 1'b0, 3);
    check("asleep", 7'b1000000);
    START = 1'b1;
    follow("first", 1'b0, 31, 4, 18);
    expect_gate("after window", 1'b0, 6);

    // ----- START in the read window restarts
    request();
    follow("window", 1'b0, 21, 21);
    follow("restart", 1'b0, 30);
    expect_gate("after restart", 1'b0, 4);

    // ----- KEEP: stay awake, convert again, then sleep on KEEP low
    KEEP = 1'b1;
    request();
    follow("keep", 1'b1, 32);
    expect_gate("awake idle", 1'b1, 6);
    check("awake idle", 7'b0000000);
    request();
    follow("awake start", 1'b1, 30);
    idle_cycles(3);
    check("before KEEP low", 7'b0000000);
    KEEP = 1'b0;
    @(posedge CLK);
    @(negedge CLK);
    check("KEEP low", 7'b1000000);
    expect_gate("slept", 1'b0, 5);

    // ----- KEEP dropped inside the read window
    KEEP = 1'b1;
    request();
    follow("keep drop", 1'b1, 23);
    KEEP = 1'b0;
    @(negedge CLK);
    check("keep drop cycle 24", 7'b1000001);
    expect_gate("window running", 1'b1, 3);
    idle_cycles(5);
    check("keep drop end", 7'b1000000);
    expect_gate("keep drop slept", 1'b0, 5);

    // ----- asynchronous reset in the signal phase
    request();
    follow("reset", 1'b0, 14);
    @(posedge CLK);
    #20 RST_N = 1'b0;
    #5 check("reset asserted", 7'b1000000);
    idle_cycles(4);
    #23 RST_N = 1'b1;
    idle_cycles(5);
    check("after second release", 7'b1000000);
    START = 1'b1;
    follow("after reset", 1'b0, 31);

    $display("seq failures: %0d", failures);
    $finish;
  end

endmodule
