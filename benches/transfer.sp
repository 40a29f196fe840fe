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

* INN's level about VSS (V), the shunt tap's common mode
.param inn=0

* ---- clock, reset and requests -----------------------------------------------------------
* KEEP holds the macro awake, so each START runs a full auto-zero and sample. A
* START is sampled every 21 cycles, which restarts the sequence 100 ns after the
* last result is read (VALID + 200 ns), the closest spacing that keeps the read clear.
.include benches/clock.inc
VRST  RST_N 0 pwl(0 0 120n 0 121n {vdd})
VSTA  START 0 pwl(0 0
+                 260n 0 261n {vdd} 360n {vdd} 361n 0
+                 2360n 0 2361n {vdd} 2460n {vdd} 2461n 0
+                 4460n 0 4461n {vdd} 4560n {vdd} 4561n 0
+                 6560n 0 6561n {vdd} 6660n {vdd} 6661n 0
+                 8660n 0 8661n {vdd} 8760n {vdd} 8761n 0
+                 10760n 0 10761n {vdd} 10860n {vdd} 10861n 0
+                 12860n 0 12861n {vdd} 12960n {vdd} 12961n 0)
VKEEP KEEP  0 {vdd}
XSEQ  VDD 0 CLK RST_N START KEEP PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID giraz_seq_cosim

* ---- shunt voltage, stepped at each START ------------------------------------------------------
* INP is INN plus the shunt voltage.
VSN   SRCN  0    {inn}
VSP   SRCP  SRCN pwl(0 -15m
+                 2360n -15m 2361n -10m
+                 4460n -10m 4461n -5m
+                 6560n -5m 6561n 0m
+                 8660n 0m 8661n 5m
+                 10760n 5m 10761n 10m
+                 12860n 10m 12861n 15m)

* The run starts from zero (uic), as at power-on with RST_N low, because the
* operating point of the sleep state failed for some mismatch samples at
* slow_cold (docs/failures.md, entry 49).

.control
set num_threads=1
save OUTP OUTN VALID INN xdut.azc xdut.xc.d2p xdut.xc.d2n xdut.xc.d3p xdut.xc.d3n

* Between clock edges the circuit only settles, so the step may grow to 10 ns
* there. Against a 2 ns limit no held output moved by more than 1 uV at tt or
* slow_cold.
tran 2n 14.98u 0 10n uic

* ---- held outputs --------------------------------------------------------------------
let vout = v(OUTP) - v(OUTN)
meas tran t_valid0 when v(VALID)=0.5 rise=1 td=200n
let t_read = t_valid0 + 200n
meas tran held0 find vout at=$&t_read
let held_mv = held0*1000
echo "in_0_mv = -15"
echo "out_0_mv = $&held_mv"

meas tran t_valid1 when v(VALID)=0.5 rise=2 td=200n
let t_read = t_valid1 + 200n
meas tran held1 find vout at=$&t_read
let held_mv = held1*1000
echo "in_1_mv = -10"
echo "out_1_mv = $&held_mv"

meas tran t_valid2 when v(VALID)=0.5 rise=3 td=200n
let t_read = t_valid2 + 200n
meas tran held2 find vout at=$&t_read
let held_mv = held2*1000
echo "in_2_mv = -5"
echo "out_2_mv = $&held_mv"

meas tran t_valid3 when v(VALID)=0.5 rise=4 td=200n
let t_read = t_valid3 + 200n
meas tran held3 find vout at=$&t_read
let held_mv = held3*1000
echo "in_3_mv = 0"
echo "out_3_mv = $&held_mv"

meas tran t_valid4 when v(VALID)=0.5 rise=5 td=200n
let t_read = t_valid4 + 200n
meas tran held4 find vout at=$&t_read
let held_mv = held4*1000
echo "in_4_mv = 5"
echo "out_4_mv = $&held_mv"

meas tran t_valid5 when v(VALID)=0.5 rise=6 td=200n
let t_read = t_valid5 + 200n
meas tran held5 find vout at=$&t_read
let held_mv = held5*1000
echo "in_5_mv = 10"
echo "out_5_mv = $&held_mv"

meas tran t_valid6 when v(VALID)=0.5 rise=7 td=200n
let t_read = t_valid6 + 200n
meas tran held6 find vout at=$&t_read
let held_mv = held6*1000
echo "in_6_mv = 15"
echo "out_6_mv = $&held_mv"

* ---- offsets carried at the end of the first auto-zero ------------------------------
* D2 holds stage 2's offset and stage 1's residue, D3 what stage 3's offset
* storage leaves, each read 2 ns before AZC opens.
meas tran t_azc when v(xdut.azc)=0.5 fall=1 td=200n
let t_az = t_azc - 2n
let d2 = v(xdut.xc.d2p) - v(xdut.xc.d2n)
let d3 = v(xdut.xc.d3p) - v(xdut.xc.d3n)
meas tran d2_az find d2 at=$&t_az
meas tran d3_az find d3 at=$&t_az
let offset_mv = d2_az*1000
echo "d2_az_mv = $&offset_mv"
let offset_mv = d3_az*1000
echo "d3_az_mv = $&offset_mv"

* ---- input common mode ---------------------------------------------------------------
meas tran inn_level avg v(INN) from=300n to=14.9u
let inn_mv = inn_level*1000
echo "inn_mv = $&inn_mv"

.endc
.end
