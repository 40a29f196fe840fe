model logic clock: the sequencer's clock gate closed and open at 10 MHz
* ============================================================================
* logic_clock.sp: clock gate with GATE low, then high into the flops
* ============================================================================

.include @HEADER@
.include @STDCELL@

* ---- supply, clock, enable and reset ------------------------------------------------
VDD   VDD     0       {vdd}
VIG   VDD     VDDG    0
VIF   VDD     VDDF    0
VCLK  CLK     0       pulse(0 {vdd} 50n 1n 1n 49n 100n)
VGATE GATE    0       pwl(0 0 @GATE_ON@ 0 @GATE_ON_EDGE@ {vdd})
VRST  RESET_B 0       pwl(0 0 20n 0 21n {vdd})

* ---- clock gate, and the flops on its output ------------------------------------------
@CELLS@

.control
set num_threads=1
save i(vig) i(vif)
tran 1n @STOP@ 0 2n
meas tran m_gate_sleep  avg i(vig) from=@SLEEP_FROM@ to=@SLEEP_TO@
meas tran m_gate_awake  avg i(vig) from=@AWAKE_FROM@ to=@STOP@
meas tran m_flops_awake avg i(vif) from=@AWAKE_FROM@ to=@STOP@
let gate_sleep_a = m_gate_sleep
let gate_awake_a = m_gate_awake
let flops_awake_a = m_flops_awake
print gate_sleep_a
print gate_awake_a
print flops_awake_a
.endc
.end
