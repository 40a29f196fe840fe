* pgate_poweron: VDD ramped from zero with RST_N low, the macro found asleep

* ============================================================================
* pgate_poweron.sp
* Power-on of pgate with RST_N held low
* ============================================================================

.include circuits/drv.spice
.include circuits/pgate.spice
.include build/rtl/giraz_seq_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option maxord=2 trtol=2

* ----------------------------------------------------------------------------
* Supply ramp and inputs
* ----------------------------------------------------------------------------

* VDD rises linearly from 0 V over t_ramp. The system's logic shares the
* supply, so CLK runs at 10 MHz at the level of VDD throughout and RST_N
* follows VDD once t_release has passed. START and KEEP stay low.
.param t_ramp    = 10u
.param t_release = {t_ramp + 500.2n}
.param t_stop    = {t_ramp + 1200n}
.csparam ramp_end = {t_ramp}
.csparam run_end  = {t_stop}

VDD   VDD   0 pwl(0 0 {t_ramp} {vdd})
VTICK TICK  0 pulse(0 1 50n 1n 1n 49n 100n)
VHOLD HOLD  0 pwl(0 0 {t_release} 0 {t_release + 1n} 1)
BCLK  CLK   0 v = v(VDD)*v(TICK)
BRST  RST_N 0 v = v(VDD)*v(HOLD)
VSTA  START 0 0
VKEEP KEEP  0 0

* ----------------------------------------------------------------------------
* Power gate and the sequencer domain
* ----------------------------------------------------------------------------

XPG   VDD 0 VDD_SEQ CLK RST_N START KEEP
+     CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+     SLEEP_SEQ PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ
+     PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID pgate
XSEQ  CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+     PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ SLEEP_SEQ VDD_SEQ 0 giraz_seq

* ---- phase drivers and their loads, VALID pin -------------------------------
XD    VDD 0 PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN
+     PD PD_B AZ1 AZ1_B AZC AZC_B ZERO ZERO_B SIG SIG_B TRK TRK_B drv
CPD   PD     0 100f
CPDB  PD_B   0 1.5p
CA1   AZ1    0 30f
CA1B  AZ1_B  0 30f
CAC   AZC    0 30f
CACB  AZC_B  0 30f
CZE   ZERO   0 40f
CZEB  ZERO_B 0 40f
CSI   SIG    0 40f
CSIB  SIG_B  0 40f
CTR   TRK    0 100f
CTRB  TRK_B  0 100f
CVAL  VALID  0 50f

.control
set num_threads=1
save VDD CLK RST_N VDD_SEQ RST_SEQ_N CLK_SEQ
+    PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID
tran 1n $&run_end uic

* ============================================================================
* Asleep once VDD is in range
* ============================================================================

* From the end of the ramp to the end of the run, RST_N's release included,
* every output must hold its sleep value. A failed measure keeps the value
* set before it, which counts as wrong.
let supply  = v(VDD)[length(VDD) - 1]
let low     = 0.1*supply
let t_from  = ramp_end + 100n
let t_to    = run_end - 1n
let wrong   = 0

let level = -1
meas tran level min v(PD_IN) from=$&t_from to=$&t_to
if level < supply - low
  echo "pgate_poweron: PD not high"
  let wrong = wrong + 1
end
foreach name AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID VDD_SEQ RST_SEQ_N CLK_SEQ
  let level = 2*supply
  meas tran level max v($name) from=$&t_from to=$&t_to
  if level > low
    echo "pgate_poweron: $name not low"
    let wrong = wrong + 1
  end
end

* ---- reset released ----------------------------------------------------------
let released = -1
meas tran released find v(RST_N) at=$&t_to
if released < supply - low
  echo "pgate_poweron: RST_N not released by the end of the run"
  let wrong = wrong + 1
end

echo "poweron_wrong = $&wrong"
.endc
.end
