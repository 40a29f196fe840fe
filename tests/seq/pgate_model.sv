// ============================================================================
// pgate_model.sv
// Zero-delay model of pgate for the Icarus benches
// ============================================================================

`timescale 1ns/1ps

module pgate_model (
  input  logic VDD,
  input  logic VSS,
  output logic VDD_SEQ,
  input  logic CLK,
  input  logic RST_N,
  input  logic START,
  input  logic KEEP,
  output logic CLK_SEQ,
  output logic RST_SEQ_N,
  output logic START_SEQ,
  output logic KEEP_SEQ,
  input  logic SLEEP_SEQ,
  input  logic PD_SEQ,
  input  logic AZ1_SEQ,
  input  logic AZC_SEQ,
  input  logic ZERO_SEQ,
  input  logic SIG_SEQ,
  input  logic TRK_SEQ,
  input  logic VALID_SEQ,
  output logic PD,
  output logic AZ1,
  output logic AZC,
  output logic ZERO,
  output logic SIG,
  output logic TRK,
  output logic VALID
);

  logic asleep;
  logic run;
  logic enable;

  // ---------------------------------------------------------------------------
  // Sleep state
  // ---------------------------------------------------------------------------

  // Conditional operators rather than if, so an unknown START or SLEEP_SEQ
  // leaves the state unknown instead of picking a branch.
  always @(negedge CLK or negedge RST_N)
    if (!RST_N) asleep <= 1'b1;
    else        asleep <= START ? 1'b0 : (SLEEP_SEQ && run) ? 1'b1 : asleep;

  always @(negedge CLK or posedge asleep)
    run <= asleep ? 1'b0 : 1'b1;

  assign RST_SEQ_N = run;

  // ---------------------------------------------------------------------------
  // Header
  // ---------------------------------------------------------------------------

  assign VDD_SEQ = VDD && !asleep;

  // ---------------------------------------------------------------------------
  // Clock pass and matched input gates
  // ---------------------------------------------------------------------------

  always_latch
    if (!CLK) enable <= !asleep;

  assign CLK_SEQ   = CLK && enable;
  assign START_SEQ = START && enable;
  assign KEEP_SEQ  = KEEP && enable;

  // ---------------------------------------------------------------------------
  // Isolation
  // ---------------------------------------------------------------------------

  assign PD    = run ? PD_SEQ    : asleep ? 1'b1 : 1'b0;
  assign AZ1   = run ? AZ1_SEQ   : asleep ? 1'b0 : 1'b1;
  assign AZC   = run ? AZC_SEQ   : asleep ? 1'b0 : 1'b1;
  assign ZERO  = run ? ZERO_SEQ  : asleep ? 1'b0 : 1'b1;
  assign SIG   = run ? SIG_SEQ   : 1'b0;
  assign TRK   = run ? TRK_SEQ   : 1'b0;
  assign VALID = run ? VALID_SEQ : 1'b0;

endmodule
