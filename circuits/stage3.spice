* ============================================================================
* stage3.spice: degenerated pair driving the clamp
* ============================================================================

.subckt stage3 VDD VSS D2P D2N D3P D3N NB PB PD_B

* ---- input pair --------------------------------------------------------------
* wide enough for degeneration to dominate when cold, narrow enough for V_GS to
* keep V_DS at full scale at fast_hot
XM3P D3P D2P S3P VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
XM3N D3N D2N S3N VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u

* ---- degeneration -------------------------------------------------------------
* 8.4 kOhm between sources, for a gain near 2.25
XRS  S3P S3N VSS rppd w=0.5u l=16u

* ---- loads -------------------------------------------------------------------
* 22.5 kOhm, a 0.34 V drop; sets the clamp time constant with C_CL
XRLP VDD D3P VSS rppd w=0.5u l=43u
XRLN VDD D3N VSS rppd w=0.5u l=43u

* ---- split tails -------------------------------------------------------------
* three units a side, 15 uA
XMTP S3P NB  T3P VSS sg13_lv_nmos w=6u l=2u    ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMTN S3N NB  T3N VSS sg13_lv_nmos w=6u l=2u    ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMFP T3P PD_B VSS VSS sg13_lv_nmos w=3u l=0.13u      as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMFN T3N PD_B VSS VSS sg13_lv_nmos w=3u l=0.13u      as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends stage3
