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
.param clamp=1
VPD   PD_IN   0 0
VAZ1  AZ1_IN  0 0
VAZC  AZC_IN  0 {clamp*vdd}
VZER  ZERO_IN 0 0
VSIG  SIG_IN  0 {vdd}
VTRK  TRK_IN  0 {vdd}

* ---- source ----------------------------------------------------------------------
VSP   SRCP    0 dc 0 ac 1
VSN   SRCN    0 0

* ---- measurement only ------------------------------------------------------------
* charge stored across the clamp capacitors, crossed as in the core
ECL   CLDIFF  0 vol='(v(xdut.xc.d3n) - v(xdut.xp)) - (v(xdut.xc.d3p) - v(xdut.xn))'
RCL   CLDIFF  0 1meg
EOUT  OUTDIFF 0 OUTP OUTN 1
ROUT  OUTDIFF 0 1meg
BTMP  TKELVIN 0 v=temper+273.15
RTMP  TKELVIN 0 1meg

.control
set num_threads=1
let t_cds = 800n
let k_boltz = 1.380649e-23

* ---- clamp instant -------------------------------------------------------------------
op
let tk = v(TKELVIN)
ac dec 20 10k 10k
let gain_clamp = mag(v(CLDIFF))
noise v(CLDIFF) VSP dec 40 1k 10g
setplot noise1
let f = frequency
let np = length(f)
let wgt = (2*pi*f*t_cds)^2/2
let wgt = wgt*(wgt < 1) + (wgt >= 1)
let psd = onoise_spectrum^2*wgt
let area = (psd[1,np-1] + psd[0,np-2])/2*(f[1,np-1] - f[0,np-2])
let clamp_uv = sqrt(mean(area)*length(area))/gain_clamp*1e6

* ---- sample instant ------------------------------------------------------------------
alterparam clamp=0
reset
ac dec 20 10k 10k
let gain_sample = mag(v(OUTDIFF))
noise v(OUTDIFF) VSP dec 40 1k 10g
setplot noise2
let f = frequency
let np = length(f)
let wgt = (2*pi*f*t_cds)^2/2
let wgt = wgt*(wgt < 1) + (wgt >= 1)
let psd = onoise_spectrum^2*wgt
let area = (psd[1,np-1] + psd[0,np-2])/2*(f[1,np-1] - f[0,np-2])
let sample_uv = sqrt(mean(area)*length(area))/gain_sample*1e6

* ---- kT/C of C_CL and of C_H with the ADC load, both sides -----------------------------
let ktc_uv = sqrt(2*k_boltz*tk/1p/gain_clamp^2 + 2*k_boltz*tk/3p/gain_sample^2)*1e6

let total = sqrt(clamp_uv^2 + sample_uv^2 + ktc_uv^2)
echo "gain_clamp = $&gain_clamp"
echo "gain_sample = $&gain_sample"
echo "clamp_uv = $&clamp_uv"
echo "sample_uv = $&sample_uv"
echo "ktc_uv = $&ktc_uv"
echo "input_uv = $&total"
.endc
.end
