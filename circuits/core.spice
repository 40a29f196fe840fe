* ============================================================================
* core.spice: input capacitors, three stages, offset storage and clamp
* ============================================================================

.subckt core AP AN XP XN VCLAMP NB PB AZ1 AZ1_B AZC AZC_B PD_B VDD VSS

* ---- input capacitors ------------------------------------------------------------
* bottom plate on the driven side, so its substrate capacitance loads the source
XCIP GP  AP  cap_cmim w=25.82u l=25.82u
XCIN GN  AN  cap_cmim w=25.82u l=25.82u

* ---- amplifier chain -------------------------------------------------------------
X1   VDD VSS GP  GN  D1P D1N NB AZ1 AZ1_B PD_B stage1
X2   VDD VSS D1P D1N D2P D2N NB PD_B stage2
X3   VDD VSS G3P G3N D3P D3N NB PB PD_B stage3
X4   D3P D3N XP  XN  VCLAMP AZC AZC_B VDD clamp

* ---- stage 3 offset storage ------------------------------------------------------
* AZ1 ties each stage 3 gate to its own drain, so these capacitors store stage 2's
* offset and the residue of stage 1, and only A3/(1+A3) of stage 3's own offset
* is left at D3. The clamp then stores the switches' charge, because AZC opens
* after AZ1. 0.5 pF a side keeps the divider near 0.94 with stage 3's gate and
* the wiring of G3, which the layout adds.
XC3P G3P D2P cap_cmim w=18.26u l=18.26u
XC3N G3N D2N cap_cmim w=18.26u l=18.26u
* as stage 1's switches, each n-well tied to its own side's D3
XS3P G3P AZ1_B D3P D3P sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3N G3N AZ1_B D3N D3N sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3P G3P AZ1   G3P D3P sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3N G3N AZ1   G3N D3N sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends core
