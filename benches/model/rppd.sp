model rppd: thermal noise of one stage 1 load
* ============================================================================
* rppd.sp: the load's noise current against 4kT/R
* ============================================================================

.include @HEADER@

* ---- resistor with its current sensed -------------------------------------------------
VB    TOP   0 dc 0.1 ac 0
XR    TOP   SENSE 0 rppd w=@RL_W@ l=@RL_L@
VM    SENSE 0 0
HM    OUT   0 VM 1
RO    OUT   0 1meg
BTMP  TKELVIN 0 v=temper+273.15
RTMP  TKELVIN 0 1meg

.control
set num_threads=1
op
let rppd_ohm = -0.1 / i(vb)
let rppd_k = v(tkelvin)
print rppd_ohm
print rppd_k
noise v(out) vb dec 1 1meg 10meg
setplot noise1
let rppd_density = onoise_spectrum[0]
print rppd_density
.endc
.end
