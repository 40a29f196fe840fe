model dc: large-signal transfer of the chain and the follower
* ============================================================================
* dc.sp: DC sweeps of the stage 1 gate and of the follower input
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @SPLIT@
.include @FIXTURE@

* ---- static sample phase --------------------------------------------------------
VPD   PD_IN   0 0
VAZ1  AZ1_IN  0 0
VAZC  AZC_IN  0 0
VZER  ZERO_IN 0 0
VSIG  SIG_IN  0 {vdd}
VTRK  TRK_IN  0 {vdd}
VSP   SRCP    0 0
VSN   SRCN    0 0

* ---- gate drive -----------------------------------------------------------------
* Both gates start at their auto-zero level from the small-signal bench, and
* only GP moves, as the input step moves only AP.
VGA   GATEAZP 0 @GATE_AZ_P@
VGD   xdut.xc.gp GATEAZP dc 0
VGN   xdut.xc.gn 0 @GATE_AZ_N@

* ---- follower drive ---------------------------------------------------------------
VXC   XCM     0 {vclamp}
VXD   xdut.xp XCM dc 0
EXN   xdut.xn XCM XCM xdut.xp 1

* ---- hold switch gates at their track level ------------------------------------------
VHP   xdut.xs.gatep 0 @GATE_P@
VHN   xdut.xs.gaten 0 @GATE_N@

.control
set num_threads=1
dc VGD -@GATE_SPAN@ @GATE_SPAN@ @GATE_STEP@
wrdata dc_chain.txt v(xdut.xc.gp) v(xdut.xc.gn) v(xdut.xc.d1p) v(xdut.xc.d1n)
+ v(xdut.xc.d2p) v(xdut.xc.d2n) v(xdut.xc.d3p) v(xdut.xc.d3n)
dc VXD -@X_SPAN@ @X_SPAN@ @X_STEP@
wrdata dc_follower.txt v(xdut.xp) v(xdut.xn) v(outp) v(outn)
.endc
.end
