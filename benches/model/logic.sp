model logic: pgate and the sequencer's gate netlist, asleep and then running
* ============================================================================
* logic.sp: sequencer domain and pgate, asleep then one wake
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @GATES@

* ---- supply, clock and requests ---------------------------------------------------
* RST_N is low from t = 0 and the run starts from zero (uic), as at power-on,
* so the macro settles asleep with the domain's supply collapsed behind the
* header. The operating point of that state failed at slow_cold. KEEP is
* high, so the domain stays clocked through the averaging window after the
* wake.
VDD   VDD   0 {vdd}
.include @CLOCK@
VRST  RST_N 0 pwl(0 0 120n 0 121n {vdd})
VSTA  START 0 pwl(0 0 @START_ON@ 0 @START_ON_EDGE@ {vdd} @START_OFF@ {vdd} @START_OFF_EDGE@ 0)
VKEEP KEEP  0 {vdd}

* ---- pgate and the domain -------------------------------------------------------------
XPG   VDD 0 VDD_SEQ CLK RST_N START KEEP
+     CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+     SLEEP_SEQ PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ
+     PD AZ1 AZC ZERO SIG TRK VALID pgate
XSEQ  CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+     PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ SLEEP_SEQ VDD_SEQ 0 giraz_seq

.control
set num_threads=1
save i(vdd) VALID PD
tran 1n @STOP@ 0 2n uic
meas tran m_sleep avg i(vdd) from=@SLEEP_FROM@ to=@SLEEP_TO@
meas tran m_awake avg i(vdd) from=@AWAKE_FROM@ to=@STOP@
meas tran m_pd    max v(PD)  from=@AWAKE_FROM@ to=@STOP@
let logic_sleep_a = -m_sleep
let logic_awake_a = -m_awake
let pd_awake_v    = m_pd
print logic_sleep_a
print logic_awake_a
print pd_awake_v
.endc
.end
