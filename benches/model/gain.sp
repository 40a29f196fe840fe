model gain: two conversions of the whole macro with its sequencer
* ============================================================================
* gain.sp: held outputs at -10 mV and +10 mV, awake between them
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @GIRAZ@
.include @FIXTURE@
.include @COSIM@

* ---- clock, reset and requests -------------------------------------------------------
.include @CLOCK@
VRST  RST_N 0 pwl(0 0 120n 0 121n {vdd})
VSTA  START 0 pwl(0 0 260n 0 261n {vdd} 360n {vdd} 361n 0
+                 2460n 0 2461n {vdd} 2560n {vdd} 2561n 0)
VKEEP KEEP  0 {vdd}
XSEQ  VDD 0 CLK RST_N START KEEP PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID giraz_seq_cosim

* ---- shunt voltage, stepped while the first result is held ------------------------------------
VSP   SRCP  0 pwl(0 -@AMPLITUDE@ 2460n -@AMPLITUDE@ 2461n @AMPLITUDE@)
VSN   SRCN  0 0

* The run starts from zero (uic), as at power-on with RST_N low. The operating
* point of the sleep state failed for some mismatch samples at slow_cold,
* while the power-on transient reaches the same sleep state by itself
* (docs/failures.md, entry 49).

.control
set num_threads=1
save OUTP OUTN VALID
tran 2n 4.6u uic
let vout = v(OUTP) - v(OUTN)
meas tran t_valid_lo when v(VALID)=0.5 rise=1 td=200n
meas tran t_valid_hi when v(VALID)=0.5 rise=2 td=200n
let t_read_lo = t_valid_lo + 200n
let t_read_hi = t_valid_hi + 200n
meas tran m_held_lo find vout at=$&t_read_lo
meas tran m_held_hi find vout at=$&t_read_hi
let held_lo = m_held_lo
let held_hi = m_held_hi
print held_lo
print held_hi
.endc
.end
