// ============================================================================
// tb_reset.sv
// Unknown outputs of pgate and the sequencer after reset
// ============================================================================

`timescale 1ns/1ps

module tb_reset;

  localparam int      TRIALS    = 32;
  localparam int      BASE_SEED = 4099;
  localparam realtime HALF      = 50ns;
  localparam realtime RUN_TIME  = 24us;

  int unknowns = 0;
  int samples  = 0;
  int finished = 0;

  // Clock modes: 0 runs from power-up, 1 stopped low until after release,
  // 2 stopped high until after release, 3 runs before reset, stops, and
  // starts again while RST_N is low.
  for (genvar trial = 0; trial < TRIALS; trial++) begin : run

    logic CLK, RST_N, START, KEEP;
    logic PD, AZ1, AZC, ZERO, SIG, TRK, VALID;

    giraz_logic dut (.*);

    int      seed       = BASE_SEED + 17 * trial;
    int      mode       = trial % 4;
    int      own        = 0;
    bit      watching   = 1'b0;
    bit      clock_on   = 1'b0;
    realtime first_fall = 0.0;

    function automatic int pick(int low, int high);
      int span;
      span = high - low + 1;
      return low + (($random(seed) % span) + span) % span;
    endfunction

    // ---- clock
    initial begin
      CLK = 1'bx;
      #(pick(100, 5000) * 1ps);
      CLK = mode == 2 ? 1'b1 : mode == 1 ? 1'b0 : 1'(pick(0, 1));
      forever begin
        #(HALF);
        if (clock_on) CLK = ~CLK;
      end
    end

    // ---- sampling
    task automatic sample;
      logic [6:0] outputs;
      outputs = {PD, AZ1, AZC, ZERO, SIG, TRK, VALID};
      samples += 7;
      for (int bit_index = 0; bit_index < 7; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
          unknowns++;
          own++;
          if (own <= 5)
            $display("FAIL %0t trial %0d unknown output %b", $time, trial, outputs);
        end
    endtask

    // Samples at the time of the first fall are skipped, because the outputs
    // leave their power-up unknowns later in that time step.
    always #5 if (watching && $realtime != first_fall) sample();

    always @(PD, AZ1, AZC, ZERO, SIG, TRK, VALID)
      if (watching && $realtime != first_fall) sample();

    // ---- stimulus
    realtime last_edge = 0.0;
    always @(CLK) last_edge = $realtime;

    function automatic bit clear_of_edge();
      realtime since;
      since = $realtime - last_edge;
      return !clock_on || since > 1ns && since < HALF - 1ns;
    endfunction

    // A release within 1 ns of a clock edge is avoided, because pgate samples
    // START at the falling edge and a zero-delay model settles that race by
    // the order of events.
    task automatic release_reset;
      do #(pick(1000, 9000) * 1ps); while (!clear_of_edge());
      RST_N = 1'b1;
    endtask

    task automatic drive_cycles(int count);
      repeat (count) begin
        @(posedge CLK);
        #(pick(200, 45000) * 1ps);
        START = pick(0, 9) == 0;
        if (pick(0, 19) == 0) KEEP = ~KEEP;
      end
    endtask

    initial begin
      RST_N = 1'bx;
      START = 1'bx;
      KEEP  = 1'bx;
      clock_on = mode == 0;

      // power-up with RST_N high and every state unknown
      #(pick(1000, 300000) * 1ps);
      RST_N = 1'b1;
      if (mode == 3) clock_on = 1'b1;
      #(pick(1000, 400000) * 1ps);
      if (mode == 3) clock_on = 1'b0;
      #(pick(1000, 200000) * 1ps);

      // first assertion, inputs still unknown
      RST_N      = 1'b0;
      first_fall = $realtime;
      watching   = 1'b1;
      #(pick(0, 30000) * 1ps);
      START = 1'b0;
      KEEP  = 1'(pick(0, 1));
      if (mode == 3) begin
        #(pick(1000, 300000) * 1ps);
        clock_on = 1'b1;
      end
      #(pick(1000, 500000) * 1ps);
      release_reset();
      #(pick(0, 300000) * 1ps);
      clock_on = 1'b1;
      drive_cycles(60);

      // second assertion with the clock stopped
      @(posedge CLK);
      #(pick(1000, 98000) * 1ps);
      clock_on = 1'b0;
      #(pick(1000, 300000) * 1ps);
      RST_N = 1'b0;
      #(pick(1000, 300000) * 1ps);
      release_reset();
      #(pick(1000, 300000) * 1ps);
      clock_on = 1'b1;
      drive_cycles(40);

      // a short pulse with the clock running
      @(posedge CLK);
      #(pick(2000, 95000) * 1ps);
      RST_N = 1'b0;
      #(pick(500, 3000) * 1ps);
      release_reset();
      drive_cycles(40);

      finished++;
    end

  end

  initial begin
    #(RUN_TIME);
    if (finished != TRIALS) begin
      $display("FAIL only %0d of %0d reset trials finished", finished, TRIALS);
      unknowns += TRIALS - finished;
    end
    $display("reset samples: %0d", samples);
    $display("reset unknowns: %0d", unknowns);
    $finish;
  end

endmodule
