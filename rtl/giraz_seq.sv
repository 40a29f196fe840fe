// ============================================================================
// giraz_seq.sv
// Conversion sequencer for the giraz phases
// ============================================================================

`timescale 1ns/1ps

module giraz_seq #(
  parameter int AZ1_OPEN     = 9,
  parameter int AZC_OPEN     = 10,
  parameter int ZERO_OPEN    = 11,
  parameter int SIGNAL_CLOSE = 12,
  parameter int HOLD         = 18,
  parameter int SIGNAL_OPEN  = 19,
  parameter int HOLD_WINDOW  = 10,
  parameter int WAKE_STEP    = 2
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic START,
  input  logic KEEP,
  output logic PD,
  output logic AZ1,
  output logic AZC,
  output logic ZERO,
  output logic SIG,
  output logic TRK,
  output logic VALID,
  output logic SLEEP
);

  localparam int WINDOW_END = SIGNAL_OPEN + HOLD_WINDOW;
  localparam int STEP_BITS  = $clog2(WINDOW_END + 1);

  logic [1:0]           reset_sync;
  logic                 reset_n;
  logic                 running;
  logic [STEP_BITS-1:0] step;
  logic [STEP_BITS-1:0] next_step;
  logic                 busy;
  logic                 accept;
  logic                 idle_next;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  // A START sampled at the edge that opens SIG would close ZERO at the same
  // edge, so busy covers that edge too.
  assign busy      = running && (step < SIGNAL_OPEN);
  assign accept    = START && !busy;
  assign next_step = step + 1'b1;
  assign idle_next = !running || (next_step == WINDOW_END);

  // The domain leaves reset running, at the step that the wake and the
  // synchroniser have already taken, with the outputs of cycle 0. pgate shows
  // those same values while it isolates the domain, so WAKE_STEP must stay
  // below AZ1_OPEN.
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      running <= 1'b1;
      step    <= WAKE_STEP;
      PD      <= 1'b0;
      AZ1     <= 1'b1;
      AZC     <= 1'b1;
      ZERO    <= 1'b1;
      SIG     <= 1'b0;
      TRK     <= 1'b0;
      VALID   <= 1'b0;
      SLEEP   <= 1'b0;
    end else if (accept) begin
      running <= 1'b1;
      step    <= '0;
      PD      <= 1'b0;
      AZ1     <= 1'b1;
      AZC     <= 1'b1;
      ZERO    <= 1'b1;
      SIG     <= 1'b0;
      TRK     <= 1'b0;
      VALID   <= 1'b0;
      SLEEP   <= 1'b0;
    end else begin
      if (running) begin
        step <= next_step;

        if (next_step == AZ1_OPEN)  AZ1  <= 1'b0;
        if (next_step == AZC_OPEN)  AZC  <= 1'b0;
        if (next_step == ZERO_OPEN) ZERO <= 1'b0;

        if (next_step == SIGNAL_CLOSE) begin
          SIG <= 1'b1;
          TRK <= 1'b1;
        end

        if (next_step == HOLD) begin
          TRK   <= 1'b0;
          VALID <= 1'b1;
        end

        if (next_step == SIGNAL_OPEN) begin
          SIG <= 1'b0;
          PD  <= !KEEP;
        end

        if (next_step == WINDOW_END) begin
          running <= 1'b0;
          VALID   <= 1'b0;
        end
      end

      // KEEP released in the window or while idle
      if (!busy && !KEEP) PD <= 1'b1;

      // pgate powers the domain down at the next falling edge unless START
      // is high there.
      SLEEP <= idle_next && !KEEP;
    end

endmodule
