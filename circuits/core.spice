* ============================================================================
* core.spice: input capacitors, three stages and clamp
* ============================================================================

.subckt core AP AN XP XN VCLAMP NB PB AZ1 AZ1_B AZC AZC_B PD_B VDD VSS

* ---- input capacitors ------------------------------------------------------------
* bottom plate on the driven side, so its substrate capacitance loads the source
XCIP GP  AP  cap_cmim w=25.82u l=25.82u
XCIN GN  AN  cap_cmim w=25.82u l=25.82u

* ---- amplifier chain -------------------------------------------------------------
X1   VDD VSS GP  GN  D1P D1N NB AZ1 AZ1_B PD_B stage1
X2   VDD VSS D1P D1N D2P D2N NB PD_B stage2
X3   VDD VSS D2P D2N D3P D3N NB PB PD_B AZ1 AZ1_B stage3
X4   D3P D3N XP  XN  VCLAMP AZC AZC_B VDD clamp

.ends core
