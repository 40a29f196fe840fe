* sleep: supply current in power-down after one conversion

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
VCLK  CLK   0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
VRST  RST_N 0 pwl(0 {vdd} 5n {vdd} 6n 0 120n 0 121n {vdd})
VSTA  START 0 pwl(0 0 260n 0 261n {vdd} 360n {vdd} 361n 0)
VKEEP KEEP  0 0
XSEQ  CLK RST_N START KEEP PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID giraz_seq_cosim

* ---- shunt voltage at full scale ----------------------------------------------------------
VSP   SRCP  0 15m
VSN   SRCN  0 0

.control
set num_threads=1
save VALID PD_IN i(VDD)
tran 1n 9u

* ---- analog supply current, asleep -----------------------------------------------------------
* The window starts 5 us after the read window closes, once the floating nodes
* have stopped moving.
meas tran t_window when v(VALID)=0.5 fall=1
let t_from = t_window + 5u
meas tran idd_analog avg i(VDD) from=$&t_from to=9u
let analog_ua = -idd_analog*1e6
echo "analog_ua = $&analog_ua"
.endc
.end
