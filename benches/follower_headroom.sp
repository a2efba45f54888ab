follower_headroom: followers of stages 1, 2 and 7 over +-0.15 V a side at the output, code 0, real bias generator, next stages as loads
.param vcm={0.55*vdd} a={0.3/1.70/2}

VDD vdd 0 {vdd}

* bias from the real ladder and bias generator
XLAD vdd 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder
XBIAS vdd 0 vcm vg vbp vbn vb bias_gen

* clocks, 80 MS/s, 50 ps edges; the stages under test sample in ps, their loads in ph
VPS ps 0 PULSE(0 {vdd} 0 50p 50p 5.95n 12.5n)
VPH ph 0 PULSE(0 {vdd} 6.25n 50p 50p 5.95n 12.5n)
VPR pr 0 PULSE(0 {vdd} 0 50p 50p 0.45n 12.5n)
VPR2 pr2 0 PULSE(0 {vdd} 6.25n 50p 50p 0.45n 12.5n)

* inputs: ten conversions at 0, then +a, -a, 0, +a, -a a side (a = 0.15 V a side at the output over G = 1.70)
VIP1 vips1 0 PWL(0 {vcm} 125.2n {vcm} 125.3n {vcm+a} 137.7n {vcm+a} 137.8n {vcm-a} 150.2n {vcm-a} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm+a} 175.2n {vcm+a} 175.3n {vcm-a})
VIN1 vins1 0 PWL(0 {vcm} 125.2n {vcm} 125.3n {vcm-a} 137.7n {vcm-a} 137.8n {vcm+a} 150.2n {vcm+a} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm-a} 175.2n {vcm-a} 175.3n {vcm+a})
VIP2 vips2 0 PWL(0 {vcm} 125.2n {vcm} 125.3n {vcm+a} 137.7n {vcm+a} 137.8n {vcm-a} 150.2n {vcm-a} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm+a} 175.2n {vcm+a} 175.3n {vcm-a})
VIN2 vins2 0 PWL(0 {vcm} 125.2n {vcm} 125.3n {vcm-a} 137.7n {vcm-a} 137.8n {vcm+a} 150.2n {vcm+a} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm-a} 175.2n {vcm-a} 175.3n {vcm+a})
VIP7 vips7 0 PWL(0 {vcm} 125.2n {vcm} 125.3n {vcm+a} 137.7n {vcm+a} 137.8n {vcm-a} 150.2n {vcm-a} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm+a} 175.2n {vcm+a} 175.3n {vcm-a})
VIN7 vins7 0 PWL(0 {vcm} 125.2n {vcm} 125.3n {vcm-a} 137.7n {vcm-a} 137.8n {vcm+a} 150.2n {vcm+a} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm-a} 175.2n {vcm-a} 175.3n {vcm+a})

* code held at 0
VDAP dap 0 0
VDAN dan 0 0

* stage 1 from the pin: 500 ohm a side, 100 fF pin
RS1P vips1 vip1 500
RS1N vins1 vin1 500
CP1P vip1 0 100f
CP1N vin1 0 100f
X1 vip1 vin1 vop1 von1 dap dan ps ph pr vg vbp vbn vb vdd 0 stage1_residue

* stages 2 and 7 from a source like the previous follower
RS2P vips2 vip2 800
RS2N vins2 vin2 800
X2 vip2 vin2 vop2 von2 dap dan ps ph pr vg vbp vbn vb vdd 0 residue_stage scale=0.975
RS7P vips7 vip7 800
RS7N vins7 vin7 800
X7 vip7 vin7 vop7 von7 dap dan ps ph pr vg vbp vbn vb vdd 0 residue_stage scale={pow(0.975,6)}

* load: a copy of the next stage at code 0 with its own load, and two comparator inputs
XS1 vop1 von1 l1p l1n 0 0 ph ps pr2 vg vbp vbn vb vdd 0 residue_stage scale=0.975
CC1P vop1 0 10f $ two comparator inputs
CC1N von1 0 10f
XL1P l1p 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 $ 2 C_u
XL1N l1n 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7

* load: a copy of the next stage at code 0 with its own load, and two comparator inputs
XS2 vop2 von2 l2p l2n 0 0 ph ps pr2 vg vbp vbn vb vdd 0 residue_stage scale=0.950625
CC2P vop2 0 10f $ two comparator inputs
CC2N von2 0 10f
XL2P l2p 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 $ 2 C_u
XL2N l2n 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7

* stage 7 drives the flash: seven comparator inputs, estimate
CF7P vop7 0 40f
CF7N von7 0 40f

* level-shift and flying capacitors start at their final charge: vg and V_batt = vbp - vbn from an operating point of
* this deck at its own corner (set by alterparam before the transient); a V_batt fitted at tt started ss_hot 0.28 V high
.param vgi=1.645 vbi=1.502
.ic v(x1.gp)={vgi} v(x1.gn)={vgi} v(x1.pgp)={vgi-vbi} v(x1.pgn)={vgi-vbi} v(x1.fpp)={vdd} v(x1.fpn)={vdd} v(x1.fnp)={vdd-vbi} v(x1.fnn)={vdd-vbi}
.ic v(x2.gp)={vgi} v(x2.gn)={vgi} v(x2.pgp)={vgi-vbi} v(x2.pgn)={vgi-vbi} v(x2.fpp)={vdd} v(x2.fpn)={vdd} v(x2.fnp)={vdd-vbi} v(x2.fnn)={vdd-vbi}
.ic v(x7.gp)={vgi} v(x7.gn)={vgi} v(x7.pgp)={vgi-vbi} v(x7.pgn)={vgi-vbi} v(x7.fpp)={vdd} v(x7.fpn)={vdd} v(x7.fnp)={vdd-vbi} v(x7.fnn)={vdd-vbi}
.ic v(xs1.gp)={vgi} v(xs1.gn)={vgi} v(xs1.pgp)={vgi-vbi} v(xs1.pgn)={vgi-vbi} v(xs1.fpp)={vdd} v(xs1.fpn)={vdd} v(xs1.fnp)={vdd-vbi} v(xs1.fnn)={vdd-vbi}
.ic v(xs2.gp)={vgi} v(xs2.gn)={vgi} v(xs2.pgp)={vgi-vbi} v(xs2.pgn)={vgi-vbi} v(xs2.fpp)={vdd} v(xs2.fpn)={vdd} v(xs2.fnp)={vdd-vbi} v(xs2.fnn)={vdd-vbi}

.tran 20p 187.5n
.save v(vdd) v(vg) v(vbp) v(vbn) v(vop1) v(von1) v(vop2) v(von2) v(vop7) v(von7)
+ v(x1.gp) v(x1.gn) v(x1.pgp) v(x1.pgn) v(x2.gp) v(x2.gn) v(x2.pgp) v(x2.pgn) v(x7.gp) v(x7.gn) v(x7.pgp) v(x7.pgn)
+ @m.x1.xmfnp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.x1.xmfnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x1.xmfpp.msky130_fd_pr__pfet_01v8[vdsat] @m.x1.xmfpn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x2.xmfnp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.x2.xmfnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x2.xmfpp.msky130_fd_pr__pfet_01v8[vdsat] @m.x2.xmfpn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x7.xmfnp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.x7.xmfnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x7.xmfpp.msky130_fd_pr__pfet_01v8[vdsat] @m.x7.xmfpn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmfnp.msky130_fd_pr__nfet_01v8_lvt[id] @m.x2.xmfnp.msky130_fd_pr__nfet_01v8_lvt[id] @m.x7.xmfnp.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbias.xmrn.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
op
let start_vg_v = v(vg)
let start_vbatt_v = v(vbp) - v(vbn)
echo start_vg_v = $&start_vg_v
echo start_vbatt_v = $&start_vbatt_v
alterparam vgi = $&start_vg_v
alterparam vbi = $&start_vbatt_v
reset
run
let vdda = v(vdd)[0]
* settled part of each full-swing hold: 2 ns after hold start to its end, conversions 10, 11, 13, 14
let win = (time ge 133.75n)*(time le 137.2n) + (time ge 146.25n)*(time le 149.7n) + (time ge 171.25n)*(time le 174.7n) + (time ge 183.75n)*(time le 187.2n)
let off = (1 - win)*10
* V_DS - V_DSAT with V_DSAT from the model (BSIM4 vdsat), NMOS drain on vdda, PMOS drain on vssa
let hn1 = 10
let tmp = vecmin(vdda - v(vop1) - abs(@m.x1.xmfnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + off)
if tmp lt hn1
  let hn1 = tmp
end
let tmp = vecmin(vdda - v(von1) - abs(@m.x1.xmfnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + off)
if tmp lt hn1
  let hn1 = tmp
end
let hp1 = 10
let tmp = vecmin(v(vop1) - abs(@m.x1.xmfpp.msky130_fd_pr__pfet_01v8[vdsat]) + off)
if tmp lt hp1
  let hp1 = tmp
end
let tmp = vecmin(v(von1) - abs(@m.x1.xmfpn.msky130_fd_pr__pfet_01v8[vdsat]) + off)
if tmp lt hp1
  let hp1 = tmp
end
let vdsmin_n1_mv = hn1*1e3
let vdsmin_p1_mv = hp1*1e3
echo vdsmin_n1_mv = $&vdsmin_n1_mv
echo vdsmin_p1_mv = $&vdsmin_p1_mv
let hn2 = 10
let tmp = vecmin(vdda - v(vop2) - abs(@m.x2.xmfnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + off)
if tmp lt hn2
  let hn2 = tmp
end
let tmp = vecmin(vdda - v(von2) - abs(@m.x2.xmfnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + off)
if tmp lt hn2
  let hn2 = tmp
end
let hp2 = 10
let tmp = vecmin(v(vop2) - abs(@m.x2.xmfpp.msky130_fd_pr__pfet_01v8[vdsat]) + off)
if tmp lt hp2
  let hp2 = tmp
end
let tmp = vecmin(v(von2) - abs(@m.x2.xmfpn.msky130_fd_pr__pfet_01v8[vdsat]) + off)
if tmp lt hp2
  let hp2 = tmp
end
let vdsmin_n2_mv = hn2*1e3
let vdsmin_p2_mv = hp2*1e3
echo vdsmin_n2_mv = $&vdsmin_n2_mv
echo vdsmin_p2_mv = $&vdsmin_p2_mv
let hn7 = 10
let tmp = vecmin(vdda - v(vop7) - abs(@m.x7.xmfnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + off)
if tmp lt hn7
  let hn7 = tmp
end
let tmp = vecmin(vdda - v(von7) - abs(@m.x7.xmfnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]) + off)
if tmp lt hn7
  let hn7 = tmp
end
let hp7 = 10
let tmp = vecmin(v(vop7) - abs(@m.x7.xmfpp.msky130_fd_pr__pfet_01v8[vdsat]) + off)
if tmp lt hp7
  let hp7 = tmp
end
let tmp = vecmin(v(von7) - abs(@m.x7.xmfpn.msky130_fd_pr__pfet_01v8[vdsat]) + off)
if tmp lt hp7
  let hp7 = tmp
end
let vdsmin_n7_mv = hn7*1e3
let vdsmin_p7_mv = hp7*1e3
echo vdsmin_n7_mv = $&vdsmin_n7_mv
echo vdsmin_p7_mv = $&vdsmin_p7_mv
let hall = 10
let tmp = hn1
if tmp lt hall
  let hall = tmp
end
let tmp = hp1
if tmp lt hall
  let hall = tmp
end
let tmp = hn2
if tmp lt hall
  let hall = tmp
end
let tmp = hp2
if tmp lt hall
  let hall = tmp
end
let tmp = hn7
if tmp lt hall
  let hall = tmp
end
let tmp = hp7
if tmp lt hall
  let hall = tmp
end
let vds_margin_mv = hall*1e3
echo vds_margin_mv = $&vds_margin_mv

* output swing reached, a side, stage 1
meas tran op10 find v(vop1) at=137.2n
meas tran on10 find v(von1) at=137.2n
let swing1_v = (op10 - on10)/2
echo swing1_v = $&swing1_v

* gate levels over the swing conversions, hold-start transients included: NMOS gate over vdda, PMOS gate under vssa
let late = time ge 125n
let gn_min_neg = 10
let tmp = vecmin(vdda - v(x1.gp) + (1 - late)*10)
if tmp lt gn_min_neg
  let gn_min_neg = tmp
end
let tmp = vecmin(vdda - v(x1.gn) + (1 - late)*10)
if tmp lt gn_min_neg
  let gn_min_neg = tmp
end
let tmp = vecmin(vdda - v(x2.gp) + (1 - late)*10)
if tmp lt gn_min_neg
  let gn_min_neg = tmp
end
let tmp = vecmin(vdda - v(x2.gn) + (1 - late)*10)
if tmp lt gn_min_neg
  let gn_min_neg = tmp
end
let tmp = vecmin(vdda - v(x7.gp) + (1 - late)*10)
if tmp lt gn_min_neg
  let gn_min_neg = tmp
end
let tmp = vecmin(vdda - v(x7.gn) + (1 - late)*10)
if tmp lt gn_min_neg
  let gn_min_neg = tmp
end
let ngate_over_vdda_mv = -1e3*gn_min_neg
let pg_min = 10
let tmp = vecmin(v(x1.pgp) + (1 - late)*10)
if tmp lt pg_min
  let pg_min = tmp
end
let tmp = vecmin(v(x1.pgn) + (1 - late)*10)
if tmp lt pg_min
  let pg_min = tmp
end
let tmp = vecmin(v(x2.pgp) + (1 - late)*10)
if tmp lt pg_min
  let pg_min = tmp
end
let tmp = vecmin(v(x2.pgn) + (1 - late)*10)
if tmp lt pg_min
  let pg_min = tmp
end
let tmp = vecmin(v(x7.pgp) + (1 - late)*10)
if tmp lt pg_min
  let pg_min = tmp
end
let tmp = vecmin(v(x7.pgn) + (1 - late)*10)
if tmp lt pg_min
  let pg_min = tmp
end
let pgate_under_vssa_mv = -1e3*pg_min
echo ngate_over_vdda_mv = $&ngate_over_vdda_mv
echo pgate_under_vssa_mv = $&pgate_under_vssa_mv
let fwd = ngate_over_vdda_mv
if pgate_under_vssa_mv gt fwd
  let fwd = pgate_under_vssa_mv
end
echo junction_forward_mv = $&fwd

* the same over the settled windows only
let gs_min_neg = 10
let tmp = vecmin(vdda - v(x1.gp) + off)
if tmp lt gs_min_neg
  let gs_min_neg = tmp
end
let tmp = vecmin(vdda - v(x1.gn) + off)
if tmp lt gs_min_neg
  let gs_min_neg = tmp
end
let tmp = vecmin(vdda - v(x2.gp) + off)
if tmp lt gs_min_neg
  let gs_min_neg = tmp
end
let tmp = vecmin(vdda - v(x2.gn) + off)
if tmp lt gs_min_neg
  let gs_min_neg = tmp
end
let tmp = vecmin(vdda - v(x7.gp) + off)
if tmp lt gs_min_neg
  let gs_min_neg = tmp
end
let tmp = vecmin(vdda - v(x7.gn) + off)
if tmp lt gs_min_neg
  let gs_min_neg = tmp
end
let ps_min = 10
let tmp = vecmin(v(x1.pgp) + off)
if tmp lt ps_min
  let ps_min = tmp
end
let tmp = vecmin(v(x1.pgn) + off)
if tmp lt ps_min
  let ps_min = tmp
end
let tmp = vecmin(v(x2.pgp) + off)
if tmp lt ps_min
  let ps_min = tmp
end
let tmp = vecmin(v(x2.pgn) + off)
if tmp lt ps_min
  let ps_min = tmp
end
let tmp = vecmin(v(x7.pgp) + off)
if tmp lt ps_min
  let ps_min = tmp
end
let tmp = vecmin(v(x7.pgn) + off)
if tmp lt ps_min
  let ps_min = tmp
end
let ngate_settled_mv = -1e3*gs_min_neg
let pgate_settled_mv = -1e3*ps_min
echo ngate_over_vdda_settled_mv = $&ngate_settled_mv
echo pgate_under_vssa_settled_mv = $&pgate_settled_mv
let fwds = ngate_settled_mv
if pgate_settled_mv gt fwds
  let fwds = pgate_settled_mv
end
echo junction_forward_settled_mv = $&fwds


* hold-phase follower current at code 0, input 0 (conversion 12), against the replica's (NMOS width ratio 8/2)
meas tran ir avg @m.xbias.xmrn.msky130_fd_pr__nfet_01v8_lvt[id] from=160n to=162.2n
meas tran if1 avg @m.x1.xmfnp.msky130_fd_pr__nfet_01v8_lvt[id] from=160n to=162.2n
meas tran if2 avg @m.x2.xmfnp.msky130_fd_pr__nfet_01v8_lvt[id] from=160n to=162.2n
meas tran if7 avg @m.x7.xmfnp.msky130_fd_pr__nfet_01v8_lvt[id] from=160n to=162.2n
let irep1 = if1/(4*ir)
let irep2 = if2/(4*ir)
let irep7 = if7/(4*ir)
echo ifol_over_replica1 = $&irep1
echo ifol_over_replica2 = $&irep2
echo ifol_over_replica7 = $&irep7
let irep_lo = 10
let tmp = irep1
if tmp lt irep_lo
  let irep_lo = tmp
end
let tmp = irep2
if tmp lt irep_lo
  let irep_lo = tmp
end
let tmp = irep7
if tmp lt irep_lo
  let irep_lo = tmp
end
let irep_hi = irep1
if irep2 gt irep_hi
  let irep_hi = irep2
end
if irep7 gt irep_hi
  let irep_hi = irep7
end
echo ifol_over_replica_min = $&irep_lo
echo ifol_over_replica_max = $&irep_hi
let ir_ua = ir*1e6
echo replica_ua = $&ir_ua
.endc
.end
