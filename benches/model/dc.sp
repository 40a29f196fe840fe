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
VGD   xdut.xc.gp GATEAZP dc 0 ac 1
VGN   xdut.xc.gn 0 @GATE_AZ_N@

* ---- stage 3 gate drive ----------------------------------------------------------
* Stage 3's gates float on their storage capacitors, so the operating point ties
* each to its own D3, as AZ1 does, and the sweeps then drive each at that level
* plus K3 times the move of its D2. K3 is the capacitive divider, measured at
* 1 MHz with the gates left on 1 GOhm.
RZ3P  xdut.xc.g3p xdut.xc.d3p 1m
RZ3N  xdut.xc.g3n xdut.xc.d3n 1m
VD2P  D2AZP   0 0
VD2N  D2AZN   0 0
VG3P  G3AZP   0 0
VG3N  G3AZN   0 0
EG3P  G3DRVP  G3AZP xdut.xc.d2p D2AZP 0
EG3N  G3DRVN  G3AZN xdut.xc.d2n D2AZN 0
RG3P  G3DRVP  xdut.xc.g3p 1e12
RG3N  G3DRVN  xdut.xc.g3n 1e12

* ---- follower drive ---------------------------------------------------------------
VXC   XCM     0 {vclamp}
VXD   xdut.xp XCM dc 0
EXN   xdut.xn XCM XCM xdut.xp 1

* ---- hold switch gates at their track level ------------------------------------------
VHP   xdut.xs.gatep 0 @GATE_P@
VHN   xdut.xs.gaten 0 @GATE_N@

.control
set num_threads=1
op
let level = v(xdut.xc.g3p)
alter vg3p dc = $&level
let level = v(xdut.xc.g3n)
alter vg3n dc = $&level
let level = v(xdut.xc.d2p)
alter vd2p dc = $&level
let level = v(xdut.xc.d2n)
alter vd2n dc = $&level
alter rz3p = 1e12
alter rz3n = 1e12
alter rg3p = 1e9
alter rg3n = 1e9
ac lin 1 1meg 1meg
let k3 = mag((v(xdut.xc.g3p) - v(xdut.xc.g3n)) / (v(xdut.xc.d2p) - v(xdut.xc.d2n)))
alter eg3p gain = $&k3
alter eg3n gain = $&k3
alter rg3p = 1m
alter rg3n = 1m
dc VGD -@GATE_SPAN@ @GATE_SPAN@ @GATE_STEP@
wrdata dc_chain.txt v(xdut.xc.gp) v(xdut.xc.gn) v(xdut.xc.d1p) v(xdut.xc.d1n)
+ v(xdut.xc.d2p) v(xdut.xc.d2n) v(xdut.xc.d3p) v(xdut.xc.d3n)
dc VXD -@X_SPAN@ @X_SPAN@ @X_STEP@
wrdata dc_follower.txt v(xdut.xp) v(xdut.xn) v(outp) v(outn)
.endc
.end
