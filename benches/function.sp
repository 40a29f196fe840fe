* function: two conversions from sleep, +15 mV then -15 mV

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
* START is held for one cycle after a rising CLK edge, as a synchronous input
.include benches/clock.inc
VRST  RST_N 0 pwl(0 0 120n 0 121n {vdd})
VSTA  START 0 pwl(0 0 260n 0 261n {vdd} 360n {vdd} 361n 0
+                 3660n 0 3661n {vdd} 3760n {vdd} 3761n 0)
VKEEP KEEP  0 0
XSEQ  VDD 0 CLK RST_N START KEEP PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID giraz_seq_cosim

* ---- shunt voltage, +15 mV then -15 mV while asleep ---------------------------------------------
VSP   SRCP  0 pwl(0 15m 3000n 15m 3100n -15m)
VSN   SRCN  0 0

* The run starts from zero (uic), as at power-on with RST_N low. The operating
* point of the sleep state failed for some mismatch samples at slow_cold,
* while the power-on transient reaches the same sleep state by itself
* (docs/failures.md, entry 49).

.control
set num_threads=1
save OUTP OUTN VALID AZC_IN TRK_IN VDD i(VDD) xdut.xs.samplep xdut.xs.gatep
tran 2n 6.4u uic

* ---- held outputs --------------------------------------------------------------------
let vout = v(OUTP) - v(OUTN)
meas tran t_valid1 when v(VALID)=0.5 rise=1 td=200n
meas tran t_valid2 when v(VALID)=0.5 rise=2 td=200n
let t_read1 = t_valid1 + 500n
let t_read2 = t_valid2 + 500n
meas tran held_pos find vout at=$&t_read1
meas tran held_neg find vout at=$&t_read2
let span = (held_pos - held_neg)*1000
let gain = span/30
let held_pos_mv = held_pos*1000
let held_neg_mv = held_neg*1000
echo "held_pos_mv = $&held_pos_mv"
echo "held_neg_mv = $&held_neg_mv"
echo "span_mv = $&span"
echo "gain = $&gain"

* ---- droop over the read window, which ends 1 us after power-down ------------------------------
meas tran t_window_end when v(VALID)=0.5 fall=1 td=200n
let t_first = t_valid1 + 50n
let t_last = t_window_end - 2n
meas tran held_first find vout at=$&t_first
meas tran held_last find vout at=$&t_last
let droop = (held_last - held_first)*1e6
echo "window_droop_uv = $&droop"

* ---- active power from clamp release to hold --------------------------------------------------
meas tran t_clamp when v(AZC_IN)=0.5 fall=1 td=200n
meas tran t_hold  when v(TRK_IN)=0.5 fall=1 td=200n
let supply_power = -v(VDD)*i(VDD)
meas tran power_avg avg supply_power from=$&t_clamp to=$&t_hold
let active = power_avg*1e6
echo "active_uw = $&active"

* ---- hold switch, largest voltage between any two terminals (bulk at VSS) -------------------------
let gate = v(xdut.xs.gatep)
let drain = v(xdut.xs.samplep)
let source = v(OUTP)
let pairs = vecmax(abs(gate - drain))
let pairs = max(pairs, vecmax(abs(gate - source)))
let pairs = max(pairs, vecmax(abs(drain - source)))
let pairs = max(pairs, vecmax(abs(gate)))
let pairs = max(pairs, vecmax(abs(drain)))
let pairs = max(pairs, vecmax(abs(source)))
echo "hold_switch_peak_v = $&pairs"
.endc
.end
