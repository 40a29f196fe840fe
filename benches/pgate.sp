* pgate: power gate asleep, waking, running and in its races

* ============================================================================
* pgate.sp
* Power gate with the sequencer's cells on VDD_SEQ
* ============================================================================

.include circuits/pgate.spice
.include circuits/drv.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* present sequencer netlist; the reworked one (build/rtl/giraz_seq_gates.spice) adds SLEEP as port 12
.include build/work/pgate/seq_load_old.spice

* The kit cells stop on 'timestep too small' at slow_cold, first at the
* operating point and then on clock edges. A 1 TOhm path from every node to
* VSS and a tighter truncation limit get them through. The shunts add under
* 1 nA to the sleep figures.
.option rshunt=1e12 trtol=1

* ---- supplies and current probes -----------------------------------------------------
VDD    VDD      0        {vdd}
VPG    VDD      VDD_PG   0
VLOAD  VDD_DRV  0        {vdd}

* ---- clock, reset and requests ---------------------------------------------------------
* Rising edges at 50 + 100k ns, falling at 100 + 100k ns, 1 ns ramps. START,
* KEEP and RST_N move 0.2 ns after a rising edge, except the glitch at 1010 ns,
* which lies wholly inside a low half. The wake edge F0 is at 1200 ns. KEEP
* pulses once while awake, for the delay of its gate.
VCLK   CLK      0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
VRST   RST_N    0  pwl(0 0 152.2n 0 153.2n {vdd}
+                      7452.2n {vdd} 7453.2n 0 7652.2n 0 7653.2n {vdd})
VSTA   START    0  pwl(0 0 1010n 0 1011n {vdd} 1039n {vdd} 1040n 0
+                      1150.2n 0 1151.2n {vdd} 1250.2n {vdd} 1251.2n 0
+                      1650.2n 0 1651.2n {vdd} 1750.2n {vdd} 1751.2n 0
+                      4150.2n 0 4151.2n {vdd} 4250.2n {vdd} 4251.2n 0
+                      7350.2n 0 7351.2n {vdd} 7450.2n {vdd} 7451.2n 0
+                      7850.2n 0 7851.2n {vdd} 7950n {vdd})
VKEEP  KEEP     0  pwl(0 0 2050.2n 0 2051.2n {vdd} 2150.2n {vdd} 2151.2n 0)

* SLEEP_SEQ rises with the window end of each conversion (R30 and R61, clock
* to output 0.3 ns) and falls when the sequencer accepts the START that met
* it at F30. After F61 it stays high, so the mask of SLEEP is tested too.
VSLP   SEQ_SLEEP 0  pwl(0 0 4150.3n 0 4151.3n {vdd} 4250.3n {vdd} 4251.3n 0
+                       7250.3n 0 7251.3n {vdd})

* ---- power gate --------------------------------------------------------------------
XDUT   VDD_PG 0 VDD_SEQ CLK RST_N START KEEP CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+      SEQ_SLEEP SEQ_PD SEQ_AZ1 SEQ_AZC SEQ_ZERO SEQ_SIG SEQ_TRK SEQ_VALID
+      PD AZ1 AZC ZERO SIG TRK VALID pgate

* ---- sequencer domain ----------------------------------------------------------------
* The second START (R5) gives the present netlist a conversion to clock. The
* reworked sequencer is busy then and ignores it, and with it SEQ_SLEEP joins
* XSEQ after SEQ_VALID in place of VSLP.
XSEQ   CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ SEQ_PD SEQ_AZ1 SEQ_AZC SEQ_ZERO SEQ_SIG SEQ_TRK SEQ_VALID VDD_SEQ 0 giraz_seq

* ---- loads ---------------------------------------------------------------------------
CCLK   CLK_SEQ    0  100f
CRST   RST_SEQ_N  0  20f
CSTA   START_SEQ  0  20f
CKEEP  KEEP_SEQ   0  20f
XLPD   PD    PD_LOAD    VDD_DRV 0 drv_stack2 wn=0.15u wp=0.30u
XLAZ1  AZ1   AZ1_LOAD   VDD_DRV 0 drv_stack2 wn=0.15u wp=0.30u
XLAZC  AZC   AZC_LOAD   VDD_DRV 0 drv_stack2 wn=0.15u wp=0.30u
XLZERO ZERO  ZERO_LOAD  VDD_DRV 0 drv_stack2 wn=0.15u wp=0.30u
XLSIG  SIG   SIG_LOAD   VDD_DRV 0 drv_stack2 wn=0.15u wp=0.30u
XLTRK  TRK   TRK_LOAD   VDD_DRV 0 drv_stack2 wn=0.15u wp=0.30u
CWPD   PD    0  30f
CWAZ1  AZ1   0  30f
CWAZC  AZC   0  30f
CWZERO ZERO  0  30f
CWSIG  SIG   0  30f
CWTRK  TRK   0  30f
CVALID VALID 0  50f

.control
set num_threads=1
save VDD CLK START RST_N VDD_SEQ CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+    PD AZ1 AZC ZERO SIG TRK VALID SEQ_PD SEQ_AZ1 SEQ_AZC SEQ_ZERO SEQ_SIG SEQ_TRK SEQ_VALID
+    i(VPG) i(VCLK) @n.xdut.xheader.nsg13_lv_pmos[ids]
tran 1n 7950n

let supply = v(VDD)[0]
let half   = supply/2
let high   = 0.9*supply
let low    = 0.1*supply
let errors = 0

* ============================================================================
* Asleep, CLK running
* ============================================================================

* Five whole periods from a rising edge, 300 ns after RST_N rises, so every
* phase of the clock counts once. The header's current is its channel
* current, since the clamp and not the domain carries it asleep.
let pgate_avg  = -1
let header_avg = -1
let clock_avg  = 1
let seq_peak   = 1
let clock_peak = 1
meas tran pgate_avg  avg i(VPG)      from=450n to=950n
meas tran header_avg avg @n.xdut.xheader.nsg13_lv_pmos[ids] from=450n to=950n
meas tran clock_avg  avg i(VCLK)     from=450n to=950n
meas tran seq_peak   max v(VDD_SEQ)  from=450n to=950n
meas tran clock_peak max v(CLK_SEQ)  from=200n to=950n
if pgate_avg < 0 | header_avg < 0 | abs(clock_avg) > 1u
  echo "pgate: sleep currents not measured"
  let errors = errors + 1
end
if seq_peak > half
  echo "pgate: VDD_SEQ above half supply while asleep"
  let errors = errors + 1
end
if clock_peak > low
  echo "pgate: CLK_SEQ moved while asleep"
  let errors = errors + 1
end

* ---- isolation asleep --------------------------------------------------------------
let level = -1
meas tran level find v(PD) at=1140n
if level < high
  echo "pgate: PD not high asleep"
  let errors = errors + 1
end
foreach name AZ1 AZC ZERO SIG TRK VALID
  let level = 2*supply
  meas tran level find v($name) at=1140n
  if level > low
    echo "pgate: $name not low asleep"
    let errors = errors + 1
  end
end

* ---- START inside a low half -------------------------------------------------------
let seq_peak   = 1
let clock_peak = 1
meas tran seq_peak   max v(VDD_SEQ) from=1000n to=1195n
meas tran clock_peak max v(CLK_SEQ) from=1000n to=1195n
if seq_peak > half | clock_peak > low
  echo "pgate: START inside a low half woke the macro"
  let errors = errors + 1
end

* ============================================================================
* Wake at F0 = 1200 ns
* ============================================================================

let t_wake  = 1200.5n
let t_good  = -1
let t_run   = -1
let t_first = -1
let runt    = 1
meas tran t_good  when v(VDD_SEQ)=$&high       rise=1 td=1200n
meas tran t_run   when v(RST_SEQ_N)=$&half     rise=1 td=1200n
meas tran t_first when v(CLK_SEQ)=$&half       rise=1 td=1200n
meas tran runt    max  v(CLK_SEQ)              from=1201n to=1249n
if t_good < t_wake | t_run < t_wake | t_first < t_wake
  echo "pgate: wake not measured"
  let errors = errors + 1
end
* 95 % of VDD, since the measure above used 90 %
let target = 0.95*supply
let t_good = -1
meas tran t_good when v(VDD_SEQ)=$&target rise=1 td=1200n
if t_good < t_wake | t_good > t_run
  echo "pgate: VDD_SEQ not at 95 % before RUN"
  let errors = errors + 1
end
if t_run < 1300.5n | t_run > 1310n
  echo "pgate: RUN not at F1"
  let errors = errors + 1
end
if runt > low | t_first < 1250.5n | t_first > 1252n
  echo "pgate: first CLK_SEQ edge not R1"
  let errors = errors + 1
end

* ---- isolation waking ------------------------------------------------------------
let level = 2*supply
meas tran level find v(PD) at=1290n
if level > low
  echo "pgate: PD not low waking"
  let errors = errors + 1
end
foreach name AZ1 AZC ZERO
  let level = -1
  meas tran level find v($name) at=1290n
  if level < high
    echo "pgate: $name not high waking"
    let errors = errors + 1
  end
end
foreach name SIG TRK VALID
  let level = 2*supply
  meas tran level find v($name) at=1290n
  if level > low
    echo "pgate: $name not low waking"
    let errors = errors + 1
  end
end

* ---- isolation running -----------------------------------------------------------
* Each output must follow its *_SEQ input, sampled 30 ns after a falling edge.
foreach at 1330n 1930n 2530n 3130n 3730n 4330n 5230n 6430n 7230n
  foreach name PD AZ1 AZC ZERO SIG TRK VALID
    let level  = -1
    let source = -1
    meas tran level  find v($name)     at=$at
    meas tran source find v(SEQ_$name) at=$at
    if level < 0 | source < 0
      echo "pgate: $name not measured at $at"
      let errors = errors + 1
    else
      if (source > half & level < high) | (source < half & level > low)
        echo "pgate: $name does not follow the sequencer at $at"
        let errors = errors + 1
      end
    end
  end
end

* ============================================================================
* Running: clock pass, droop and request gates
* ============================================================================

* R1 to R61, 1250 to 7250 ns. The droop is VDD_SEQ 1 ns before a CLK_SEQ
* edge less its least value in the 30 ns after it, over every edge up to the
* last rising one (the falling edge F61 powers the domain down).
let pass_min = 1
let pass_max = -1
let droop    = -1
let edge     = 1250n
while edge < 7251n
  let t_clock = edge + 0.5n
  let t_pass  = -1
  meas tran t_pass when v(CLK_SEQ)=$&half rise=1 td=$&edge
  let delay = t_pass - t_clock
  if delay < 0 | delay > 5n
    echo "pgate: no CLK_SEQ edge after CLK at $&edge"
    let errors = errors + 1
  else
    if delay < pass_min
      let pass_min = delay
    end
    if delay > pass_max
      let pass_max = delay
    end
  end
  foreach shift 0n 50n
    let t_from = edge + $shift
    if t_from < 7275n
      let t_before = t_from - 1n
      let t_to     = t_from + 30n
      let settled  = -1
      let dip      = 2*supply
      meas tran settled find v(VDD_SEQ) at=$&t_before
      meas tran dip     min  v(VDD_SEQ) from=$&t_from to=$&t_to
      if settled < 0 | dip > supply
        echo "pgate: VDD_SEQ not measured at $&t_from"
        let errors = errors + 1
      else
        if settled - dip > droop
          let droop = settled - dip
        end
      end
    end
  end
  let edge = edge + 100n
end

let t_start = -1
let t_keep  = -1
meas tran t_start when v(START_SEQ)=$&half rise=1 td=4150n
meas tran t_keep  when v(KEEP_SEQ)=$&half  rise=1 td=2050n
if t_start < 4150.7n | t_keep < 2050.7n
  echo "pgate: START_SEQ or KEEP_SEQ did not rise while awake"
  let errors = errors + 1
end

* ============================================================================
* Races and sleep entry
* ============================================================================

* ---- START and SLEEP_SEQ at F30 ------------------------------------------------------
let reset_level = -1
let clock_peak  = -1
meas tran reset_level find v(RST_SEQ_N) at=4240n
meas tran clock_peak  max  v(CLK_SEQ)   from=4250n to=4290n
if reset_level < high | clock_peak < high
  echo "pgate: START at the edge of SLEEP_SEQ did not keep the macro awake"
  let errors = errors + 1
end

* ---- SLEEP_SEQ at F61 ---------------------------------------------------------------
let reset_level = 2*supply
let clock_peak  = 1
meas tran reset_level find v(RST_SEQ_N) at=7310n
meas tran clock_peak  max  v(CLK_SEQ)   from=7302n to=7345n
if reset_level > low | clock_peak > low
  echo "pgate: SLEEP_SEQ did not put the macro to sleep at F61"
  let errors = errors + 1
end
let level = -1
meas tran level min v(PD) from=7302n to=7345n
if level < high
  echo "pgate: PD not held high after sleep entry"
  let errors = errors + 1
end
foreach name AZ1 AZC ZERO SIG TRK VALID
  let level = 2*supply
  meas tran level find v($name) at=7340n
  if level > low
    echo "pgate: $name not low after sleep entry"
    let errors = errors + 1
  end
end

* ---- RST_N during the power-up ------------------------------------------------------
* Wake at 7400 ns, RST_N low from R1 to 7652 ns, then asleep until the START
* that the edge at 7900 ns samples.
let reset_peak = 1
let clock_peak = 1
let level      = -1
meas tran reset_peak max  v(RST_SEQ_N) from=7400n to=7890n
meas tran clock_peak max  v(CLK_SEQ)   from=7502n to=7890n
meas tran level      min  v(PD)        from=7460n to=7890n
if reset_peak > low | clock_peak > low | level < high
  echo "pgate: RST_N during the power-up did not hold the macro asleep"
  let errors = errors + 1
end
let level = 2*supply
meas tran level find v(PD) at=7940n
if level > low
  echo "pgate: START after RST_N did not wake the macro"
  let errors = errors + 1
end

* ============================================================================
* Figures
* ============================================================================

let sleep_ua      = (pgate_avg - clock_avg)*1e6
let header_ua     = header_avg*1e6
let logic_ua      = sleep_ua - header_ua
let clock_ua      = -clock_avg*1e6
let powerup_ns    = (t_good - t_wake)*1e9
let run_ns        = (t_run - t_wake)*1e9
let droop_pct     = droop/supply*100
let pass_min_ns   = pass_min*1e9
let pass_max_ns   = pass_max*1e9
let start_gate_ns = (t_start - 4150.7n)*1e9
let keep_gate_ns  = (t_keep - 2050.7n)*1e9
echo "sleep_ua = $&sleep_ua"
echo "header_ua = $&header_ua"
echo "logic_ua = $&logic_ua"
echo "clock_input_ua = $&clock_ua"
echo "powerup_ns = $&powerup_ns"
echo "run_ns = $&run_ns"
echo "droop_pct = $&droop_pct"
echo "pass_min_ns = $&pass_min_ns"
echo "pass_max_ns = $&pass_max_ns"
echo "start_gate_ns = $&start_gate_ns"
echo "keep_gate_ns = $&keep_gate_ns"
echo "errors = $&errors"
if errors > 0
  quit 1
end
.endc
.end
