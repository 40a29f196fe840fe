model cycle: switch steps and conversion energy
* ============================================================================
* cycle.sp: one conversion at zero input from the drivers' inputs
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @SPLIT@
.include @FIXTURE@

* ---- phases, one conversion on the sequencer's cycles -------------------------------
VPD   PD_IN   0 pwl(0 {vdd} @PD_RELEASE@ {vdd} @PD_RELEASE_EDGE@ 0 @PD_ASSERT@ 0 @PD_ASSERT_EDGE@ {vdd})
VAZ1  AZ1_IN  0 pwl(0 0 @PD_RELEASE@ 0 @PD_RELEASE_EDGE@ {vdd} @AZ1_OPEN@ {vdd} @AZ1_OPEN_EDGE@ 0)
VAZC  AZC_IN  0 pwl(0 0 @PD_RELEASE@ 0 @PD_RELEASE_EDGE@ {vdd} @AZC_OPEN@ {vdd} @AZC_OPEN_EDGE@ 0)
VZER  ZERO_IN 0 pwl(0 0 @PD_RELEASE@ 0 @PD_RELEASE_EDGE@ {vdd} @ZERO_OPEN@ {vdd} @ZERO_OPEN_EDGE@ 0)
VSIG  SIG_IN  0 pwl(0 0 @SIGNAL_CLOSE@ 0 @SIGNAL_CLOSE_EDGE@ {vdd} @PD_ASSERT@ {vdd} @PD_ASSERT_EDGE@ 0)
VTRK  TRK_IN  0 pwl(0 0 @SIGNAL_CLOSE@ 0 @SIGNAL_CLOSE_EDGE@ {vdd} @HOLD@ {vdd} @HOLD_EDGE@ 0)
VSP   SRCP    0 0
VSN   SRCN    0 0

.control
set num_threads=1
save xdut.ap xdut.an xdut.xc.gp xdut.xc.gn xdut.xp xdut.xn outp outn
+ i(vib) i(vid) i(vic) i(vis)
tran 2n @STOP@

* ---- node steps at each switch opening ---------------------------------------------
let input_cm = (v(xdut.ap) + v(xdut.an)) / 2
let input_dm = v(xdut.ap) - v(xdut.an)
let gate_cm = (v(xdut.xc.gp) + v(xdut.xc.gn)) / 2
let gate_dm = v(xdut.xc.gp) - v(xdut.xc.gn)
let x_cm = (v(xdut.xp) + v(xdut.xn)) / 2
let x_dm = v(xdut.xp) - v(xdut.xn)
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
meas tran m_gate_cm_before find gate_cm at=@AZ1_BEFORE@
meas tran m_gate_cm_after  find gate_cm at=@AZ1_AFTER@
meas tran m_gate_dm_before find gate_dm at=@AZ1_BEFORE@
meas tran m_gate_dm_after  find gate_dm at=@AZ1_AFTER@
meas tran m_input_cm_before find input_cm at=@ZERO_BEFORE@
meas tran m_input_cm_after  find input_cm at=@ZERO_AFTER@
meas tran m_input_dm_before find input_dm at=@ZERO_BEFORE@
meas tran m_input_dm_after  find input_dm at=@ZERO_AFTER@
meas tran m_x_cm_before find x_cm at=@AZC_BEFORE@
meas tran m_x_cm_after  find x_cm at=@AZC_AFTER@
meas tran m_x_dm_before find x_dm at=@AZC_BEFORE@
meas tran m_x_dm_after  find x_dm at=@AZC_AFTER@
meas tran m_out_cm_before find out_cm at=@HOLD_BEFORE@
meas tran m_out_cm_after  find out_cm at=@HOLD_AFTER@
meas tran m_out_dm_before find out_dm at=@HOLD_BEFORE@
meas tran m_out_dm_after  find out_dm at=@HOLD_AFTER@
let gate_cm_step = m_gate_cm_after - m_gate_cm_before
let gate_dm_step = m_gate_dm_after - m_gate_dm_before
let input_cm_step = m_input_cm_after - m_input_cm_before
let input_dm_step = m_input_dm_after - m_input_dm_before
let x_cm_step = m_x_cm_after - m_x_cm_before
let x_dm_step = m_x_dm_after - m_x_dm_before
let out_cm_step = m_out_cm_after - m_out_cm_before
let out_dm_step = m_out_dm_after - m_out_dm_before
print gate_cm_step
print gate_dm_step
print input_cm_step
print input_dm_step
print x_cm_step
print x_dm_step
print out_cm_step
print out_dm_step

* ---- supply charge of each block while awake -------------------------------------------
meas tran m_bias integ i(vib) from=@PD_RELEASE@ to=@PD_ASSERT@
meas tran m_drv  integ i(vid) from=@PD_RELEASE@ to=@PD_ASSERT@
meas tran m_core integ i(vic) from=@PD_RELEASE@ to=@PD_ASSERT@
meas tran m_sfsh integ i(vis) from=@PD_RELEASE@ to=@PD_ASSERT@
let bias_c = m_bias
print bias_c
let drv_c = m_drv
print drv_c
let core_c = m_core
print core_c
let sfsh_c = m_sfsh
print sfsh_c

.endc
.end
