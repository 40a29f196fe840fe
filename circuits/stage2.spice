* ============================================================================
* stage2.spice: degenerated pair with split tails
* ============================================================================

.subckt stage2 VDD VSS D1P D1N D2P D2N NB PD_B

* ---- input pair --------------------------------------------------------------
* weak inversion, gm near 0.22 mS at 10 uA
XM2P D2P D1P S2P VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XM2N D2N D1N S2N VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* ---- degeneration -------------------------------------------------------------
* 27 kOhm between sources, gm*R_S near 3 a side
XRS  S2P S2N VSS rppd w=0.5u l=38u

* ---- loads -------------------------------------------------------------------
* 36 kOhm, gain 2.0 at a 0.36 V drop
XRLP VDD D2P VSS rppd w=0.5u l=69u
XRLN VDD D2N VSS rppd w=0.5u l=69u

* ---- split tails -------------------------------------------------------------
* two units a side, 10 uA
XMTP S2P NB  T2P VSS sg13_lv_nmos w=4u l=2u    ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMTN S2N NB  T2N VSS sg13_lv_nmos w=4u l=2u    ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMFP T2P PD_B VSS VSS sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFN T2N PD_B VSS VSS sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends stage2
