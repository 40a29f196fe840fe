model hold: tracked and held output of the follower sample-and-hold
* ============================================================================
* hold.sp: hold gain and the bootstrapped gate level in track
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ---- supply, bias and phase drivers -----------------------------------------
VDD   VDD     0      {vdd}
XB    VDD 0 PD PD_B NB PB bias
XD    VDD 0 PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN
+     PD PD_B AZ1 AZ1_B AZC AZC_B ZERO ZERO_B SIG SIG_B TRK TRK_B drv
VPD   PD_IN   0 0
VAZ1  AZ1_IN  0 0
VAZC  AZC_IN  0 0
VZER  ZERO_IN 0 0
VSIG  SIG_IN  0 0
VTRK  TRK_IN  0 pwl(0 0 @TRACK@ 0 @TRACK_EDGE@ {vdd} @HOLD@ {vdd} @HOLD_EDGE@ 0)

* ---- follower input, about the clamp level ----------------------------------
.param level=1
VXP   XP      0 {vclamp + level*@X_HALF@}
VXN   XN      0 {vclamp - level*@X_HALF@}

* ---- block and ADC load -------------------------------------------------------
XS    XP XN OUTP OUTN NB TRK TRK_B PD_B VDD 0 sfsh
CLP   OUTP    0 2p
CLN   OUTN    0 2p

.control
set num_threads=1
save outp outn xs.gatep xs.gaten

* ---- low level ------------------------------------------------------------------
alterparam level=-1
reset
tran 2n @STOP@
meas tran m_track_p find v(outp) at=@BEFORE@
meas tran m_track_n find v(outn) at=@BEFORE@
meas tran m_held_p  find v(outp) at=@STOP@
meas tran m_held_n  find v(outn) at=@STOP@
meas tran m_gate_p  find v(xs.gatep) at=@BEFORE@
meas tran m_gate_n  find v(xs.gaten) at=@BEFORE@
let track_lo = m_track_p - m_track_n
let held_lo = m_held_p - m_held_n
let gate_lo_p = m_gate_p
let gate_lo_n = m_gate_n
print track_lo
print held_lo
print gate_lo_p
print gate_lo_n

* ---- high level -----------------------------------------------------------------
alterparam level=1
reset
tran 2n @STOP@
meas tran m_track_p find v(outp) at=@BEFORE@
meas tran m_track_n find v(outn) at=@BEFORE@
meas tran m_held_p  find v(outp) at=@STOP@
meas tran m_held_n  find v(outn) at=@STOP@
meas tran m_gate_p  find v(xs.gatep) at=@BEFORE@
meas tran m_gate_n  find v(xs.gaten) at=@BEFORE@
let track_hi = m_track_p - m_track_n
let held_hi = m_held_p - m_held_n
let gate_hi_p = m_gate_p
let gate_hi_n = m_gate_n
print track_hi
print held_hi
print gate_hi_p
print gate_hi_n
.endc
.end
