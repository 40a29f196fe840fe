* wakeup: first conversion from power-down against a later one held awake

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
* The first START finds the macro asleep. KEEP then holds it awake, so the third
* conversion runs on a settled bias and gives the steady value.
VCLK  CLK   0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
VRST  RST_N 0 pwl(0 {vdd} 5n {vdd} 6n 0 120n 0 121n {vdd})
VSTA  START 0 pwl(0 0 260n 0 261n {vdd} 360n {vdd} 361n 0
+                 2460n 0 2461n {vdd} 2560n {vdd} 2561n 0
+                 4660n 0 4661n {vdd} 4760n {vdd} 4761n 0)
VKEEP KEEP  0 {vdd}
XSEQ  CLK RST_N START KEEP PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID giraz_seq_cosim

* ---- shunt voltage at full scale ----------------------------------------------------------
VSP   SRCP  0 15m
VSN   SRCN  0 0

.control
set num_threads=1
save OUTP OUTN VALID PD_IN
tran 2n 6.8u

* ---- first held output, 2 us after power-down release ------------------------------------------
let vout = v(OUTP) - v(OUTN)
meas tran t_wake when v(PD_IN)=0.5 fall=1
let t_first = t_wake + 2u
meas tran held_first find vout at=$&t_first

* ---- steady held output, third conversion --------------------------------------------------
meas tran t_valid3 when v(VALID)=0.5 rise=3
let t_steady = t_valid3 + 200n
meas tran held_steady find vout at=$&t_steady

let error = abs(held_first - held_steady)/abs(held_steady)*100
let first_mv = held_first*1000
let steady_mv = held_steady*1000
echo "first_mv = $&first_mv"
echo "steady_mv = $&steady_mv"
echo "error_pct = $&error"
.endc
.end
