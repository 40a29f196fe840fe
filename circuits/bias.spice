* ============================================================================
* bias.spice: constant-gm bias with start-up and power-down
* ============================================================================

.subckt bias VDD VSS PD PD_B NB PB

* ---- reference diode ---------------------------------------------------------
* two units at 10 uA, built like every mirror unit that copies NB
XMREF1  NB          NB        ref_source  VSS sg13_lv_nmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMREF2  NB          NB        ref_source  VSS sg13_lv_nmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* 1u of footer a unit, as under the tails
XMFREF  ref_source  PD_B      VSS         VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---- degenerated branch --------------------------------------------------------
* eight units, four times the diode, so gm of a unit is near 1/(2 R_B)
XMDEG1  PB   NB        deg_source  VSS sg13_lv_nmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMDEG2  PB   NB        deg_source  VSS sg13_lv_nmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMDEG3  PB   NB        deg_source  VSS sg13_lv_nmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMDEG4  PB   NB        deg_source  VSS sg13_lv_nmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMDEG5  PB   NB        deg_source  VSS sg13_lv_nmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMDEG6  PB   NB        deg_source  VSS sg13_lv_nmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMDEG7  PB   NB        deg_source  VSS sg13_lv_nmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMDEG8  PB   NB        deg_source  VSS sg13_lv_nmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* R_B, 9.9 kOhm, sets 5 uA a unit at tt
XRB     deg_source  deg_footer VSS        rppd w=1u l=38.6u b=0
* equal to the reference footer, so the two drops cancel
XMFDEG  deg_footer  PD_B      VSS         VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---- PMOS mirror ---------------------------------------------------------------
* wide for a small V_SG, so the eight units keep 0.4 V of V_DS at 1.08 V
XMPREF  NB          PB VDD         VDD sg13_lv_pmos w=8u    l=1u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMPDEG  PB   PB VDD         VDD sg13_lv_pmos w=8u    l=1u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* ---- power-down ----------------------------------------------------------------
* minimum size, since both only hold a node against leakage
XMPOFF  PB   PD_B      VDD         VDD sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMNOFF  NB          PD        VSS         VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ---- start-up ------------------------------------------------------------------
* The latch holds kick high while the core carries no current, and flips once NB
* conducts. Neither side draws current afterwards, because kick sits at VSS and
* latch at VDD. PD clears latch, so every release starts with a kick.

* pulls the PMOS gate down until NB conducts
XMKICK  PB   kick      kick_footer VSS sg13_lv_nmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* weak pull-up, 0.4 to 0.8 uA, that a half unit on NB overcomes
XMKUP   kick        latch     VDD         VDD sg13_lv_pmos w=0.15u l=8u    as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMKDOWN kick        NB        kick_footer VSS sg13_lv_nmos w=1u    l=2u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* The kick path has its own footer, because through the reference footer it
* leaked 65 nA in power-down at fast_hot.
XMFKICK kick_footer PD_B      VSS         VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* a 1/100 copy of the mirror, weak against a high kick
XMLUP   latch       PB VDD         VDD sg13_lv_pmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMLDOWN latch       kick      VSS         VSS sg13_lv_nmos w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMLCLR  latch       PD        VSS         VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* Couples kick up with a supply ramp, because at slow_cold below 1 V the latch
* has no gain and leakage alone settled it in the wrong state.
XCKICK  VDD         kick      cap_cmim w=3.65u l=3.65u

.ends bias
