* ============================================================================
* fixture.inc: supply, source, clamp level and loads
* ============================================================================

* ---- supply and clamp level ---------------------------------------------------------
VDD  VDD  0     {vdd}
VCL  VCLS 0     {vclamp}
RCL  VCLS VCLAMP 1k

* ---- shunt source, 200 Ohm and 5 pF a side -----------------------------------------
RSP  SRCP INP   200
CSP  INP  0     5p
RSN  SRCN INN   200
CSN  INN  0     5p

* ---- ADC load -----------------------------------------------------------------
CLP  OUTP 0     2p
CLN  OUTN 0     2p

* ---- macro ---------------------------------------------------------------------
XDUT VDD 0 INP INN VCLAMP OUTP OUTN PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN giraz
