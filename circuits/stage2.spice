* ============================================================================
* stage2.spice: degenerated pair with split tails
* ============================================================================

.subckt stage2 VDD VSS D1P D1N D2P D2N NB PD_B

* ---- input pair --------------------------------------------------------------
* Wide enough for the tails' V_DS at slow_hot, narrow enough for the pair's own
* V_DS at full scale at fast_hot. At 6 um the tails kept 20 mV at slow_hot.
XM2P D2P D1P S2P VSS sg13_lv_nmos w=9u  l=1u ng=2 as=3.06p ad=1.71p ps=19.4u pd=9.76u
XM2N D2N D1N S2N VSS sg13_lv_nmos w=9u  l=1u ng=2 as=3.06p ad=1.71p ps=19.4u pd=9.76u

* ---- degeneration -------------------------------------------------------------
* 18.6 kOhm between sources, gain near 2.11, which makes up for stage 3's
* input divider
XRS  S2P S2N VSS rppd w=0.5u l=36.3u

* ---- loads -------------------------------------------------------------------
* 38.7 kOhm, a 0.34 V drop at tt
XRLP VDD D2P VSS rppd w=0.5u l=75.9u
XRLN VDD D2N VSS rppd w=0.5u l=75.9u

* ---- split tails -------------------------------------------------------------
* two units a side, about 9 uA at tt
XMTP S2P NB  T2P VSS sg13_lv_nmos w=4u l=2u    ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMTN S2N NB  T2N VSS sg13_lv_nmos w=4u l=2u    ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMFP T2P PD_B VSS VSS sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFN T2N PD_B VSS VSS sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends stage2
