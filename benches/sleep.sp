* sleep: supply current in power-down after one conversion, pgate and the sequencer in kit cells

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
.include circuits/pgate.spice
.include benches/fixture.inc
.include build/rtl/giraz_seq_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- clock, reset and requests -----------------------------------------------------------
* RST_N is low from t = 0, so the operating point finds pgate asleep, the
* domain unpowered and the macro powered down.
VCLK  CLK   0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
VRST  RST_N 0 pwl(0 0 120n 0 121n {vdd})
VSTA  START 0 pwl(0 0 260n 0 261n {vdd} 360n {vdd} 361n 0)
VKEEP KEEP  0 0

* ---- pgate and the sequencer domain, each fed through a current probe --------------------
* pgate's own probe carries its logic, its header and the clamp that holds
* VDD_SEQ low asleep; the domain's probe carries what reaches the kit cells.
VPGS  VDD     VDD_PG  0
XPG   VDD_PG 0 VDD_SEQ CLK RST_N START KEEP
+     CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+     SLEEP_SEQ PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ
+     PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID pgate
VHDR  VDD_SEQ VDD_DOM 0
XSEQ  CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+     PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ SLEEP_SEQ VDD_DOM 0 giraz_seq
CVAL  VALID   0 50f

* ---- shunt voltage at full scale ---------------------------------------------------------
VSP   SRCP  0 15m
VSN   SRCN  0 0

.control
set num_threads=1
save VDD VALID PD_IN VDD_SEQ i(VDD) i(VPGS) i(VHDR) i(VCLK)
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
let idd_pgate     = -1
let idd_domain    = -1
let idd_clock     = 1
let vdd_seq_avg   = -1
let idd_before    = 1

* ---- before and during the conversion ----------------------------------------------------
meas tran pd_low_before min v(PD_IN) from=10n to=260n
meas tran idd_before    avg i(VDD)  from=155n to=255n
meas tran t_pd_fall     when v(PD_IN)=$&half fall=1
meas tran t_valid_rise  when v(VALID)=$&half rise=1
meas tran t_valid_fall  when v(VALID)=$&half fall=1

* ---- supply currents, asleep -------------------------------------------------------------
* The window starts 5 us after the read window closes, once VDD_SEQ and the
* floating nodes have stopped moving. It spans five whole clock periods, so
* every phase of the clock input's current counts equally.
let t_from = t_valid_fall + 5u
let t_to   = t_from + 500n
meas tran pd_low_after min v(PD_IN)    from=$&t_from to=$&t_to
meas tran idd_total    avg i(VDD)      from=$&t_from to=$&t_to
meas tran idd_pgate    avg i(VPGS)     from=$&t_from to=$&t_to
meas tran idd_domain   avg i(VHDR)     from=$&t_from to=$&t_to
meas tran idd_clock    avg i(VCLK)     from=$&t_from to=$&t_to
meas tran vdd_seq_avg  avg v(VDD_SEQ)  from=$&t_from to=$&t_to

* ---- checks ------------------------------------------------------------------------------
let fails = 0
if pd_low_before < 0.9*v(VDD)[0]
  echo "sleep: PD_IN below 0.9 VDD before START"
  let fails = fails + 1
end
if idd_before > 0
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
if idd_pgate < 0 | idd_domain < -1e-9
  echo "sleep: pgate or domain current not measured"
  let fails = fails + 1
end
if idd_clock > 0.5e-6 | vdd_seq_avg < 0
  echo "sleep: clock input current or VDD_SEQ not measured"
  let fails = fails + 1
end
if fails > 0
  quit 1
end

* ---- figures -----------------------------------------------------------------------------
* The clock source's own average current is printed apart: it is the CLK pin's,
* not the supply's.
let idd_ua        = -idd_total*1e6
let pgate_ua      = idd_pgate*1e6
let domain_ua     = idd_domain*1e6
let analog_ua     = idd_ua - pgate_ua
let clk_pin_ua    = -idd_clock*1e6
let vdd_seq_mv    = vdd_seq_avg*1e3
echo "idd_ua = $&idd_ua"
echo "analog_ua = $&analog_ua"
echo "pgate_ua = $&pgate_ua"
echo "domain_ua = $&domain_ua"
echo "clk_pin_ua = $&clk_pin_ua"
echo "vdd_seq_mv = $&vdd_seq_mv"
.endc
.end
