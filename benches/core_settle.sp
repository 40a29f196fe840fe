* core_settle: clamp node settling after the input switches to a full-scale signal

* ============================================================================
* core_settle.sp: core settling within the six signal cycles
* ============================================================================

.include circuits/bias.spice
.include circuits/drv.spice
.include circuits/insw.spice
.include circuits/stage1.spice
.include circuits/stage2.spice
.include circuits/stage3.spice
.include circuits/clamp.spice
.include circuits/sfsh.spice
.include circuits/core.spice

* ---- supply, clamp level and source ---------------------------------------------------
VDD   VDD  0     {vdd}
VCL   VCLS 0     {vclamp}
RCL   VCLS VCLAMP 1k
VSP   SRCP 0     15m
VSN   SRCN 0     0
RSP   SRCP INP   200
CSP   INP  0     5p
RSN   SRCN INN   200
CSN   INN  0     5p

* ---- phases, with the sequencer's cycle numbers ----------------------------------------
VPD   PD_IN   0 pwl(0 {vdd} 100n {vdd} 101n 0)
VAZ1  AZ1_IN  0 pwl(0 0 100n 0 101n {vdd} 1000n {vdd} 1001n 0)
VAZC  AZC_IN  0 pwl(0 0 100n 0 101n {vdd} 1100n {vdd} 1101n 0)
VZER  ZERO_IN 0 pwl(0 0 100n 0 101n {vdd} 1200n {vdd} 1201n 0)
VSIG  SIG_IN  0 pwl(0 0 1300n 0 1301n {vdd} 2900n {vdd} 2901n 0)
VTRK  TRK_IN  0 pwl(0 0 1300n 0 1301n {vdd} 2900n {vdd} 2901n 0)

* ---- blocks around the core -------------------------------------------------------------
* The follower stays in track, so X sees its real load throughout.
XB    VDD 0 PD PD_B NB PB bias
XD    VDD 0 PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN
+     PD PD_B AZ1 AZ1_B AZC AZC_B ZERO ZERO_B SIG SIG_B TRK TRK_B drv
XI    INP INN AP AN ZERO ZERO_B SIG SIG_B 0 insw
XC    AP AN XP XN VCLAMP NB PB AZ1 AZ1_B AZC AZC_B PD_B VDD 0 core
XS    XP XN OUTP OUTN NB TRK TRK_B PD_B VDD 0 sfsh
CLP   OUTP 0 2p
CLN   OUTN 0 2p

.control
set num_threads=1
save XP XN
tran 1n 1950n

* ---- settling at cycle 18 ------------------------------------------------------------
* The residual is taken as the last 100 ns of movement before hold, which for any
* time constant under 100 ns overstates it. A later reference would count the
* clamp node's leakage droop, which the follower's hold makes harmless.
let vx = v(XP) - v(XN)
meas tran x_zero  find vx at=1195n
meas tran x_early find vx at=1800n
meas tran x_hold  find vx at=1900n
let step = x_hold - x_zero
let settle = 100*abs(x_hold - x_early)/abs(step)
let gain = step/15m
echo "settle_pct = $&settle"
echo "core_gain = $&gain"
.endc
.end
