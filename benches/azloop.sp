* azloop: stage 1 in its auto-zero loop, loop gain and switch overdrive

.include circuits/bias.spice
.include circuits/stage1.spice
.include circuits/stage2.spice

* ---- supply and bias ----------------------------------------------------------------
VDD  VDD  0 {vdd}
VPD  PD   0 0
VPDB PD_B 0 {vdd}
XB   VDD 0 PD PD_B NB PB bias

* ---- loop broken at the gates -----------------------------------------------------------
* The stage's own AZ1 switches are held open, and bench copies of them close the loop
* through 1 GH, which opens it for AC. The gates are driven through 1 F, and each switch
* output is terminated in the load that the gate side presents (C_IN and the gate).
VA1  AZ1L  0 0
VA1B AZ1BL 0 {vdd}
XCIP GLP  0 cap_cmim w=25.82u l=25.82u
XCIN GLN  0 cap_cmim w=25.82u l=25.82u
XL1  VDD 0 GLP GLN D1LP D1LN NB AZ1L AZ1BL PD_B stage1
XL2  VDD 0 D1LP D1LN D2LP D2LN NB PD_B stage2
XRSP SWP 0 D1LP D1LP sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSN SWN 0 D1LN D1LN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.param lbreak=1G cinject=1
LBP  SWP  GLP {lbreak}
LBN  SWN  GLN {lbreak}
CIP  GLP  ACP {cinject}
CIN  GLN  ACN {cinject}
VIP  ACP  0 dc 0 ac  0.5
VIN  ACN  0 dc 0 ac -0.5
XTP  SWP  0 cap_cmim w=25.82u l=25.82u
XTN  SWN  0 cap_cmim w=25.82u l=25.82u
CTP  SWP  0 100f
CTN  SWN  0 100f

* ---- closed loop with AZ1 released ---------------------------------------------------------
VA2  AZ1T  0 pwl(0 {vdd} 900n {vdd} 901n 0)
VA2B AZ1BT 0 pwl(0 0 900n 0 901n {vdd})
XCTP GTP  0 cap_cmim w=25.82u l=25.82u
XCTN GTN  0 cap_cmim w=25.82u l=25.82u
XT1  VDD 0 GTP GTN D1TP D1TN NB AZ1T AZ1BT PD_B stage1
XT2  VDD 0 D1TP D1TN D2TP D2TN NB PD_B stage2

.control
set num_threads=1

* ---- loop gain ----------------------------------------------------------------------
op
let vth_az1  = abs(@n.xrsp.nsg13_lv_pmos[vth])
let vsg_az1  = v(D1LP)
let od_mv    = (vsg_az1 - vth_az1)*1000
echo "az1_overdrive_mv = $&od_mv"
ac dec 50 1k 10g
let tloop = -(v(SWP)-v(SWN))/(v(GLP)-v(GLN))
let tmag  = mag(tloop)
let tph   = cph(tloop)*180/pi
meas ac dc_gain find tmag at=1k
meas ac f_unity when tmag=1 fall=1
meas ac ph_unity find tph at=f_unity
let pm = 180 + ph_unity
let fu_mhz = f_unity/1e6
echo "loop_gain_dc = $&dc_gain"
echo "unity_mhz = $&fu_mhz"
echo "pm_deg = $&pm"

* ---- residual at release ------------------------------------------------------------
* The break elements are made harmless first, as 1 GH and 1 F stall the transient.
alterparam lbreak=1n
alterparam cinject=1a
reset
tran 0.2n 1u
meas tran res_p find v(GTP) at=899n
meas tran d1_p  find v(D1TP) at=899n
let resid_mv = (res_p - d1_p)*1000
echo "g_minus_d1_mv = $&resid_mv"
.endc
.end
