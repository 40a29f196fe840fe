* ============================================================================
* pgate.spice
* Always-on power gate of the sequencer domain
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

* Series inputs are listed from the output towards the rail, so the last
* input of a NAND sits at VSS and the first input of a NOR sits at VDD.

.subckt pgate_inv A Y VDD VSS wn=0.15u wp=0.15u
xp  Y  A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn  Y  A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pgate_inv

* two devices in series on each side
.subckt pgate_inv2 A Y VDD VSS wn=0.15u wp=0.15u
xp1 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 Y  A p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn2 Y  A n1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn1 n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pgate_inv2

.subckt pgate_nand2 A B Y VDD VSS wn=0.15u wp=0.15u
xpa Y  A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y  B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna Y  A n1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pgate_nand2

.subckt pgate_nand3 A B C Y VDD VSS wn=0.15u wp=0.15u
xpa Y  A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y  B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc Y  C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna Y  A n2  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb n2 B n1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc n1 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pgate_nand3

.subckt pgate_nor2 A B Y VDD VSS wn=0.15u wp=0.15u
xpa p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y  B p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna Y  A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb Y  B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pgate_nor2

.subckt pgate_nor3 A B C Y VDD VSS wn=0.15u wp=0.15u
xpa p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb p2 B p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc Y  C p2  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna Y  A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb Y  B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc Y  C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pgate_nor3

* Y = not (A1 and A2 or B)
.subckt pgate_aoi21 A1 A2 B Y VDD VSS wn=0.15u wp=0.15u
xpb p1 B  VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp1 Y  A1 p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 Y  A2 p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn1 Y  A1 n1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 n1 A2 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb Y  B  VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pgate_aoi21

* Y = not ((A1 or A2) and B)
.subckt pgate_oai21 A1 A2 B Y VDD VSS wn=0.15u wp=0.15u
xpb Y  B  VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp1 p1 A1 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 Y  A2 p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnb Y  B  n1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn1 n1 A1 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 n1 A2 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pgate_oai21

* Y = not (A1 and A2 or B1 and B2)
.subckt pgate_aoi22 A1 A2 B1 B2 Y VDD VSS wn=0.15u wp=0.15u
xp1 p1 A1 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 p1 A2 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp3 Y  B1 p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp4 Y  B2 p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn1 Y  A1 n1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 n1 A2 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn3 Y  B1 n2  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn4 n2 B2 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pgate_aoi22

* ----------------------------------------------------------------------------
* Power gate
* ----------------------------------------------------------------------------

.subckt pgate VDD VSS VDD_SEQ CLK RST_N START KEEP
+ CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+ SLEEP_SEQ PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ
+ PD AZ1 AZC ZERO SIG TRK VALID

* Every clocked gate below has CLK in series with a device that is off while
* asleep with START low, so the free clock only moves gates and stack nodes
* and never opens a path from VDD to VSS. Each sampling stage is a pair of
* latches. The first closes through a NAND, whose stacked NMOS switch above
* mid-rail, and the second opens through a NOR, whose stacked PMOS switch
* below it, so the two never conduct together on a slow clock edge.

* START sampled while CLK is high
xstart_set    START        RST_N        CLK          start_set_b               VDD VSS     pgate_nand3  wn=0.15u  wp=0.15u   $ minimum
xstart_held   start_set_b  start_hold_b start_held                             VDD VSS     pgate_nand2  wn=0.15u  wp=0.15u   $ minimum
xstart_hold   start_held   START        RST_N        start_hold_b              VDD VSS     pgate_nand3  wn=0.15u  wp=0.15u   $ minimum
xwake_pulse   CLK          start_hold_b wake_pulse                             VDD VSS     pgate_nor2   wn=0.15u  wp=0.15u   $ minimum

* SLEEP_SEQ sampled while CLK is high, masked until RUN
xsleep_set    run          SLEEP_SEQ    CLK          sleep_set_b               VDD VSS     pgate_nand3  wn=0.15u  wp=0.15u   $ minimum
xsleep_held   sleep_set_b  sleep_hold_b sleep_held                             VDD VSS     pgate_nand2  wn=0.15u  wp=0.15u   $ minimum
xsleep_hold   sleep_held   run          SLEEP_SEQ    sleep_hold_b              VDD VSS     pgate_nand3  wn=0.15u  wp=0.15u   $ minimum
xsleep_pulse  CLK          sleep_hold_b start_held   sleep_pulse               VDD VSS     pgate_nor3   wn=0.15u  wp=0.15u   $ minimum; START wins

* ASLEEP, set and held by RST_N low
xasleep       wake_pulse   awake        RST_N        asleep                    VDD VSS     pgate_oai21  wn=0.15u  wp=0.15u   $ minimum
xawake        sleep_pulse  asleep       awake                                  VDD VSS     pgate_nor2   wn=0.15u  wp=0.15u   $ minimum

* Clock enable, changed only while CLK is low
xopen_pulse   CLK          asleep       open_pulse                             VDD VSS     pgate_nor2   wn=0.15u  wp=0.15u   $ minimum
xclose_pulse  CLK          enable_b     close_pulse                            VDD VSS     pgate_nor2   wn=0.15u  wp=0.15u   $ minimum
xenable       close_pulse  asleep       enable_b     enable                    VDD VSS     pgate_aoi21  wn=0.30u  wp=0.15u   $ drives three pass NANDs; narrow PMOS for leakage
xenable_b     open_pulse   enable       enable_b                               VDD VSS     pgate_nor2   wn=0.15u  wp=0.15u   $ minimum

* RUN, one falling edge after the wake
xprime_set    enable       awake        CLK          prime_set_b               VDD VSS     pgate_nand3  wn=0.15u  wp=0.15u   $ minimum
xprimed       prime_set_b  prime_hold_b primed                                 VDD VSS     pgate_nand2  wn=0.15u  wp=0.15u   $ minimum
xprime_hold   primed       awake        prime_hold_b                           VDD VSS     pgate_nand2  wn=0.15u  wp=0.15u   $ minimum
xrun_pulse    CLK          prime_hold_b run_pulse                              VDD VSS     pgate_nor2   wn=0.15u  wp=0.15u   $ minimum
xrun_b        run_pulse    run          run_b                                  VDD VSS     pgate_nor2   wn=0.15u  wp=0.15u   $ minimum
xrun          run_b        asleep       run                                    VDD VSS     pgate_nor2   wn=0.15u  wp=0.15u   $ minimum
xrun_n        run          run_n                                               VDD VSS     pgate_inv2   wn=0.15u  wp=0.15u   $ stacked for leakage
xrun_late     run_n        run_late                                            VDD VSS     pgate_inv2   wn=0.15u  wp=0.30u   $ fans out to nine gates

* The isolating term rises before run_late falls and falls only after it
* rises, so an output whose two values agree never glitches at the handover.
xisolate      run          run_late     isolate                                VDD VSS     pgate_nand2  wn=0.15u  wp=0.15u   $ minimum

* ----------------------------------------------------------------------------
* Header and decoupling
* ----------------------------------------------------------------------------

xheader_drive awake        header_gate                                         VDD VSS     pgate_inv2   wn=0.30u  wp=0.30u   $ 10 fF of header gate in a few ns

* The header's off current is most of pgate's sleep current, about 8 nA/um
* at fast_hot, so it is as narrow as the power-up allows.
xheader   VDD_SEQ header_gate VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
+         as=1.02p ad=0.76p ps=5.4u pd=1.52u                          $ 95 % of VDD in about 45 ns at slow_cold

* The clamp holds the collapsed domain at VSS, so every *_SEQ input and the
* operating point are defined asleep. Without it VDD_SEQ floats on pA and
* the operating point fails at slow_cold.
xclamp    VDD_SEQ header_gate VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
+         as=0.102p ad=0.102p ps=1.28u pd=1.28u                       $ empties 13 pF in a few hundred ns

* Thin-oxide MOS capacitors, about 10 fF/um2, sized for the charge of the
* domain's worst clock edge. Their gate current costs nothing asleep,
* because the clamp then holds VDD_SEQ at VSS.
xdecap1   VSS VDD_SEQ VSS VSS sg13_lv_nmos w=80u l=2u ng=16
+         as=16.2p ad=15.2p ps=6.8u pd=6.1u                           $ 1.6 pF each, eight in all
xdecap2   VSS VDD_SEQ VSS VSS sg13_lv_nmos w=80u l=2u ng=16
+         as=16.2p ad=15.2p ps=6.8u pd=6.1u
xdecap3   VSS VDD_SEQ VSS VSS sg13_lv_nmos w=80u l=2u ng=16
+         as=16.2p ad=15.2p ps=6.8u pd=6.1u
xdecap4   VSS VDD_SEQ VSS VSS sg13_lv_nmos w=80u l=2u ng=16
+         as=16.2p ad=15.2p ps=6.8u pd=6.1u
xdecap5   VSS VDD_SEQ VSS VSS sg13_lv_nmos w=80u l=2u ng=16
+         as=16.2p ad=15.2p ps=6.8u pd=6.1u
xdecap6   VSS VDD_SEQ VSS VSS sg13_lv_nmos w=80u l=2u ng=16
+         as=16.2p ad=15.2p ps=6.8u pd=6.1u
xdecap7   VSS VDD_SEQ VSS VSS sg13_lv_nmos w=80u l=2u ng=16
+         as=16.2p ad=15.2p ps=6.8u pd=6.1u
xdecap8   VSS VDD_SEQ VSS VSS sg13_lv_nmos w=80u l=2u ng=16
+         as=16.2p ad=15.2p ps=6.8u pd=6.1u

* ----------------------------------------------------------------------------
* Clock pass and requests
* ----------------------------------------------------------------------------

* The three passes are the same gate at the same size, so their delays
* track. The final stages run from VDD_SEQ: their PMOS then leaks nothing
* asleep, and their levels follow the domain's supply.
xclock_nand   enable       CLK          clock_b                                VDD VSS     pgate_nand2  wn=0.60u  wp=0.60u   $ CLK at the foot
xclock_drive  clock_b      CLK_SEQ                                             VDD_SEQ VSS pgate_inv    wn=0.60u  wp=1.80u   $ 100 fF clock tree
xstart_nand   enable       START        start_b                                VDD VSS     pgate_nand2  wn=0.60u  wp=0.60u   $ as the clock pass
xstart_drive  start_b      START_SEQ                                           VDD_SEQ VSS pgate_inv    wn=0.60u  wp=1.80u   $ as the clock pass
xkeep_nand    enable       KEEP         keep_b                                 VDD VSS     pgate_nand2  wn=0.60u  wp=0.60u   $ as the clock pass
xkeep_drive   keep_b       KEEP_SEQ                                            VDD_SEQ VSS pgate_inv    wn=0.60u  wp=1.80u   $ as the clock pass

* START_SEQ and KEEP_SEQ carry 20 fF against the clock's 100 fF. A 7 um
* square of MIM (about 74 fF) on each makes up the difference, so the three
* delays match.
xstart_pad    START_SEQ    VSS                                                             cap_cmim     w=7u      l=7u       $ makes up the clock's load
xkeep_pad     KEEP_SEQ     VSS                                                             cap_cmim     w=7u      l=7u       $ makes up the clock's load

* The domain's reset follows run_late, so it asserts only once the isolation
* holds. Its reset values are cycle 0 (AZ1 = AZC = ZERO = 1), which would
* otherwise reach drv at every sleep entry and at RST_N.
xreset_order  run_late     reset_late_b                                        VDD VSS     pgate_inv2   wn=0.15u  wp=0.15u   $ stacked for leakage
xreset_drive  reset_late_b RST_SEQ_N                                           VDD_SEQ VSS pgate_inv    wn=0.30u  wp=0.60u   $ 20 fF and the reset pins

* ----------------------------------------------------------------------------
* Isolation
* ----------------------------------------------------------------------------

* Asleep the outputs take PD = 1 and the rest 0. From the wake until RUN
* they take cycle 0 (PD = 0, AZ1 = AZC = ZERO = 1). Each *_SEQ input sits in
* series with run_late, which is off until RUN.
xpd_gate      run_late     PD_SEQ       isolate      asleep       pd_b         VDD VSS     pgate_aoi22  wn=0.15u  wp=0.15u   $ minimum
xaz1_gate     run_late     AZ1_SEQ      isolate      awake        az1_b        VDD VSS     pgate_aoi22  wn=0.15u  wp=0.15u   $ minimum
xazc_gate     run_late     AZC_SEQ      isolate      awake        azc_b        VDD VSS     pgate_aoi22  wn=0.15u  wp=0.15u   $ minimum
xzero_gate    run_late     ZERO_SEQ     isolate      awake        zero_b       VDD VSS     pgate_aoi22  wn=0.15u  wp=0.15u   $ minimum
xsig_gate     run_late     SIG_SEQ      sig_b                                  VDD VSS     pgate_nand2  wn=0.15u  wp=0.15u   $ minimum
xtrk_gate     run_late     TRK_SEQ      trk_b                                  VDD VSS     pgate_nand2  wn=0.15u  wp=0.15u   $ minimum
xvalid_gate   run_late     VALID_SEQ    valid_b                                VDD VSS     pgate_nand2  wn=0.15u  wp=0.15u   $ minimum

xpd_drive     pd_b         PD                                                  VDD VSS     pgate_inv2   wn=0.15u  wp=0.30u   $ one drv input and 30 fF
xaz1_drive    az1_b        AZ1                                                 VDD VSS     pgate_inv2   wn=0.15u  wp=0.30u   $ one drv input and 30 fF
xazc_drive    azc_b        AZC                                                 VDD VSS     pgate_inv2   wn=0.15u  wp=0.30u   $ one drv input and 30 fF
xzero_drive   zero_b       ZERO                                                VDD VSS     pgate_inv2   wn=0.15u  wp=0.30u   $ one drv input and 30 fF
xsig_drive    sig_b        SIG                                                 VDD VSS     pgate_inv2   wn=0.15u  wp=0.30u   $ one drv input and 30 fF
xtrk_drive    trk_b        TRK                                                 VDD VSS     pgate_inv2   wn=0.15u  wp=0.30u   $ one drv input and 30 fF
xvalid_drive  valid_b      VALID                                               VDD VSS     pgate_inv2   wn=0.30u  wp=0.60u   $ 50 fF pin

.ends pgate
