model small signal: block currents, transfer and noise of the awake macro
* ============================================================================
* small_signal.sp: operating point, AC transfer and .noise in two phases
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @SPLIT@
.include @FIXTURE@

* ---- static phases ------------------------------------------------------------
* Sample phase: AZ1 and AZC open, SIG and TRK closed. The clamp phase closes AZC
* (alterparam). SIG stands in for ZERO in both, as both present the same switch
* to the source, so the AC source reaches the input for the gain.
.param clamp_closed=0
VPD   PD_IN   0 0
VAZ1  AZ1_IN  0 0
VAZC  AZC_IN  0 {clamp_closed*vdd}
VZER  ZERO_IN 0 0
VSIG  SIG_IN  0 {vdd}
VTRK  TRK_IN  0 {vdd}

* ---- source ---------------------------------------------------------------------
VSP   SRCP    0 dc 0 ac 1
VSN   SRCN    0 0

* ---- measurement only -----------------------------------------------------------
* 1e15 H holds each floating node at its sampled level for the operating point
* and leaves it floating above 1 mHz, without adding noise. The hold switch
* gates are held at their level during track from the hold bench, because the
* bootstrap capacitors have no charge in an operating point.
LGP   xdut.xc.gp    xdut.xc.d1p 1e15
LGN   xdut.xc.gn    xdut.xc.d1n 1e15
LG3P  xdut.xc.g3p   xdut.xc.d3p 1e15
LG3N  xdut.xc.g3n   xdut.xc.d3n 1e15
LXP   xdut.xp       VCLAMP      1e15
LXN   xdut.xn       VCLAMP      1e15
LHP   xdut.xs.gatep GATEP       1e15
LHN   xdut.xs.gaten GATEN       1e15
VHP   GATEP   0 @GATE_P@
VHN   GATEN   0 @GATE_N@
ECL   CLDIFF  0 vol='(v(xdut.xc.d3n) - v(xdut.xp)) - (v(xdut.xc.d3p) - v(xdut.xn))'
RCD   CLDIFF  0 1meg
BTMP  TKELVIN 0 v=temper+273.15
RTMP  TKELVIN 0 1meg

* ---- reference capacitors, as drawn ---------------------------------------------
VCIN  CREFIN  0 dc 0 ac 1
XCIN  CREFIN  0 cap_cmim w=@CIN_W@ l=@CIN_L@
VCCL  CREFCL  0 dc 0 ac 1
XCCL  CREFCL  0 cap_cmim w=@CCL_W@ l=@CCL_L@
VCH   CREFH   0 dc 0 ac 1
XCH   CREFH   0 cap_cmim w=@CH_W@ l=@CH_L@

.control
set num_threads=1

* ---- sample phase: currents, levels, transfer and noise ----------------------------
op
let temperature_k = v(tkelvin)
let bias_a = i(vib)
let drv_a = i(vid)
let core_a = i(vic)
let sfsh_a = i(vis)
let gate_az_p = v(xdut.xc.gp)
let gate_az_n = v(xdut.xc.gn)
print temperature_k
print bias_a
print drv_a
print core_a
print sfsh_a
print gate_az_p
print gate_az_n

ac dec 10 1 10g
wrdata ac_sample.txt v(srcp) v(srcn) v(xdut.ap) v(xdut.an) v(xdut.xc.gp) v(xdut.xc.gn)
+ v(xdut.xc.d1p) v(xdut.xc.d1n) v(xdut.xc.d2p) v(xdut.xc.d2n) v(xdut.xc.d3p) v(xdut.xc.d3n)
+ v(xdut.xp) v(xdut.xn) v(outp) v(outn)
wrdata ac_caps.txt i(vcin) i(vccl) i(vch)

noise v(outp,outn) vsp dec 10 1 10g
setplot noise1
wrdata noise_hold.txt onoise_spectrum
noise v(xdut.xc.d3p,xdut.xc.d3n) vsp dec 10 1 10g
setplot noise3
wrdata noise_d3.txt onoise_spectrum

* ---- clamp phase: charge stored across the clamp capacitors -----------------------
alterparam clamp_closed=1
reset
ac dec 10 1 10g
wrdata ac_clamp.txt v(srcp) v(cldiff)
noise v(cldiff) vsp dec 10 1 10g
setplot noise5
wrdata noise_clamp.txt onoise_spectrum
.endc
.end
