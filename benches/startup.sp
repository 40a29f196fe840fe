startup: bias current settling after power-down release and supply ramp
* ============================================================================
* startup.sp: bias start-up from power-down and from a supply ramp
* ============================================================================

.include circuits/bias.spice

.option method=gear reltol=1e-4 noinit

* ---- power-down inverters ----------------------------------------------------------
* PD_IN high powers down; PD_B also drives the load footers
.subckt bench_inverter A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bench_inverter

* ---- bias with its NB load ----------------------------------------------------------
* 33 units and 100 fF of wiring stand for the macro's mirror gates. The measured
* unit sits on its own 1u footer, with its drain held at 0.6 V.
.subckt loaded_bias VDD VSS PD_IN IUNIT
XI1    PD_IN PD_B VDD VSS bench_inverter
XI2    PD_B  PD   VDD VSS bench_inverter
XB     VDD VSS PD PD_B NB PB bias
XMU    UD    NB   US  VSS sg13_lv_nmos w=2u  l=2u    as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMFU   US    PD_B VSS VSS sg13_lv_nmos w=1u  l=0.13u as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
VUNIT  IUNIT UD   0
XML    LD    NB   LS  VSS sg13_lv_nmos w=66u l=2u ng=33 as=11.2p ad=11.2p ps=140u pd=140u
XMFL   LS    PD_B VSS VSS sg13_lv_nmos w=33u l=0.13u as=11.2p ad=11.2p ps=66.7u pd=66.7u
VLOAD  LD    VSS  0.4
CWNB   NB    VSS  100f
.ends loaded_bias

* ---- release: PD falls at 1 us, VDD steady ------------------------------------------------
VDDR   VDDR    0 {vdd}
VPDR   PDR     0 pulse({vdd} 0 1u 1n 1n 20u 40u)
VMR    MR      0 0.6
XR     VDDR 0 PDR MR loaded_bias

* ---- ramp: VDD from 0 in 10 us, PD low --------------------------------------------------
VDDP   VDDP    0 pwl(0 0 10u {vdd})
VPDP   PDP     0 0
VMP    MP      0 0.6
XP     VDDP 0 PDP MP loaded_bias

.control
set num_threads=1
save i(vmr) i(vmp)
tran 2n 12u

* ---- settling to 1% of final ---------------------------------------------------------
* Final is the last point, 11 us after release and 2 us after the ramp. The result
* stays at 99999 unless every check below passes, so a failed run cannot pass.
let settle_ns = 99999
let release_ns = 99999
let ramp_ns = 99999
let iunit_release = -i(vmr)
let iunit_ramp = -i(vmp)
let last = length(time) - 1
let final_release = iunit_release[last]
let final_ramp = iunit_ramp[last]

* last point outside the band; both currents start at zero, so one exists
let out_release = abs(iunit_release - final_release) gt 0.01 * final_release
let out_ramp = abs(iunit_ramp - final_ramp) gt 0.01 * final_ramp
let release_ns = (vecmax(out_release * time) - 1u) * 1e9
let ramp_ns = (vecmax(out_ramp * time) - 10u) * 1e9

* mean over 11.4 to 11.6 us, to catch a current still drifting at the end
let window = (time ge 11.4u) * (time le 11.6u)
let late_release = mean(iunit_release * window) / mean(window)
let late_ramp = mean(iunit_ramp * window) / mean(window)

* ---- checks ---------------------------------------------------------------------------
* Both copies end in the same state, so a stuck core shows as a range or a mismatch.
let in_range = (final_release gt 1u) * (final_release lt 20u) * (final_ramp gt 1u) * (final_ramp lt 20u)
let agree = abs(final_ramp - final_release) lt 0.002 * final_release
let steady = (abs(late_release - final_release) lt 0.002 * final_release) * (abs(late_ramp - final_ramp) lt 0.002 * final_ramp)
let started = (release_ns gt 0) * (release_ns lt 11000)
if in_range * agree * steady * started eq 1
  let settle_ns = release_ns
  if ramp_ns gt settle_ns
    let settle_ns = ramp_ns
  end
else
  echo "startup: FAILED check, range $&in_range agree $&agree steady $&steady started $&started"
end
echo "startup: unit current $&final_release A, release $&release_ns ns, ramp $&ramp_ns ns"
echo "settle_ns = $&settle_ns"
.endc

.end
