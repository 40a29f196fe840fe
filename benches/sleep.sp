* sleep: supply current in power-down after one conversion, sequencer in kit cells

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
.include build/rtl/giraz_seq_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- clock, reset and requests -----------------------------------------------------------
* RST_N is low from t = 0, so the operating point finds every flop reset and
* the macro powered down, and no latch starts at mid-rail.
VCLK  CLK   0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
VRST  RST_N 0 pwl(0 0 120n 0 121n {vdd})
VSTA  START 0 pwl(0 0 260n 0 261n {vdd} 360n {vdd} 361n 0)
VKEEP KEEP  0 0

* ---- sequencer in kit cells, fed from VDD through a current probe ------------------------
VSEQ  VDD   VDD_SEQ 0
XSEQ  CLK RST_N START KEEP PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID VDD_SEQ 0 giraz_seq

* ---- shunt voltage at full scale ---------------------------------------------------------
VSP   SRCP  0 15m
VSN   SRCN  0 0

.control
set num_threads=1
save VDD VALID PD_IN i(VDD) i(VSEQ)
tran 2n 8.8u

* ---- sentinels ---------------------------------------------------------------------------
* A failed measure keeps the value it had, so each starts out of range and is
* checked before any figure is printed.
let half          = v(VDD)[0]/2
let pd_low_before = -1
let t_pd_fall     = -1
let t_valid_rise  = -1
let t_valid_fall  = -1
let pd_low_after  = -1
let idd_total     = 1
let idd_logic     = -1
let idd_high      = -1
let idd_low       = -1
let idd_before    = 1
let logic_before  = -1

* ---- before and during the conversion ----------------------------------------------------
meas tran pd_low_before min v(PD_IN) from=10n to=260n
meas tran idd_before    avg i(VDD)  from=155n to=255n
meas tran logic_before  avg i(VSEQ) from=155n to=255n
meas tran t_pd_fall     when v(PD_IN)=$&half fall=1
meas tran t_valid_rise  when v(VALID)=$&half rise=1
meas tran t_valid_fall  when v(VALID)=$&half fall=1

* ---- supply currents, asleep -------------------------------------------------------------
* The window starts 5 us after the read window closes, once the floating nodes
* have stopped moving. It spans five whole clock periods, so every phase of
* the clock gate's current counts equally.
let t_from = t_valid_fall + 5u
let t_to   = t_from + 500n
meas tran pd_low_after min v(PD_IN) from=$&t_from to=$&t_to
meas tran idd_total    avg i(VDD)   from=$&t_from to=$&t_to
meas tran idd_logic    avg i(VSEQ)  from=$&t_from to=$&t_to

* ---- sequencer leakage, between clock edges ----------------------------------------------
* Each span starts 20 ns after a clock edge and ends 4 ns before the next, so
* the rest of the sequencer's current is the clock gate switching.
let t_edge      = 50n + ceil((t_from - 50n)/100n)*100n
let t_high_from = t_edge + 20n
let t_high_to   = t_edge + 46n
let t_low_from  = t_edge + 70n
let t_low_to    = t_edge + 96n
meas tran idd_high avg i(VSEQ) from=$&t_high_from to=$&t_high_to
meas tran idd_low  avg i(VSEQ) from=$&t_low_from  to=$&t_low_to

* ---- checks ------------------------------------------------------------------------------
let fails = 0
if pd_low_before < 0.9*v(VDD)[0]
  echo "sleep: PD_IN below 0.9 VDD before START"
  let fails = fails + 1
end
if idd_before > 0 | logic_before < 0
  echo "sleep: supply current before START not measured"
  let fails = fails + 1
end
if t_pd_fall < 260e-9
  echo "sleep: PD_IN did not fall after START"
  let fails = fails + 1
end
if t_valid_rise < t_pd_fall
  echo "sleep: VALID did not rise after PD_IN fell"
  let fails = fails + 1
end
if t_valid_fall < t_valid_rise
  echo "sleep: VALID did not fall after it rose"
  let fails = fails + 1
end
if pd_low_after < 0.9*v(VDD)[0]
  echo "sleep: PD_IN below 0.9 VDD in the window, or the window lies past the run"
  let fails = fails + 1
end
if idd_total > 0
  echo "sleep: total supply current not measured"
  let fails = fails + 1
end
if idd_logic < 0
  echo "sleep: sequencer current not measured"
  let fails = fails + 1
end
if idd_high < 0 | idd_low < 0
  echo "sleep: sequencer current between clock edges not measured"
  let fails = fails + 1
end
if fails > 0
  quit 1
end

* ---- figures -----------------------------------------------------------------------------
let idd_ua        = -idd_total*1e6
let logic_ua      = idd_logic*1e6
let analog_ua     = idd_ua - logic_ua
let logic_leak_ua = (idd_high + idd_low)/2*1e6
let before_ua     = (-idd_before - logic_before)*1e6
echo "idd_ua = $&idd_ua"
echo "analog_ua = $&analog_ua"
echo "logic_ua = $&logic_ua"
echo "logic_leak_ua = $&logic_leak_ua"
echo "analog_before_ua = $&before_ua"
.endc
.end
