chain: gain, drops, linearity and headroom of stages 1 to 3
* ============================================================================
* chain.sp: stage-by-stage DC transfer of the amplifier chain
* ============================================================================

.include circuits/bias.spice
.include circuits/stage1.spice
.include circuits/stage2.spice
.include circuits/stage3.spice
.include circuits/clamp.spice

* ---- supply, bias and phases ------------------------------------------------
VDD   VDD        0 {vdd}
VPD   PD         0 0
VPDB  PD_B       0 {vdd}
VCL   VCLAMP     0 {vclamp}
VAZC  AZC        0 {vdd}
VAZCB AZC_B      0 0
VAZ   AZ1        0 {vdd}
VAZB  AZ1_B      0 0
XB    VDD 0 PD PD_B NB PB bias

* ---- gate drive -------------------------------------------------------------
* Stage 1 auto-zeroes itself, as in the core: its switches first close with the
* gates left on 1 TOhm, and the operating point stores each gate's level, with
* stage 1's own offset in it. The switches then open and the gates are driven at
* the stored levels (VCM, VOS) plus VDIF, half the differential gate voltage,
* which is 0.86 times half the shunt voltage.
VCM   CM    0  0.6
VOS   CMO   CM 0
VDIF  GPD   CMO 0 ac 1
EGN   GNR   CM GPD CM -1
RGP   GPD   GP 1e12
RGN   GNR   GN 1e12

* ---- stage 3 gate drive -----------------------------------------------------
* Stage 3 stores its input offset the same way: the operating point with AZ1
* closed leaves each gate at its D3, and afterwards each gate follows its D2
* through the divider of its capacitor, K3, which is measured at 1 MHz with the
* switches open. The 1 GOhm used for that measurement would shift a gate by the
* switch's leakage at DC, so the sweep drives the gates through 1 mOhm.
VD2RP D2RP  0 0
VD2RN D2RN  0 0
VG3SP G3SP  0 0
VG3SN G3SN  0 0
EG3P  G3DP  G3SP D2P D2RP 0
EG3N  G3DN  G3SN D2N D2RN 0
RG3P  G3DP  G3P 1e12
RG3N  G3DN  G3N 1e12

* ---- chain, with stage 3's offset storage and loads as in the core ----------
X1    VDD 0 GP  GN  D1P D1N NB AZ1 AZ1_B PD_B stage1
X2    VDD 0 D1P D1N D2P D2N NB PD_B stage2
X3    VDD 0 G3P G3N D3P D3N NB PB PD_B stage3
XC3P  G3P   D2P cap_cmim w=18.26u l=18.26u
XC3N  G3N   D2N cap_cmim w=18.26u l=18.26u
XS3P  G3P   AZ1_B D3P D3P sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3N  G3N   AZ1_B D3N D3N sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3P  G3P   AZ1   G3P D3P sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3N  G3N   AZ1   G3N D3N sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
X4    D3P D3N XP XN VCLAMP AZC AZC_B VDD clamp
CW1P  D1P   0 8f
CW1N  D1N   0 8f
CW2P  D2P   0 8f
CW2N  D2N   0 8f
CW3P  D3P   0 10f
CW3N  D3N   0 10f
CXP   XP    0 80f
CXN   XN    0 80f

.control
set num_threads=1

* ---- auto-zero: switches closed, gates free ---------------------------------
op
let vdd_level = v(vdd)
let vcm_az = (v(gp) + v(gn)) / 2
let vos_az = (v(gp) - v(gn)) / 2
echo "vcm_az = $&vcm_az"
alter vcm dc = $&vcm_az
alter vos dc = $&vos_az
let g3p_az = v(g3p)
let g3n_az = v(g3n)
let d2p_az = v(d2p)
let d2n_az = v(d2n)
alter vg3sp dc = $&g3p_az
alter vg3sn dc = $&g3n_az
alter vd2rp dc = $&d2p_az
alter vd2rn dc = $&d2n_az
alter vaz dc = 0
alter vazb dc = $&vdd_level
alter rgp = 1m
alter rgn = 1m
alter rg3p = 1e9
alter rg3n = 1e9

* ---- stage 3 divider --------------------------------------------------------
ac lin 1 1meg 1meg
let k3 = mag((v(g3p) - v(g3n)) / (v(d2p) - v(d2n)))
echo "k3 = $&k3"
alter eg3p gain = $&k3
alter eg3n gain = $&k3
alter rg3p = 1m
alter rg3n = 1m

* ---- seven points, -15 to +15 mV at the shunt -------------------------------
save v(vdd) v(gp) v(gn) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n)
save @n.x1.xmt.nsg13_lv_nmos[vds] @n.x1.xmt.nsg13_lv_nmos[vdss]
save @n.x2.xmtp.nsg13_lv_nmos[vds] @n.x2.xmtp.nsg13_lv_nmos[vdss]
save @n.x2.xmtn.nsg13_lv_nmos[vds] @n.x2.xmtn.nsg13_lv_nmos[vdss]
save @n.x3.xmtp.nsg13_lv_nmos[vds] @n.x3.xmtp.nsg13_lv_nmos[vdss]
save @n.x3.xmtn.nsg13_lv_nmos[vds] @n.x3.xmtn.nsg13_lv_nmos[vdss]
save @n.x2.xm2p.nsg13_lv_nmos[vds] @n.x2.xm2p.nsg13_lv_nmos[vdss]
save @n.x2.xm2n.nsg13_lv_nmos[vds] @n.x2.xm2n.nsg13_lv_nmos[vdss]
save @n.x3.xm3p.nsg13_lv_nmos[vds] @n.x3.xm3p.nsg13_lv_nmos[vdss] @n.x3.xm3p.nsg13_lv_nmos[ids]
save @n.x3.xm3n.nsg13_lv_nmos[vds] @n.x3.xm3n.nsg13_lv_nmos[vdss] @n.x3.xm3n.nsg13_lv_nmos[ids]
save @n.x3.xmbp.nsg13_lv_pmos[vds] @n.x3.xmbp.nsg13_lv_pmos[vdss] @n.x3.xmbp.nsg13_lv_pmos[ids]
save @n.x3.xmbn.nsg13_lv_pmos[vds] @n.x3.xmbn.nsg13_lv_pmos[vdss] @n.x3.xmbn.nsg13_lv_pmos[ids]
dc vdif -6.45m 6.45m 2.15m

* ---- gain and seven-point deviation of each stage ---------------------------
* Stage 4 stands for the whole chain, gates to stage 3. Gains are printed positive,
* and each deviation is in % of the fit's output at the +15 mV point.
let gate = v(gp) - v(gn)
let out1 = v(d1p) - v(d1n)
let out2 = v(d2p) - v(d2n)
let out3 = v(d3p) - v(d3n)
foreach stage 1 2 3 4
  if $stage eq 1
    let x = gate
    let y = out1
  end
  if $stage eq 2
    let x = out1
    let y = out2
  end
  if $stage eq 3
    let x = out2
    let y = out3
  end
  if $stage eq 4
    let x = gate
    let y = out3
  end
  let mean_x = mean(x)
  let mean_y = mean(y)
  let slope = mean((x - mean_x) * (y - mean_y)) / mean((x - mean_x) * (x - mean_x))
  let fit = mean_y + slope * (x - mean_x)
  let full_scale = abs(fit[6])
  let deviation = 100 * vecmax(abs(y - fit)) / full_scale
  let gain = abs(slope)
  if $stage eq 1
    echo "gain1 = $&gain"
    echo "inl1_pct = $&deviation"
  end
  if $stage eq 2
    echo "gain2 = $&gain"
    echo "inl2_pct = $&deviation"
  end
  if $stage eq 3
    echo "gain3 = $&gain"
    echo "inl3_pct = $&deviation"
  end
  if $stage eq 4
    echo "gain = $&gain"
    echo "inl_pct = $&deviation"
  end
end

* ---- differentials at zero input --------------------------------------------
* What each stage carries into the next once stage 1 is auto-zeroed: stage 1's
* residue at D1, with stage 2's offset at D2, with stage 3's at D3.
let off_mv = 1000 * out1[3]
echo "d1_off_mv = $&off_mv"
let off_mv = 1000 * out2[3]
echo "d2_off_mv = $&off_mv"
let off_mv = 1000 * out3[3]
echo "d3_off_mv = $&off_mv"

* ---- load drops at zero input -----------------------------------------------
let drop = v(vdd) - (v(d1p) + v(d1n)) / 2
let drop1 = drop[3]
echo "drop1 = $&drop1"
let drop = v(vdd) - (v(d2p) + v(d2n)) / 2
let drop2 = drop[3]
echo "drop2 = $&drop2"
let drop = v(vdd) - (v(d3p) + v(d3n)) / 2
let drop3 = drop[3]
echo "drop3 = $&drop3"

* ---- stage 3 current steering at full scale ---------------------------------
let current = @n.x3.xm3p.nsg13_lv_nmos[ids]
let steer_p = max(abs(current[0] - current[3]), abs(current[6] - current[3])) / current[3]
let current = @n.x3.xm3n.nsg13_lv_nmos[ids]
let steer_n = max(abs(current[0] - current[3]), abs(current[6] - current[3])) / current[3]
let steer = max(steer_p, steer_n)
echo "didi3 = $&steer"
let current = @n.x3.xmbp.nsg13_lv_pmos[ids] / @n.x3.xm3p.nsg13_lv_nmos[ids]
let share = current[3]
echo "bleed_share = $&share"

* ---- input device headroom at full scale, stages 2 and 3 --------------------
* Written out device by device, because ngspice does not expand a foreach variable
* inside an @ device name.
let margin = 1
let headroom = @n.x2.xm2p.nsg13_lv_nmos[vds] - @n.x2.xm2p.nsg13_lv_nmos[vdss]
let margin = min(margin, min(headroom[0], headroom[6]))
let headroom = @n.x2.xm2n.nsg13_lv_nmos[vds] - @n.x2.xm2n.nsg13_lv_nmos[vdss]
let margin = min(margin, min(headroom[0], headroom[6]))
let margin2 = margin
let margin = 1
let headroom = @n.x3.xm3p.nsg13_lv_nmos[vds] - @n.x3.xm3p.nsg13_lv_nmos[vdss]
let margin = min(margin, min(headroom[0], headroom[6]))
let headroom = @n.x3.xm3n.nsg13_lv_nmos[vds] - @n.x3.xm3n.nsg13_lv_nmos[vdss]
let margin = min(margin, min(headroom[0], headroom[6]))
let margin3 = margin
let margin_mv = 1000 * min(margin2, margin3)
let margin2_mv = 1000 * margin2
let margin3_mv = 1000 * margin3
echo "vds_margin2_mv = $&margin2_mv"
echo "vds_margin3_mv = $&margin3_mv"
echo "vds_margin_mv = $&margin_mv"

* ---- tail headroom at zero input --------------------------------------------
let headroom = @n.x1.xmt.nsg13_lv_nmos[vds] - @n.x1.xmt.nsg13_lv_nmos[vdss]
let tail1 = headroom[3]
let headroom = @n.x2.xmtp.nsg13_lv_nmos[vds] - @n.x2.xmtp.nsg13_lv_nmos[vdss]
let tail2 = headroom[3]
let headroom = @n.x2.xmtn.nsg13_lv_nmos[vds] - @n.x2.xmtn.nsg13_lv_nmos[vdss]
let tail2 = min(tail2, headroom[3])
let headroom = @n.x3.xmtp.nsg13_lv_nmos[vds] - @n.x3.xmtp.nsg13_lv_nmos[vdss]
let tail3 = headroom[3]
let headroom = @n.x3.xmtn.nsg13_lv_nmos[vds] - @n.x3.xmtn.nsg13_lv_nmos[vdss]
let tail3 = min(tail3, headroom[3])
let margin_mv = 1000 * tail1
echo "tail_margin1_mv = $&margin_mv"
let margin_mv = 1000 * tail2
echo "tail_margin2_mv = $&margin_mv"
let margin_mv = 1000 * tail3
echo "tail_margin3_mv = $&margin_mv"
let margin_mv = 1000 * min(tail1, min(tail2, tail3))
echo "tail_margin_mv = $&margin_mv"

* ---- bleed headroom at full scale -------------------------------------------
* The model reports V_SD and V_SDSAT of the PMOS as positive numbers.
let margin = 1
let headroom = @n.x3.xmbp.nsg13_lv_pmos[vds] - @n.x3.xmbp.nsg13_lv_pmos[vdss]
let margin = min(margin, min(headroom[0], headroom[6]))
let headroom = @n.x3.xmbn.nsg13_lv_pmos[vds] - @n.x3.xmbn.nsg13_lv_pmos[vdss]
let margin = min(margin, min(headroom[0], headroom[6]))
let margin_mv = 1000 * margin
echo "bleed_margin_mv = $&margin_mv"

.endc
.end
