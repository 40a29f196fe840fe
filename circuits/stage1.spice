* ============================================================================
* stage1.spice: input pair with input offset storage
* ============================================================================

.subckt stage1 VDD VSS GP GN D1P D1N NB AZ1 AZ1_B PD_B

* ---- input pair --------------------------------------------------------------
* gm/Id near 14 at 38 uA, so gm1 is about 0.5 mS a side; short L keeps C_G small
XM1P D1P GP S1  VSS sg13_lv_nmos w=20u  l=0.5u  ng=4  as=5.3p  ad=3.8p  ps=31.8u pd=21.5u
XM1N D1N GN S1  VSS sg13_lv_nmos w=20u  l=0.5u  ng=4  as=5.3p  ad=3.8p  ps=31.8u pd=21.5u

* ---- loads -------------------------------------------------------------------
* 9.8 kOhm for a gain near 4.8 at a 0.36 V drop (tt)
XRLP VDD D1P VSS rppd w=1u l=37u
XRLN VDD D1N VSS rppd w=1u l=37u

* ---- tail --------------------------------------------------------------------
* 17 units of the NB mirror, 75 uA at tt
XMT  S1  NB  T1  VSS sg13_lv_nmos w=34u  l=2u    ng=17 as=6.76p ad=6.76p ps=42.8u pd=42.8u
* footer, opened by PD_B, 5 mV drop
XMF  T1  PD_B VSS VSS sg13_lv_nmos w=16u  l=0.13u ng=4  as=2.72p ad=3.04p ps=23.4u pd=17.5u

* ---- auto-zero switches --------------------------------------------------------
* PMOS because G and D1 sit 0.3 to 0.5 V below VDD, where an NMOS has no overdrive.
* Each side's switch and dummy share an n-well tied to that side's D1, which removes
* the body effect: 172 mV of overdrive at slow_hot, against 106 mV with the well at VDD.
XSP  GP  AZ1_B D1P D1P sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN  GN  AZ1_B D1N D1N sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half-size dummies on the floating gate side
XDP  GP  AZ1   GP  D1P sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDN  GN  AZ1   GN  D1N sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends stage1
