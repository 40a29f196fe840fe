* transfer: seven conversions from -15 to +15 mV, awake between them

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
.include benches/seq_cosim.inc

* ---- clock, reset and requests -----------------------------------------------------------
* KEEP holds the macro awake, so each START runs a full auto-zero and sample
VCLK  CLK   0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
VRST  RST_N 0 pwl(0 0 120n 0 121n {vdd})
VSTA  START 0 pwl(0 0
+                 260n 0 261n {vdd} 360n {vdd} 361n 0
+                 2460n 0 2461n {vdd} 2560n {vdd} 2561n 0
+                 4660n 0 4661n {vdd} 4760n {vdd} 4761n 0
+                 6860n 0 6861n {vdd} 6960n {vdd} 6961n 0
+                 9060n 0 9061n {vdd} 9160n {vdd} 9161n 0
+                 11260n 0 11261n {vdd} 11360n {vdd} 11361n 0
+                 13460n 0 13461n {vdd} 13560n {vdd} 13561n 0)
VKEEP KEEP  0 {vdd}
XSEQ  VDD 0 CLK RST_N START KEEP PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID giraz_seq_cosim

* ---- shunt voltage, stepped at each START ------------------------------------------------------
VSP   SRCP  0 pwl(0 -15m
+                 2460n -15m 2461n -10m
+                 4660n -10m 4661n -5m
+                 6860n -5m 6861n 0m
+                 9060n 0m 9061n 5m
+                 11260n 5m 11261n 10m
+                 13460n 10m 13461n 15m)
VSN   SRCN  0 0

.control
set num_threads=1
save OUTP OUTN VALID TRK_IN
tran 2n 15.8u

* ---- held outputs --------------------------------------------------------------------
let vout = v(OUTP) - v(OUTN)
meas tran t_valid0 when v(VALID)=0.5 rise=1
let t_read = t_valid0 + 200n
meas tran held0 find vout at=$&t_read
let held_mv = held0*1000
echo "in_0_mv = -15"
echo "out_0_mv = $&held_mv"

meas tran t_valid1 when v(VALID)=0.5 rise=2
let t_read = t_valid1 + 200n
meas tran held1 find vout at=$&t_read
let held_mv = held1*1000
echo "in_1_mv = -10"
echo "out_1_mv = $&held_mv"

meas tran t_valid2 when v(VALID)=0.5 rise=3
let t_read = t_valid2 + 200n
meas tran held2 find vout at=$&t_read
let held_mv = held2*1000
echo "in_2_mv = -5"
echo "out_2_mv = $&held_mv"

meas tran t_valid3 when v(VALID)=0.5 rise=4
let t_read = t_valid3 + 200n
meas tran held3 find vout at=$&t_read
let held_mv = held3*1000
echo "in_3_mv = 0"
echo "out_3_mv = $&held_mv"

meas tran t_valid4 when v(VALID)=0.5 rise=5
let t_read = t_valid4 + 200n
meas tran held4 find vout at=$&t_read
let held_mv = held4*1000
echo "in_4_mv = 5"
echo "out_4_mv = $&held_mv"

meas tran t_valid5 when v(VALID)=0.5 rise=6
let t_read = t_valid5 + 200n
meas tran held5 find vout at=$&t_read
let held_mv = held5*1000
echo "in_5_mv = 10"
echo "out_5_mv = $&held_mv"

meas tran t_valid6 when v(VALID)=0.5 rise=7
let t_read = t_valid6 + 200n
meas tran held6 find vout at=$&t_read
let held_mv = held6*1000
echo "in_6_mv = 15"
echo "out_6_mv = $&held_mv"

.endc
.end
