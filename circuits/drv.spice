* ============================================================================
* drv.spice
* Phase drivers, true and complement pairs
* ============================================================================

* Each phase has an input stage (node _inverted) and a buffer (node _buffered).
* The true output is driven from _inverted and the complement from _buffered.
* The buffer's delay is taken up by sizing, with a narrower PMOS in the true
* stage and a wider one in the complement stage, so a pair crosses within
* about 0.05 ns at tt and 0.2 ns at the corners. Stages are stacks of narrow
* devices, because the switches need edges of at least 1 ns at these loads and
* because a stack leaks far less in power-down than one device of the same
* drive. Every gate is static CMOS, so no path from VDD to VSS is on while the
* inputs rest.

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------

.subckt drv_inverter A Y VDD VSS wn=0.15u wp=0.30u
xp  Y  A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn  Y  A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends drv_inverter

* two devices in series on each side
.subckt drv_stack2 A Y VDD VSS wn=0.15u wp=0.30u
xp1 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 Y  A p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn2 Y  A n1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn1 n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends drv_stack2

* three devices in series on each side
.subckt drv_stack3 A Y VDD VSS wn=0.15u wp=0.30u
xp1 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 p2 A p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp3 Y  A p2  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn3 Y  A n2  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 n2 A n1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn1 n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends drv_stack3

* four devices in series on each side
.subckt drv_stack4 A Y VDD VSS wn=0.15u wp=0.30u
xp1 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 p2 A p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp3 p3 A p2  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp4 Y  A p3  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn4 Y  A n3  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn3 n3 A n2  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 n2 A n1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn1 n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends drv_stack4

* three PMOS in series, for low leakage while PD_B sits low
.subckt drv_footer_driver A Y VDD VSS wn=1u wp=1u
xp1 p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 p2 A p1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp3 Y  A p2  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
+   as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn  Y  A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
+   as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends drv_footer_driver

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

.subckt drv VDD VSS PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN
+ PD PD_B AZ1 AZ1_B AZC AZC_B ZERO ZERO_B SIG SIG_B TRK TRK_B

* AZ1, 30 fF a side
xaz1_input        AZ1_IN         az1_inverted   VDD VSS drv_stack2        wn=0.15u  wp=0.30u  $ minimum, stacked for leakage
xaz1_buffer       az1_inverted   az1_buffered   VDD VSS drv_stack2        wn=0.25u  wp=0.60u  $ sized with the pair for skew
xaz1_true         az1_inverted   AZ1            VDD VSS drv_stack4        wn=0.15u  wp=0.50u  $ 1.4 to 1.6 ns into 30 fF
xaz1_complement   az1_buffered   AZ1_B          VDD VSS drv_stack4        wn=0.15u  wp=0.60u  $ wider PMOS to rise with the true fall

* AZC, 30 fF a side
xazc_input        AZC_IN         azc_inverted   VDD VSS drv_stack2        wn=0.15u  wp=0.30u  $ minimum, stacked for leakage
xazc_buffer       azc_inverted   azc_buffered   VDD VSS drv_stack2        wn=0.25u  wp=0.60u  $ sized with the pair for skew
xazc_true         azc_inverted   AZC            VDD VSS drv_stack4        wn=0.15u  wp=0.50u  $ 1.4 to 1.6 ns into 30 fF
xazc_complement   azc_buffered   AZC_B          VDD VSS drv_stack4        wn=0.15u  wp=0.60u  $ wider PMOS to rise with the true fall

* ZERO, 40 fF a side
xzero_input       ZERO_IN        zero_inverted  VDD VSS drv_stack2        wn=0.15u  wp=0.30u  $ minimum, stacked for leakage
xzero_buffer      zero_inverted  zero_buffered  VDD VSS drv_stack2        wn=0.25u  wp=0.60u  $ sized with the pair for skew
xzero_true        zero_inverted  ZERO           VDD VSS drv_stack3        wn=0.15u  wp=0.50u  $ 1.4 to 1.6 ns into 40 fF
xzero_complement  zero_buffered  ZERO_B         VDD VSS drv_stack3        wn=0.15u  wp=0.58u  $ wider PMOS to rise with the true fall

* SIG, 40 fF a side
xsig_input        SIG_IN         sig_inverted   VDD VSS drv_stack2        wn=0.15u  wp=0.30u  $ minimum, stacked for leakage
xsig_buffer       sig_inverted   sig_buffered   VDD VSS drv_stack2        wn=0.25u  wp=0.60u  $ sized with the pair for skew
xsig_true         sig_inverted   SIG            VDD VSS drv_stack3        wn=0.15u  wp=0.50u  $ 1.4 to 1.6 ns into 40 fF
xsig_complement   sig_buffered   SIG_B          VDD VSS drv_stack3        wn=0.15u  wp=0.58u  $ wider PMOS to rise with the true fall

* TRK, 100 fF a side on bootstrap gates
xtrk_input        TRK_IN         trk_inverted   VDD VSS drv_stack2        wn=0.15u  wp=0.30u  $ minimum, stacked for leakage
xtrk_buffer       trk_inverted   trk_buffered   VDD VSS drv_stack2        wn=0.35u  wp=0.90u  $ sized with the pair for skew
xtrk_true         trk_inverted   TRK            VDD VSS drv_stack2        wn=0.38u  wp=0.70u  $ 1.6 to 1.9 ns into 100 fF
xtrk_complement   trk_buffered   TRK_B          VDD VSS drv_stack2        wn=0.38u  wp=0.85u  $ wider PMOS to rise with the true fall

* PD, 100 fF on PD and 1.5 pF of footer gates on PD_B
xpd_input         PD_IN          pd_inverted    VDD VSS drv_stack2        wn=0.15u  wp=0.30u  $ minimum, stacked for leakage
xpd_buffer        pd_inverted    pd_buffered    VDD VSS drv_stack2        wn=1.20u  wp=2.40u  $ drives 54 um of PMOS in PD_B
xpd_true          pd_inverted    PD             VDD VSS drv_stack2        wn=0.22u  wp=0.56u  $ 2.4 to 2.6 ns into 100 fF, held back for PD_B
xpd_complement    pd_buffered    PD_B           VDD VSS drv_footer_driver wn=3.00u  wp=18.0u  $ 1.4 to 2.1 ns into 1.5 pF

.ends drv
