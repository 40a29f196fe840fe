* ============================================================================
* bias.spice: constant-gm bias with start-up and power-down
* ============================================================================

.subckt bias VDD VSS PD PD_B NB PB

* ---- gm-setting pair -----------------------------------------------------------
* Long units in series pairs, so the core runs denser than stage 1's fingers and
* its current rises with temperature a little faster than constant gm needs. That
* makes up for stage 1's output conductance and tail, which lose gain when hot.
* A core matched to stage 1's finger density left the chain 1.34 times higher
* cold than hot. Each side is built of 2u/2u units, four for XM1 (16 um2).
XM1A    REF_GATE    REF_GATE     REF_MID1    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1B    REF_MID1    REF_GATE     REF_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1C    REF_GATE    REF_GATE     REF_MID2    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1D    REF_MID2    REF_GATE     REF_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* K = 8 copies of XM1 on the same current
XM2A1   DEG_DRAIN   REF_GATE     DEG_MIDA    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2A2   DEG_MIDA    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2A3   DEG_DRAIN   REF_GATE     DEG_MIDA    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2A4   DEG_MIDA    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2B1   DEG_DRAIN   REF_GATE     DEG_MIDB    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2B2   DEG_MIDB    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2B3   DEG_DRAIN   REF_GATE     DEG_MIDB    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2B4   DEG_MIDB    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2C1   DEG_DRAIN   REF_GATE     DEG_MIDC    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2C2   DEG_MIDC    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2C3   DEG_DRAIN   REF_GATE     DEG_MIDC    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2C4   DEG_MIDC    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2D1   DEG_DRAIN   REF_GATE     DEG_MIDD    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2D2   DEG_MIDD    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2D3   DEG_DRAIN   REF_GATE     DEG_MIDD    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2D4   DEG_MIDD    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2E1   DEG_DRAIN   REF_GATE     DEG_MIDE    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2E2   DEG_MIDE    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2E3   DEG_DRAIN   REF_GATE     DEG_MIDE    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2E4   DEG_MIDE    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2F1   DEG_DRAIN   REF_GATE     DEG_MIDF    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2F2   DEG_MIDF    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2F3   DEG_DRAIN   REF_GATE     DEG_MIDF    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2F4   DEG_MIDF    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2G1   DEG_DRAIN   REF_GATE     DEG_MIDG    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2G2   DEG_MIDG    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2G3   DEG_DRAIN   REF_GATE     DEG_MIDG    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2G4   DEG_MIDG    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2H1   DEG_DRAIN   REF_GATE     DEG_MIDH    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2H2   DEG_MIDH    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2H3   DEG_DRAIN   REF_GATE     DEG_MIDH    VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2H4   DEG_MIDH    REF_GATE     DEG_SOURCE  VSS sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* R_B, about 17 kOhm, as wide as stage 1's loads
XRB     DEG_SOURCE  DEG_FOOTER   VSS         rppd w=1u l=64u b=0
* equal footers, so their drops cancel around the loop
XMFR    REF_SOURCE  PD_B         VSS         VSS sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMFD    DEG_FOOTER  PD_B         VSS         VSS sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- NMOS cascode ---------------------------------------------------------------
* The K side keeps its drain near the diode's through XMC2, because the uncascoded
* core moved 3% in current from 1.08 to 1.32 V. Its gate comes from a replica
* branch at half the current: one string of XM1 with a diode XMC1 on top at an
* eighth of XMC2's density, so the K side's drain sits about 60 mV (cold) to
* 90 mV (hot) below XM1's gate. Stacked on XM1 itself, the cascode gate left
* XMPCB and XMC2 80 mV into triode at slow_hot.
XMC2    PMIRROR     CASCODE      DEG_DRAIN   VSS sg13_lv_nmos w=80u  l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XMC1    CASCODE     CASCODE      REF_REPLICA VSS sg13_lv_nmos w=320u l=1u ng=64 as=65.0p ad=63.4p ps=386.6u pd=376.0u
XMRA    REF_REPLICA REF_REPLICA  REF_RMID    VSS sg13_lv_nmos w=2u   l=2u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMRB    REF_RMID    REF_REPLICA  REF_RFOOT   VSS sg13_lv_nmos w=2u   l=2u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMFRR   REF_RFOOT   PD_B         VSS         VSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half of XMPB and XMPCB
XMPR    MIRROR_R    PMIRROR      VDD         VDD sg13_lv_pmos w=16u  l=2u ng=2  as=3.4p  ad=2.72p ps=23.4u  pd=16.68u
XMPCR   CASCODE     PCASCODE     MIRROR_R    VDD sg13_lv_pmos w=16u  l=1u ng=2  as=3.4p  ad=2.72p ps=23.4u  pd=16.68u

* ---- PMOS mirror ---------------------------------------------------------------
* Wide for a low V_SG, which leaves XMC2 its V_DS at 1.08 V; 64 um2 for matching.
* Every branch has its own cascode on PCASCODE, so the mirror devices sit at the
* same V_SD whatever the supply. XMPA, on the K side, equals XMPB.
XMPA    MIRROR_A    PMIRROR      VDD         VDD sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMPB    MIRROR_B    PMIRROR      VDD         VDD sg13_lv_pmos w=32u l=2u ng=4  as=8.48p ad=6.08p ps=50.12u pd=33.52u
* 15/16 of XMPB, for about 4.4 uA a unit on NB at tt
XMPN    MIRROR_N    PMIRROR      VDD         VDD sg13_lv_pmos w=30u l=2u ng=4  as=7.95p ad=5.7p  ps=47.12u pd=31.52u
XMPCA   PMIRROR     PCASCODE     MIRROR_A    VDD sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMPCB   REF_GATE    PCASCODE     MIRROR_B    VDD sg13_lv_pmos w=32u l=1u ng=4  as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMPCN   NB          PCASCODE     MIRROR_N    VDD sg13_lv_pmos w=32u l=1u ng=4  as=8.48p ad=6.08p ps=50.12u pd=33.52u

* ---- PMOS cascode gate ----------------------------------------------------------
* A narrow diode on half a unit, 0.15 V (cold) to 0.3 V (hot) above the cascodes'
* V_SG, which leaves the mirror devices 33 mV over V_DSAT at slow_cold and the
* cascodes 120 mV at slow_hot (at 1.08 V). When hot, XMPCA may leave saturation,
* which costs
* the ratio little, because it only sets XMPA's V_SD in the branch that PMIRROR
* follows.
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

* ---- bleed reference ------------------------------------------------------------
* One NB unit into a PMOS diode at 0.16 uA per square, so the bleeds that copy
* it keep V_SD above V_SDSAT at full scale at slow_cold. The core's own mirror
* runs four times denser and would leave them in triode there.
XMBD    PB          PB           VDD         VDD sg13_lv_pmos w=32u l=1u ng=4  as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMBS    PB          NB           BLEED_FOOT  VSS sg13_lv_nmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMBF    BLEED_FOOT  PD_B         VSS         VSS sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMBOFF  PB          PD_B         VDD         VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- power-down -------------------------------------------------------------------
XMPOFF  PMIRROR     PD_B         VDD         VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCOFF  PCASCODE    PD_B         VDD         VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNOFF  NB          PD           VSS         VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGOFF  REF_GATE    PD           VSS         VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- start-up ------------------------------------------------------------------
* The latch holds KICK high while the core carries no current, and flips once NB
* conducts. Neither side draws current afterwards, because KICK sits at VSS and
* LATCH at VDD. PD clears LATCH, so every release starts with a kick. The kick
* pulls the cascode gate down as well as PMIRROR, because PCASCODE leaves power-down
* at VDD and would hold the mirror off.
XMKICK  PMIRROR     KICK         KICK_FOOTER VSS sg13_lv_nmos w=1u    l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMKICKC PCASCODE    KICK         KICK_FOOTER VSS sg13_lv_nmos w=1u    l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* weak pull-up, 0.4 to 0.8 uA, that a half unit on NB overcomes
XMKUP   KICK        LATCH        VDD         VDD sg13_lv_pmos w=0.15u l=8u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKDOWN KICK        NB           KICK_FOOTER VSS sg13_lv_nmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* own footer, so the kick path has no leakage path through the core in power-down
XMFKICK KICK_FOOTER PD_B         VSS         VSS sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p  ps=4.68u pd=4.68u
* a small copy of the mirror, weak against a high kick
XMLUP   LATCH       PMIRROR      VDD         VDD sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMLDOWN LATCH       KICK         VSS         VSS sg13_lv_nmos w=0.5u  l=0.5u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMLCLR  LATCH       PD           VSS         VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p  ps=1.68u pd=1.68u
* Couples KICK up with a supply ramp, because at slow_cold below 1 V the latch
* has no gain and leakage alone settled it in the wrong state.
XCKICK  VDD         KICK         cap_cmim w=3.65u l=3.65u

.ends bias
