model logic leakage: the sequencer's other cells at rest
* ============================================================================
* logic_leak.sp: flops reset and held, other cells with inputs low
* ============================================================================

.include @HEADER@
.include @STDCELL@

* ---- supply and reset ---------------------------------------------------------------
VDD   VDD     0       {vdd}
VIF   VDD     VDDF    0
VIC   VDD     VDDC    0
VGCLK GCLK    0       0
VRST  RESET_B 0       pwl(0 0 20n 0 21n {vdd})

* ---- cells ---------------------------------------------------------------------------
@CELLS@

.control
set num_threads=1
save i(vif) i(vic)
tran 10n 1u
meas tran m_flops avg i(vif) from=500n to=1u
meas tran m_other avg i(vic) from=500n to=1u
let flops_leak_a = m_flops
let other_leak_a = m_other
print flops_leak_a
print other_leak_a
.endc
.end
