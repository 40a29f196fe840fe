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
  parameter int HOLD_WINDOW  = 10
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
  output logic VALID
);

  localparam int WINDOW_END = SIGNAL_OPEN + HOLD_WINDOW;
  localparam int STEP_BITS  = $clog2(WINDOW_END + 1);

  logic                 gated_clock;
  logic                 clock_enable;
  logic [1:0]           reset_sync;
  logic                 reset_n;
  logic                 running;
  logic [STEP_BITS-1:0] step;
  logic [STEP_BITS-1:0] next_step;
  logic                 busy;
  logic                 window;
  logic                 awake;
  logic                 accept;

  // ---------------------------------------------------------------------------
  // Clock gate
  // ---------------------------------------------------------------------------

  // START reaches the gate's latch directly, so nothing but this cell toggles
  // on the free-running clock while the macro sleeps.
  assign clock_enable = START | busy | window | awake | ~reset_n;

  sg13g2_slgcp_1 clock_gate (
    .GCLK (gated_clock),
    .GATE (clock_enable),
    .CLK  (CLK),
    .SCE  (1'b0)
  );

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------

  // The gate stays enabled until reset_n is high, so the release completes
  // without a START. RST_N falling sets the enable asynchronously, and the
  // runt clock that can follow is harmless because every flop is held.
  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  // A START sampled at the edge that opens SIG would close ZERO at the same
  // edge, so busy covers that edge too.
  assign busy      = running && (step < SIGNAL_OPEN);
  assign window    = running && !busy;
  assign awake     = !PD;
  assign accept    = START && !busy;
  assign next_step = step + 1'b1;

  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n) begin
      running <= 1'b0;
      step    <= '0;
      PD      <= 1'b1;
      AZ1     <= 1'b0;
      AZC     <= 1'b0;
      ZERO    <= 1'b0;
      SIG     <= 1'b0;
      TRK     <= 1'b0;
      VALID   <= 1'b0;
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

      // KEEP released while idle
      if (!busy && awake && !KEEP) PD <= 1'b1;
    end

endmodule
