* ============================================================================
* bias.spice: constant-gm bias with start-up and power-down
* ============================================================================

.subckt bias VDD VSS PD PD_B NB PB

* ---- gm-setting pair -----------------------------------------------------------
* One finger of the stage 1 input device at its current, so stage 1's gm is a
* fixed multiple of 1/R_B over process and temperature.
XM1     REF_GATE    REF_GATE     REF_SOURCE  VSS sg13_lv_nmos w=5u  l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
* K = 8 copies of the same finger, on a quarter of XM1's current, so the pair sees
* a density ratio of 32: a wide V_GS difference against the pair's mismatch
XM2A    DEG_DRAIN   REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=5u  l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XM2B    DEG_DRAIN   REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=5u  l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XM2C    DEG_DRAIN   REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=5u  l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XM2D    DEG_DRAIN   REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=5u  l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XM2E    DEG_DRAIN   REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=5u  l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XM2F    DEG_DRAIN   REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=5u  l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XM2G    DEG_DRAIN   REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=5u  l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XM2H    DEG_DRAIN   REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=5u  l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
* R_B, about 48 kOhm, for 10.1 uA in XM1 at tt; as wide as stage 1's loads
XRB     DEG_SOURCE  DEG_FOOTER   VSS         rppd w=1u l=186.5u b=0
* footers scaled to their currents, so both drop 3 mV and cancel around the loop
XMFR    REF_SOURCE  PD_B         VSS         VSS sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMFD    DEG_FOOTER  PD_B         VSS         VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* ---- NMOS cascodes --------------------------------------------------------------
* A 0.5 um device moves 37 mV in threshold per volt of drain, so the K side keeps
* its drain near the diode's through a cascode, whose gate the diode above XM1 sets.
* Both run in weak inversion for a low V_GS, which keeps CASCODE low enough for the
* mirror and its cascode at 1.08 V. XMC2 runs at a quarter of XMC1's density, which
* holds the K side 30 mV (cold) to 80 mV (hot) higher, for XM2's own V_DS when hot.
XMC1    CASCODE     CASCODE      REF_GATE    VSS sg13_lv_nmos w=40u l=2u ng=8  as=9.1p  ad=7.6p  ps=53.64u pd=43.04u
XMC2    PB          CASCODE      DEG_DRAIN   VSS sg13_lv_nmos w=40u l=2u ng=8  as=9.1p  ad=7.6p  ps=53.64u pd=43.04u

* ---- PMOS mirror ---------------------------------------------------------------
* Wide for a low V_SG, so XMC2 keeps 0.15 V at slow_cold; 64 um2 for matching.
* Every branch has its own cascode on PCASCODE, so the mirror devices sit at the
* same V_SD whatever the supply. XMPA, on the K side, is one finger of XMPB.
XMPA    MIRROR_A    PB           VDD         VDD sg13_lv_pmos w=8u  l=2u       as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPB    MIRROR_B    PB           VDD         VDD sg13_lv_pmos w=32u l=2u ng=4  as=8.48p ad=6.08p ps=50.12u pd=33.52u
* 15/16 of XMPB, so a stage 1 finger (17 units on NB) carries the XM1 current
XMPN    MIRROR_N    PB           VDD         VDD sg13_lv_pmos w=30u l=2u ng=4  as=7.95p ad=5.7p  ps=47.12u pd=31.52u
XMPCA   PB          PCASCODE     MIRROR_A    VDD sg13_lv_pmos w=8u  l=1u       as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPCB   CASCODE     PCASCODE     MIRROR_B    VDD sg13_lv_pmos w=32u l=1u ng=4  as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMPCN   NB          PCASCODE     MIRROR_N    VDD sg13_lv_pmos w=32u l=1u ng=4  as=8.48p ad=6.08p ps=50.12u pd=33.52u

* ---- PMOS cascode gate ----------------------------------------------------------
* A narrow diode on half a unit, 0.15 V (cold) to 0.3 V (hot) above the cascodes'
* V_SG, which leaves the mirror devices 37 mV over V_DSAT at slow_cold and the
* cascodes 50 mV at slow_hot. When hot, XMPCA may leave saturation, which costs
* the ratio little, because it only sets XMPA's V_SD in the branch that PB follows.
* Both devices are large, because PCASCODE sets those margins directly.
XMPD    PCASCODE    PCASCODE     VDD         VDD sg13_lv_pmos w=2.2u l=4u  as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMPS1   PCASCODE    NB           PSINK_MID   VSS sg13_lv_nmos w=2u   l=2u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMPS2   PSINK_MID   NB           PSINK       VSS sg13_lv_nmos w=2u   l=2u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMFS    PSINK       PD_B         VSS         VSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p  ps=2.68u pd=2.68u

* ---- NB diode -------------------------------------------------------------------
* Two units of the tails, each two strings of two 2u/2u devices: 32 um2 for
* matching at the current of two units
XMD1A   NB          NB           NB_MID1     VSS sg13_lv_nmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMD1B   NB_MID1     NB           NB_FOOTER   VSS sg13_lv_nmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMD2A   NB          NB           NB_MID2     VSS sg13_lv_nmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMD2B   NB_MID2     NB           NB_FOOTER   VSS sg13_lv_nmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMD3A   NB          NB           NB_MID3     VSS sg13_lv_nmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMD3B   NB_MID3     NB           NB_FOOTER   VSS sg13_lv_nmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMD4A   NB          NB           NB_MID4     VSS sg13_lv_nmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMD4B   NB_MID4     NB           NB_FOOTER   VSS sg13_lv_nmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* 1u of footer a unit, as under the tails
XMFN    NB_FOOTER   PD_B         VSS         VSS sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ---- power-down -------------------------------------------------------------------
XMPOFF  PB          PD_B         VDD         VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCOFF  PCASCODE    PD_B         VDD         VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNOFF  NB          PD           VSS         VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGOFF  REF_GATE    PD           VSS         VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- start-up ------------------------------------------------------------------
* The latch holds KICK high while the core carries no current, and flips once NB
* conducts. Neither side draws current afterwards, because KICK sits at VSS and
* LATCH at VDD. PD clears LATCH, so every release starts with a kick. The kick
* pulls the cascode gate down as well as PB, because PCASCODE leaves power-down
* at VDD and would hold the mirror off.
XMKICK  PB          KICK         KICK_FOOTER VSS sg13_lv_nmos w=1u    l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMKICKC PCASCODE    KICK         KICK_FOOTER VSS sg13_lv_nmos w=1u    l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* weak pull-up, 0.4 to 0.8 uA, that a half unit on NB overcomes
XMKUP   KICK        LATCH        VDD         VDD sg13_lv_pmos w=0.15u l=8u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKDOWN KICK        NB           KICK_FOOTER VSS sg13_lv_nmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* own footer, so the kick path has no leakage path through the core in power-down
XMFKICK KICK_FOOTER PD_B         VSS         VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p  ps=4.68u pd=4.68u
* a small copy of the mirror, weak against a high kick
XMLUP   LATCH       PB           VDD         VDD sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMLDOWN LATCH       KICK         VSS         VSS sg13_lv_nmos w=0.5u  l=0.5u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMLCLR  LATCH       PD           VSS         VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p  ps=1.68u pd=1.68u
* Couples KICK up with a supply ramp, because at slow_cold below 1 V the latch
* has no gain and leakage alone settled it in the wrong state.
XCKICK  VDD         KICK         cap_cmim w=3.65u l=3.65u

.ends bias
