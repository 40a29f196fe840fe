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
.include benches/clock.inc
VRST  RST_N 0 pwl(0 0 120n 0 121n {vdd})
VSTA  START 0 pwl(0 0 260n 0 261n {vdd} 360n {vdd} 361n 0
+                 2460n 0 2461n {vdd} 2560n {vdd} 2561n 0
+                 4660n 0 4661n {vdd} 4760n {vdd} 4761n 0)
VKEEP KEEP  0 {vdd}
XSEQ  VDD 0 CLK RST_N START KEEP PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID giraz_seq_cosim

* ---- shunt voltage at full scale ----------------------------------------------------------
VSP   SRCP  0 15m
VSN   SRCN  0 0

* The run starts from zero (uic), as at power-on with RST_N low. The operating
* point of the sleep state failed for some mismatch samples at slow_cold,
* while the power-on transient reaches the same sleep state by itself
* (docs/failures.md, entry 49).

.control
set num_threads=1
save OUTP OUTN VALID PD_IN CLK START VDD
tran 2n 6.8u uic

* ---- wake edge and hold -------------------------------------------------------------------
* The wake edge is the falling CLK edge that samples the first START, and it is
* the macro's release of power-down. PD must fall right after it, VALID must
* rise within 1.9 us of it, and the output is read after VALID, 2 us after it.
let half          = v(VDD)[0]/2
let t_start       = -1
let t_wake        = -1
let t_pd_fall     = -1
let t_valid       = -1
let t_valid3      = -1
let held_first    = 1e3
let held_steady   = 1e3
meas tran t_start  when v(START)=$&half rise=1
meas tran t_wake   when v(CLK)=$&half fall=1 td=$&t_start
meas tran t_pd_fall when v(PD_IN)=$&half fall=1 td=200n
meas tran t_valid  when v(VALID)=$&half rise=1 td=200n
meas tran t_valid3 when v(VALID)=$&half rise=3 td=200n

let fails = 0
if t_start < 0 | t_wake < t_start
  echo "wakeup: no wake edge after START"
  let fails = fails + 1
end
if t_pd_fall < t_wake | t_pd_fall > t_wake + 10n
  echo "wakeup: PD did not fall within 10 ns of the wake edge"
  let fails = fails + 1
end
if t_valid < t_wake | t_valid3 < t_valid
  echo "wakeup: VALID did not rise three times"
  let fails = fails + 1
end
if fails > 0
  quit 1
end

let vout     = v(OUTP) - v(OUTN)
let t_first  = t_wake + 2u
let t_steady = t_valid3 + 200n
meas tran held_first  find vout at=$&t_first
meas tran held_steady find vout at=$&t_steady

* A hold later than the read instant gives no valid output there, so it counts
* as a full-scale error rather than a figure from a tracking output.
let start_to_valid = (t_valid - t_wake)*1e9
let start_to_pd    = (t_pd_fall - t_wake)*1e9
let error = abs(held_first - held_steady)/abs(held_steady)*100
if t_valid > t_first
  let error = 100
end
let first_mv  = held_first*1000
let steady_mv = held_steady*1000
echo "start_to_valid_ns = $&start_to_valid"
echo "start_to_pd_ns = $&start_to_pd"
echo "first_mv = $&first_mv"
echo "steady_mv = $&steady_mv"
echo "error_pct = $&error"
.endc
.end
