model sleep: supply current of every analog block in power-down
* ============================================================================
* sleep.sp: transient with PD asserted, averaged block currents
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @SPLIT@
.include @FIXTURE@

* ---- power-down, every phase open ---------------------------------------------------
VPD   PD_IN   0 {vdd}
VAZ1  AZ1_IN  0 0
VAZC  AZC_IN  0 0
VZER  ZERO_IN 0 0
VSIG  SIG_IN  0 0
VTRK  TRK_IN  0 0
VSP   SRCP    0 15m
VSN   SRCN    0 0

.control
set num_threads=1
save i(vib) i(vid) i(vic) i(vis)
tran 20n 3u 0 20n
meas tran m_bias avg i(vib) from=1.5u to=3u
meas tran m_drv  avg i(vid) from=1.5u to=3u
meas tran m_core avg i(vic) from=1.5u to=3u
meas tran m_sfsh avg i(vis) from=1.5u to=3u
let bias_sleep_a = m_bias
let drv_sleep_a = m_drv
let core_sleep_a = m_core
let sfsh_sleep_a = m_sfsh
print bias_sleep_a
print drv_sleep_a
print core_sleep_a
print sfsh_sleep_a
.endc
.end
