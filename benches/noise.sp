* noise: input-referred noise of one sample, from two .noise runs and kT/C

.include circuits/bias.spice
.include circuits/drv.spice
.include circuits/insw.spice
.include circuits/stage1.spice
.include circuits/stage2.spice
.include circuits/stage3.spice
.include circuits/clamp.spice
.include circuits/sfsh.spice
.include circuits/core.spice
.include circuits/giraz.spice
.include benches/fixture.inc

* ---- static phases ------------------------------------------------------------------
* Clamp instant: AZ1 open, AZC and TRK closed. SIG stands in for ZERO here, because
* both switches present the same 300 Ohm to a 200 Ohm source, and SIG lets the AC
* source reach the input for the gain. The sample instant opens AZC (alterparam).
.param clamp_closed=1
VPD   PD_IN   0 0
VAZ1  AZ1_IN  0 0
VAZC  AZC_IN  0 {clamp_closed*vdd}
VZER  ZERO_IN 0 0
VSIG  SIG_IN  0 {vdd}
VTRK  TRK_IN  0 {vdd}

* ---- source ----------------------------------------------------------------------
VSP   SRCP    0 dc 0 ac 1
VSN   SRCN    0 0

* ---- measurement only ------------------------------------------------------------
* 1 GH holds each floating node at its sampled level for the operating point and
* leaves it floating above 1 kHz, without adding noise.
LGP   xdut.xc.gp xdut.xc.d1p 1G
LGN   xdut.xc.gn xdut.xc.d1n 1G
LG3P  xdut.xc.g3p xdut.xc.d3p 1G
LG3N  xdut.xc.g3n xdut.xc.d3n 1G
LXP   xdut.xp    VCLAMP      1G
LXN   xdut.xn    VCLAMP      1G
* An operating point leaves the bootstrap capacitors uncharged, so the hold
* switches would sit at a low gate voltage. Each top plate is held, for DC
* only, at VDD - REFERENCE above its bottom plate, as in track.
EBTP  BOOSTP     0 vol='v(xdut.xs.bottomp) + v(VDD) - v(xdut.xs.reference)'
LBTP  xdut.xs.topp BOOSTP      1G
EBTN  BOOSTN     0 vol='v(xdut.xs.bottomn) + v(VDD) - v(xdut.xs.reference)'
LBTN  xdut.xs.topn BOOSTN      1G
* charge stored across the clamp capacitors, crossed as in the core
ECL   CLDIFF  0 vol='(v(xdut.xc.d3n) - v(xdut.xp)) - (v(xdut.xc.d3p) - v(xdut.xn))'
RCD   CLDIFF  0 1meg
EOUT  OUTDIFF 0 OUTP OUTN 1
ROUT  OUTDIFF 0 1meg
BTMP  TKELVIN 0 v=temper+273.15
RTMP  TKELVIN 0 1meg

.control
set num_threads=1

* ---- clamp instant -------------------------------------------------------------------
op
let kelvin = v(TKELVIN)
echo "temperature_k = $&kelvin"
ac dec 20 10k 10k
let gain = mag(v(CLDIFF))
echo "gain_clamp = $&gain"
noise v(CLDIFF) VSP dec 40 1k 10g
setplot noise1
wrdata noise_clamp.txt onoise_spectrum

* ---- sample instant ------------------------------------------------------------------
alterparam clamp_closed=0
reset
ac dec 20 10k 10k
let gain = mag(v(OUTDIFF))
echo "gain_sample = $&gain"
noise v(OUTDIFF) VSP dec 40 1k 10g
setplot noise3
wrdata noise_sample.txt onoise_spectrum
.endc
.end
