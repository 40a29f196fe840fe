*******************************************************************************
* sfsh.spice  NMOS follower sample-and-hold driving the ADC
*******************************************************************************

.subckt sfsh XP XN OUTP OUTN NB TRK TRK_B PD_B VDD VSS

*******************************************************************************
* followers and sinks
*******************************************************************************
* followers
XMFP  VDD     XP    FOLLOWP  VSS  sg13_lv_nmos w=9u   l=4u    as=3.06p ad=3.06p ps=18.7u  pd=18.7u   ; 36 um2, since no auto-zero cancels its V_GS
XMFN  VDD     XN    FOLLOWN  VSS  sg13_lv_nmos w=9u   l=4u    as=3.06p ad=3.06p ps=18.7u  pd=18.7u   ; 36 um2, since no auto-zero cancels its V_GS

* sinks, about 13 uA a side at tt
* The sink mismatch reaches the output undivided, as the follower's own does, so
* each of the three units is two series pairs of unit devices in parallel: the
* unit's current at four times its area. A single longer device would not do,
* since long devices in this kit carry more current at the same W/L.
XMSP1A1 FOLLOWP NB    SINKP1A  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSP1A2 SINKP1A NB    FOOTP    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSP1B1 FOLLOWP NB    SINKP1B  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSP1B2 SINKP1B NB    FOOTP    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSP2A1 FOLLOWP NB    SINKP2A  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSP2A2 SINKP2A NB    FOOTP    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSP2B1 FOLLOWP NB    SINKP2B  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSP2B2 SINKP2B NB    FOOTP    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSP3A1 FOLLOWP NB    SINKP3A  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSP3A2 SINKP3A NB    FOOTP    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSP3B1 FOLLOWP NB    SINKP3B  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSP3B2 SINKP3B NB    FOOTP    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN1A1 FOLLOWN NB    SINKN1A  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN1A2 SINKN1A NB    FOOTN    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN1B1 FOLLOWN NB    SINKN1B  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN1B2 SINKN1B NB    FOOTN    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN2A1 FOLLOWN NB    SINKN2A  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN2A2 SINKN2A NB    FOOTN    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN2B1 FOLLOWN NB    SINKN2B  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN2B2 SINKN2B NB    FOOTN    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN3A1 FOLLOWN NB    SINKN3A  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN3A2 SINKN3A NB    FOOTN    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN3B1 FOLLOWN NB    SINKN3B  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMSN3B2 SINKN3B NB    FOOTN    VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit

* footers
XMFTP FOOTP   PD_B  VSS      VSS  sg13_lv_nmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u   ; 1 um per unit, as in the bias
XMFTN FOOTN   PD_B  VSS      VSS  sg13_lv_nmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u   ; 1 um per unit, as in the bias

*******************************************************************************
* band limit and hold
*******************************************************************************
* The follower's own 1/gm (about 7 kohm) sets most of tau_SH, so the resistor
* only trims it to 25 ns or more at every corner.
XRP   FOLLOWP SAMPLEP VSS         rppd         w=0.5u l=2u    b=0                                      ; 1.2 kohm
XRN   FOLLOWN SAMPLEN VSS         rppd         w=0.5u l=2u    b=0                                      ; 1.2 kohm

* hold switches
XMHP  SAMPLEP GATEP OUTP     VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; narrow, as gate tunnelling sets the droop
XMHN  SAMPLEN GATEN OUTN     VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; narrow, as gate tunnelling sets the droop

* hold capacitors
XCHP  VSS     OUTP              cap_cmim     w=25.82u l=25.82u                                          ; 1 pF
XCHN  VSS     OUTN              cap_cmim     w=25.82u l=25.82u                                          ; 1 pF

*******************************************************************************
* gate bootstrap
*******************************************************************************
* The capacitors are charged to VDD - REFERENCE (0.73 to 0.95 V) instead of
* VDD, so the gate stays below 1.65 V with the output at its top.
XCBP  TOPP    BOTTOMP           cap_cmim     w=25.82u l=25.82u                                          ; 1 pF
XCBN  TOPN    BOTTOMN           cap_cmim     w=25.82u l=25.82u                                          ; 1 pF

* top plate charge
* Two devices in series, because the top plate ends below VDD at fast_hot and
* above it elsewhere. Either one alone leaks into SAMPLE during track.
XMKP  CHARGEP TRK   VDD      TOPP sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; off when TOP < VDD
XMKN  CHARGEN TRK   VDD      TOPN sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; off when TOP < VDD
XMCP  TOPP    GATEP CHARGEP  TOPP sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; off when TOP > VDD
XMCN  TOPN    GATEN CHARGEN  TOPN sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; off when TOP > VDD

* top plate to gate
XMTP  GATEP   TRK_B TOPP     TOPP sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; minimum
XMTN  GATEN   TRK_B TOPN     TOPN sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; minimum

* gate reset
XMGP  GATEP   TRK_B VSS      VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; minimum
XMGN  GATEN   TRK_B VSS      VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; minimum

* bottom plate to sample node
XMBP  BOTTOMP GATEP SAMPLEP  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; minimum
XMBN  BOTTOMN GATEN SAMPLEN  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; minimum

* bottom plate to reference
XMRP  BOTTOMP TRK_B REFERENCE VSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; minimum
XMRN  BOTTOMN TRK_B REFERENCE VSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; minimum

* boost reference, one unit for both sides
* Two diode drops follow the hold switch threshold, so the boost is largest
* at slow_cold, where the switch needs it, and smallest at fast_hot.
XMRA  REFMID  REFMID VDD     VDD  sg13_lv_pmos w=4u   l=1u    as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; sets 0.73 V fast, 0.95 V slow
XMRB  REFMID  REFMID REFERENCE VSS sg13_lv_nmos w=4u  l=1u    as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; sets 0.73 V fast, 0.95 V slow
XMRS  REFERENCE NB  REFFOOT  VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; unit
XMRF  REFFOOT PD_B  VSS      VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; 1 um per unit

.ends sfsh
