// ============================================================================
// giraz_logic.sv
// pgate model, power switch and sequencer as the macro sees them
// ============================================================================

`timescale 1ns/1ps

module giraz_logic (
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

  logic VDD_SEQ;
  logic CLK_SEQ, RST_SEQ_N, START_SEQ, KEEP_SEQ;
  logic SLEEP_SEQ, PD_SEQ, AZ1_SEQ, AZC_SEQ, ZERO_SEQ, SIG_SEQ, TRK_SEQ, VALID_SEQ;

  pgate_model pgate (
    .VDD       (1'b1),
    .VSS       (1'b0),
    .VDD_SEQ   (VDD_SEQ),
    .CLK       (CLK),
    .RST_N     (RST_N),
    .START     (START),
    .KEEP      (KEEP),
    .CLK_SEQ   (CLK_SEQ),
    .RST_SEQ_N (RST_SEQ_N),
    .START_SEQ (START_SEQ),
    .KEEP_SEQ  (KEEP_SEQ),
    .SLEEP_SEQ (SLEEP_SEQ),
    .PD_SEQ    (PD_SEQ),
    .AZ1_SEQ   (AZ1_SEQ),
    .AZC_SEQ   (AZC_SEQ),
    .ZERO_SEQ  (ZERO_SEQ),
    .SIG_SEQ   (SIG_SEQ),
    .TRK_SEQ   (TRK_SEQ),
    .VALID_SEQ (VALID_SEQ),
    .PD        (PD),
    .AZ1       (AZ1),
    .AZC       (AZC),
    .ZERO      (ZERO),
    .SIG       (SIG),
    .TRK       (TRK),
    .VALID     (VALID)
  );

  giraz_seq sequencer (
    .CLK   (CLK_SEQ),
    .RST_N (RST_SEQ_N),
    .START (START_SEQ),
    .KEEP  (KEEP_SEQ),
    .PD    (PD_SEQ),
    .AZ1   (AZ1_SEQ),
    .AZC   (AZC_SEQ),
    .ZERO  (ZERO_SEQ),
    .SIG   (SIG_SEQ),
    .TRK   (TRK_SEQ),
    .VALID (VALID_SEQ),
    .SLEEP (SLEEP_SEQ)
  );

  // ---------------------------------------------------------------------------
  // Power switch
  // ---------------------------------------------------------------------------

  // Every flop of the domain is unknown while the header is off, and comes
  // back unknown at the wake, so only the domain reset can give it a state.
  // The supply is taken away only once RST_SEQ_N is low, because pgate's
  // isolation takes hold in that same time step and the model would
  // otherwise pass a zero-width unknown to the outputs.
`ifdef GATES
  `include "power_gates.svh"
`else
  `include "power_rtl.svh"
`endif

  initial power_down();

  always @(VDD_SEQ)
    if (VDD_SEQ === 1'b1) power_up();
    else begin
      wait (RST_SEQ_N === 1'b0);
      power_down();
    end

endmodule
