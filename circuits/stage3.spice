* ============================================================================
* stage3.spice: degenerated pair with PMOS bleed, drives the clamp
* ============================================================================

.subckt stage3 VDD VSS G3P G3N D3P D3N NB PB PD_B

* ---- input pair --------------------------------------------------------------
* Short and narrow for V_GS - V_DSAT, which sets this stage's V_DS at full scale
* at fast_hot. The 10/1 um device of the first circuit had 70 mV less.
XM3P D3P G3P S3P VSS sg13_lv_nmos w=4u l=0.5u       as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XM3N D3N G3N S3N VSS sg13_lv_nmos w=4u l=0.5u       as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ---- degeneration -------------------------------------------------------------
* 21.5 kOhm between sources, gain near 2.18 gate to drain
XRS  S3P S3N VSS rppd w=0.5u l=42.0u

* ---- loads -------------------------------------------------------------------
* 43.2 kOhm carrying 60% of the tail, a 0.34 V drop at tt. The bleed's V_SD at
* full scale at slow_cold is this drop less the swing, so the drop is as large
* as the tails allow at slow_hot.
XRLP VDD D3P VSS rppd w=0.5u l=84.7u
XRLN VDD D3N VSS rppd w=0.5u l=84.7u

* ---- bleed -------------------------------------------------------------------
* 1.125 copies of the bias's bleed reference (32/1 um on one NB unit), about 40%
* of each tail. Both run at 0.16 uA per square, because the bleed must stay
* saturated at full scale at slow_cold, where V_SD is only drop3 less the swing.
XMBP D3P PB  VDD VDD sg13_lv_pmos w=36u l=1u ng=6 as=8.64p ad=6.84p ps=50.6u  pd=38.3u
XMBN D3N PB  VDD VDD sg13_lv_pmos w=36u l=1u ng=6 as=8.64p ad=6.84p ps=50.6u  pd=38.3u

* ---- split tails -------------------------------------------------------------
* three units a side, 13 uA at tt
XMTP S3P NB  T3P VSS sg13_lv_nmos w=6u l=2u    ng=3 as=1.44p ad=1.44p ps=9.44u  pd=9.44u
XMTN S3N NB  T3N VSS sg13_lv_nmos w=6u l=2u    ng=3 as=1.44p ad=1.44p ps=9.44u  pd=9.44u
XMFP T3P PD_B VSS VSS sg13_lv_nmos w=3u l=0.13u     as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMFN T3N PD_B VSS VSS sg13_lv_nmos w=3u l=0.13u     as=1.02p ad=1.02p ps=6.68u  pd=6.68u

.ends stage3
