* offset: residual offset after one auto-zero, referred with the sample's own gain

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


* Single mismatch samples of the extracted core stopped on 'timestep too small'
* at the PD edge or where PD and the phases switched together. PD is released
* 50 ns ahead of the phases over 20 ns, and gmin is 10 pS.
.option gmin=1e-11

* ---- phases ---------------------------------------------------------------------
* One auto-zero, then two samples under the same zero: 0 mV held at cycle 18 and
* +10 mV held at cycle 28. The sequencer never makes this order, so PWL phases
* drive drv directly, with the sequencer's cycle numbers.
VPD   PD_IN   0 pwl(0 {vdd} 50n {vdd} 70n 0)
VAZ1  AZ1_IN  0 pwl(0 0 100n 0 101n {vdd} 1000n {vdd} 1001n 0)
VAZC  AZC_IN  0 pwl(0 0 100n 0 101n {vdd} 1100n {vdd} 1101n 0)
VZER  ZERO_IN 0 pwl(0 0 100n 0 101n {vdd} 1200n {vdd} 1201n 0)
VSIG  SIG_IN  0 pwl(0 0 1300n 0 1301n {vdd} 3100n {vdd} 3101n 0)
VTRK  TRK_IN  0 pwl(0 0 1300n 0 1301n {vdd} 1900n {vdd} 1901n 0 2300n 0 2301n {vdd} 2900n {vdd} 2901n 0)

* ---- shunt voltage, 0 then +10 mV ------------------------------------------------------
VSP   SRCP    0 pwl(0 0 2100n 0 2101n 10m)
VSN   SRCN    0 0

.control
set num_threads=1
save OUTP OUTN
tran 2n 3100n

* ---- input-referred offset ---------------------------------------------------------
let vout = v(OUTP) - v(OUTN)
meas tran held_zero find vout at=2050n
meas tran held_ten  find vout at=3050n
let gain = (held_ten - held_zero)/10m
let offset = held_zero/gain*1e6
echo "sample_gain = $&gain"
echo "offset_uv = $&offset"
.endc
.end
