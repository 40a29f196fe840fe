* pgate_entry: isolation of pgate's outputs while RST_N resets a running domain

* ============================================================================
* pgate_entry.sp
* Reset entry of pgate in the middle of a conversion
* ============================================================================

.include circuits/drv.spice
.include circuits/pgate.spice
.include build/rtl/giraz_seq_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The run starts from zero (uic) with RST_N low, as the wake deck does,
* because the collapsed domain has no operating point at -40 C. A truncation
* limit of 2 gets the kit cells through the clock edges at slow_cold.
.option maxord=2 trtol=2

* ----------------------------------------------------------------------------
* Clock, reset and requests
* ----------------------------------------------------------------------------

* START is sampled at 300 ns, and RUN releases the domain's reset at 400 ns.
* RST_N falls in step 13 (1725 ns, in a low half of CLK), with SIG closed
* and AZ1, AZC and ZERO open, so the domain's reset drives AZ1_SEQ, AZC_SEQ
* and ZERO_SEQ high. Its falling edge is drawn in five segments, as the
* clock's are: with a single 1 ns ramp ngspice stopped 0.35 ns into it at
* fast_hot and fast_cold ('timestep too small' at xpg.start_set_b or
* xpg.start_held).
.include benches/clock.inc
.param t_reset = 1725n
.csparam t_entry = {t_reset}

VRST  RST_N 0 pwl(0 0 150.2n 0 151.2n {vdd} {t_reset} {vdd}
+                 {t_reset + 0.2n} {0.8*vdd} {t_reset + 0.4n} {0.6*vdd}
+                 {t_reset + 0.6n} {0.4*vdd} {t_reset + 0.8n} {0.2*vdd} {t_reset + 1n} 0)
VSTA  START 0 pwl(0 0 250.2n 0 251.2n {vdd} 350.2n {vdd} 351.2n 0)
VKEEP KEEP  0 0

* ----------------------------------------------------------------------------
* Power gate and the sequencer domain
* ----------------------------------------------------------------------------

VDD   VDD   0 {vdd}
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
save VDD RST_N RST_SEQ_N AZ1_IN AZC_IN ZERO_IN PD_IN SIG_IN TRK_IN VALID
+    AZ1_SEQ AZC_SEQ ZERO_SEQ
tran 0.5n 1850n uic

* ============================================================================
* Reset entry
* ============================================================================

let supply = v(VDD)[0]
let low    = 0.1*supply
let errors = 0

* A failed measure keeps the value set before it, which fails the row.
let t_after  = t_entry + 20n
let t_settle = t_entry + 70n
let az1_peak  = 2*supply
let azc_peak  = 2*supply
let zero_peak = 2*supply
meas tran az1_peak  max v(AZ1_IN)  from=$&t_entry to=$&t_after
meas tran azc_peak  max v(AZC_IN)  from=$&t_entry to=$&t_after
meas tran zero_peak max v(ZERO_IN) from=$&t_entry to=$&t_after

* ---- running before the entry, reset after it ------------------------------
* Step 13 has SIG high and AZ1, AZC and ZERO low, and the domain's reset
* must drive the three high behind the isolation, or nothing was tested.
let t_before = t_entry - 5n
let level = -1
meas tran level find v(SIG_IN) at=$&t_before
if level < supply - low
  echo "pgate_entry: SIG not high before RST_N fell"
  let errors = errors + 1
end
foreach name AZ1_IN AZC_IN ZERO_IN
  let level = 2*supply
  meas tran level find v($name) at=$&t_before
  if level > low
    echo "pgate_entry: $name not low before RST_N fell"
    let errors = errors + 1
  end
end
foreach name AZ1_SEQ AZC_SEQ ZERO_SEQ
  let level = -1
  meas tran level max v($name) from=$&t_entry to=$&t_after
  if level < supply/2
    echo "pgate_entry: the domain's reset did not drive $name high"
    let errors = errors + 1
  end
end

* ---- asleep after the entry ------------------------------------------------
let reset_level = 2*supply
meas tran reset_level find v(RST_SEQ_N) at=$&t_settle
if reset_level > low
  echo "pgate_entry: RST_SEQ_N not low after RST_N fell"
  let errors = errors + 1
end
let level = -1
meas tran level find v(PD_IN) at=$&t_settle
if level < supply - low
  echo "pgate_entry: PD not high after RST_N fell"
  let errors = errors + 1
end
foreach name SIG_IN TRK_IN VALID
  let level = 2*supply
  meas tran level find v($name) at=$&t_settle
  if level > low
    echo "pgate_entry: $name not low after RST_N fell"
    let errors = errors + 1
  end
end

let peak = az1_peak
if azc_peak > peak
  let peak = azc_peak
end
if zero_peak > peak
  let peak = zero_peak
end
let entry_glitch_mv = peak*1e3
let az1_peak_mv  = az1_peak*1e3
let azc_peak_mv  = azc_peak*1e3
let zero_peak_mv = zero_peak*1e3
echo "az1_peak_mv = $&az1_peak_mv"
echo "azc_peak_mv = $&azc_peak_mv"
echo "zero_peak_mv = $&zero_peak_mv"
echo "entry_glitch_mv = $&entry_glitch_mv"
echo "entry_errors = $&errors"
if errors > 0
  quit 1
end
.endc
.end
