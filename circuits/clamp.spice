* ============================================================================
* clamp.spice: clamp capacitors and switches to VCLAMP
* ============================================================================

.subckt clamp D3P D3N XP XN VCLAMP AZC AZC_B VDD

* ---- clamp capacitors ----------------------------------------------------------
* bottom plate on the driven side; stage 3 is crossed here for a positive gain
XCP  XP  D3N cap_cmim w=25.82u l=25.82u
XCN  XN  D3P cap_cmim w=25.82u l=25.82u

* ---- clamp switches ------------------------------------------------------------
* PMOS, since X sits at 0.95 V, near VDD
XSP  XP  AZC_B VCLAMP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN  XN  AZC_B VCLAMP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- dummies -----------------------------------------------------------------
XDP  XP  AZC   XP     VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN  XN  AZC   XN     VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends clamp
