bias: core current, stage 1 tail and gain at the corner, 1.08 V and 1.32 V
* ============================================================================
* bias.sp: bias supply tracking and stage 1 gain
* ============================================================================

.include circuits/bias.spice
.include circuits/stage1.spice

* ---- supply and bias --------------------------------------------------------------
* PD_B and AZ1_B are tied to VDD, so one parameter moves the whole supply.
VDD  VDD  0 {vdd}
VPD  PD   0 0
XB   VDD 0 PD VDD NB PB bias

* ---- stage 1 at its auto-zero point -------------------------------------------------
* AZ1 is held open, and 1 GH from each gate to its drain closes the loop at DC only,
* so the operating point is the auto-zeroed one and the AC gain is the open stage's.
* VS1 reads the tail current, which is all the current the stage draws.
VS1  VDD  VDD1 0
VA1  AZ1  0    0
X1   VDD1 0 GP GN D1P D1N NB AZ1 VDD VDD stage1
LZP  GP   D1P  1G
LZN  GN   D1N  1G
CIP  GP   ACP  1
CIN  GN   ACN  1
VIP  ACP  0    dc 0 ac  0.5
VIN  ACN  0    dc 0 ac -0.5
CLP  D1P  0    60f
CLN  D1N  0    60f

* ---- stage 3 tail replica ------------------------------------------------------------
* three units on their footer, drain 0.8 V below VDD where the stage 3 sources sit
VT3  VDD  T3D  0.8
XMT3 T3D  NB   T3F 0 sg13_lv_nmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMF3 T3F  VDD  0   0 sg13_lv_nmos w=3u l=0.13u   as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ---- first guess ------------------------------------------------------------------------
* The core also has a solution at zero current, which a plain operating point can find.
.nodeset v(NB)=0.4 v(xb.pmirror)={vdd-0.55} v(D1P)={vdd-0.42} v(D1N)={vdd-0.42} v(GP)={vdd-0.42} v(GN)={vdd-0.42}

.control
set num_threads=1

* ---- corner supply, then 1.08 V and 1.32 V ------------------------------------------------
* Each result is kept in a variable, because every analysis starts a new plot. The
* NB current is read from the bias's own copy device, so the deck runs on schematics.
op
let nb = abs(@n.xb.xmpn.nsg13_lv_pmos[ids])
let core = 2*@n.xb.xm1a.nsg13_lv_nmos[ids]
let tail1 = i(VS1)
let tail3 = i(VT3)
set nb_corner = $&nb
set core_corner = $&core
set tail1_corner = $&tail1
set tail3_corner = $&tail3
ac lin 1 1k 1k
let gain1 = mag(v(D1P) - v(D1N))
set gain1_corner = $&gain1

alterparam vdd = 1.08
reset
op
let nb = abs(@n.xb.xmpn.nsg13_lv_pmos[ids])
let tail1 = i(VS1)
let tail3 = i(VT3)
set nb_low = $&nb
set tail1_low = $&tail1
set tail3_low = $&tail3

* smallest V_DS - V_DSAT of the core's saturated devices, outside the PB branch
let headroom = 1
foreach device xmpb xmpn xmpcb xmpcn
  let margin = @n.xb.{$device}.nsg13_lv_pmos[vds] - @n.xb.{$device}.nsg13_lv_pmos[vdss]
  let headroom = min(headroom, margin)
end
foreach device xmc2 xm2a1
  let margin = @n.xb.{$device}.nsg13_lv_nmos[vds] - @n.xb.{$device}.nsg13_lv_nmos[vdss]
  let headroom = min(headroom, margin)
end
set headroom_low = $&headroom
ac lin 1 1k 1k
let gain1 = mag(v(D1P) - v(D1N))
set gain1_low = $&gain1

alterparam vdd = 1.32
reset
op
let nb = abs(@n.xb.xmpn.nsg13_lv_pmos[ids])
let tail1 = i(VS1)
let tail3 = i(VT3)
set nb_high = $&nb
set tail1_high = $&tail1
set tail3_high = $&tail3
ac lin 1 1k 1k
let gain1 = mag(v(D1P) - v(D1N))
set gain1_high = $&gain1

* ---- checks -----------------------------------------------------------------------------
* Every operating point must carry current, so a core stuck at zero prints no figures.
let running = ($nb_corner gt 1u) * ($nb_low gt 1u) * ($nb_high gt 1u)
let running = running * ($tail1_corner gt 10u) * ($tail1_low gt 10u) * ($tail1_high gt 10u)
if running eq 0
  echo "bias: FAILED check, a core or stage 1 carries no current"
else

* ---- figures --------------------------------------------------------------------------
  let nb_ua = $nb_corner*1e6
  let tail1_ua = $tail1_corner*1e6
  let tail3_ua = $tail3_corner*1e6
  let finger_ratio = $tail1_corner/8/$core_corner
  let headroom_mv = $headroom_low*1000
  let stage1_gain = $gain1_corner
  let stage1_gain_low = $gain1_low
  let stage1_gain_high = $gain1_high
  let nb_change_pct = ($nb_high/$nb_low - 1)*100
  let tail1_change_pct = ($tail1_high/$tail1_low - 1)*100
  let tail3_change_pct = ($tail3_high/$tail3_low - 1)*100
  let stage1_gain_change_pct = ($gain1_high/$gain1_low - 1)*100
  echo "nb_ua = $&nb_ua"
  echo "tail1_ua = $&tail1_ua"
  echo "tail3_ua = $&tail3_ua"
  echo "finger_ratio = $&finger_ratio"
  echo "headroom_mv = $&headroom_mv"
  echo "stage1_gain = $&stage1_gain"
  echo "stage1_gain_low = $&stage1_gain_low"
  echo "stage1_gain_high = $&stage1_gain_high"
  echo "nb_change_pct = $&nb_change_pct"
  echo "tail1_change_pct = $&tail1_change_pct"
  echo "tail3_change_pct = $&tail3_change_pct"
  echo "stage1_gain_change_pct = $&stage1_gain_change_pct"
end
.endc

.end
