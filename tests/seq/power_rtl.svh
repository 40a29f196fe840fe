// ============================================================================
// power_rtl.svh
// Power switch over the registers of the RTL sequencer
// ============================================================================

// Every register of giraz_seq must be listed here. A released register keeps
// the forced x until its next assignment, so the domain wakes unknown.
task automatic power_down;
  force sequencer.reset_sync = 'x;
  force sequencer.running    = 'x;
  force sequencer.step       = 'x;
  force sequencer.PD         = 'x;
  force sequencer.AZ1        = 'x;
  force sequencer.AZC        = 'x;
  force sequencer.ZERO       = 'x;
  force sequencer.SIG        = 'x;
  force sequencer.TRK        = 'x;
  force sequencer.VALID      = 'x;
  force sequencer.SLEEP      = 'x;
endtask

task automatic power_up;
  release sequencer.reset_sync;
  release sequencer.running;
  release sequencer.step;
  release sequencer.PD;
  release sequencer.AZ1;
  release sequencer.AZC;
  release sequencer.ZERO;
  release sequencer.SIG;
  release sequencer.TRK;
  release sequencer.VALID;
  release sequencer.SLEEP;
endtask
