stage_gain: gain of stage 1, 2 and 7 between +-R/8 at code 0, and DAC steps, real bias generator, next stages as loads
.param vcm={0.55*vdd} r1={0.1755*vdd} r2={r1*0.975} r7={r1*pow(0.975,6)}

VDD vdd 0 {vdd}

* bias from the real ladder and bias generator
XLAD vdd 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder
XBIAS vdd 0 vcm vg vbp vbn vb bias_gen

* clocks, 80 MS/s, 50 ps edges; the stage under test samples in ps, its load stage in ph
VPS ps 0 PULSE(0 {vdd} 0 50p 50p 5.95n 12.5n)
VPH ph 0 PULSE(0 {vdd} 6.25n 50p 50p 5.95n 12.5n)
VPR pr 0 PULSE(0 {vdd} 0 50p 50p 0.45n 12.5n)
VPR2 pr2 0 PULSE(0 {vdd} 6.25n 50p 50p 0.45n 12.5n)

* inputs: +-R/8 at conversions 10 and 11, DAC codes at 13 and 14 (ten conversions for the flying capacitors and bias lines to settle)
VIP1 vips1 0 PWL(0 {vcm} 75.2n {vcm} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm} 112.7n {vcm} 112.8n {vcm} 125.2n {vcm} 125.3n {vcm+1*r1/16} 137.7n {vcm+1*r1/16} 137.8n {vcm+-1*r1/16} 150.2n {vcm+-1*r1/16} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm} 175.2n {vcm} 175.3n {vcm})
VIN1 vins1 0 PWL(0 {vcm} 75.2n {vcm} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm} 112.7n {vcm} 112.8n {vcm} 125.2n {vcm} 125.3n {vcm-1*r1/16} 137.7n {vcm-1*r1/16} 137.8n {vcm--1*r1/16} 150.2n {vcm--1*r1/16} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm} 175.2n {vcm} 175.3n {vcm})
VIP2 vips2 0 PWL(0 {vcm} 75.2n {vcm} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm} 112.7n {vcm} 112.8n {vcm} 125.2n {vcm} 125.3n {vcm+1*r2/16} 137.7n {vcm+1*r2/16} 137.8n {vcm+-1*r2/16} 150.2n {vcm+-1*r2/16} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm} 175.2n {vcm} 175.3n {vcm})
VIN2 vins2 0 PWL(0 {vcm} 75.2n {vcm} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm} 112.7n {vcm} 112.8n {vcm} 125.2n {vcm} 125.3n {vcm-1*r2/16} 137.7n {vcm-1*r2/16} 137.8n {vcm--1*r2/16} 150.2n {vcm--1*r2/16} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm} 175.2n {vcm} 175.3n {vcm})
VIP7 vips7 0 PWL(0 {vcm} 75.2n {vcm} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm} 112.7n {vcm} 112.8n {vcm} 125.2n {vcm} 125.3n {vcm+1*r7/16} 137.7n {vcm+1*r7/16} 137.8n {vcm+-1*r7/16} 150.2n {vcm+-1*r7/16} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm} 175.2n {vcm} 175.3n {vcm})
VIN7 vins7 0 PWL(0 {vcm} 75.2n {vcm} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm} 112.7n {vcm} 112.8n {vcm} 125.2n {vcm} 125.3n {vcm-1*r7/16} 137.7n {vcm-1*r7/16} 137.8n {vcm--1*r7/16} 150.2n {vcm--1*r7/16} 150.3n {vcm} 162.7n {vcm} 162.8n {vcm} 175.2n {vcm} 175.3n {vcm})
VDAP dap 0 PWL(0 0 170.25n 0 170.3n {vdd} 174.75n {vdd} 174.8n 0)
VDAN dan 0 PWL(0 0 182.75n 0 182.8n {vdd} 187.25n {vdd} 187.3n 0)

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
.save v(vop1) v(von1) v(vop2) v(von2) v(vop7) v(von7) v(vdd) v(vcm) v(vg) v(vbp) v(vbn)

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
let r1v = 0.1755*v(vdd)[0]
let d1 = v(vop1) - v(von1)
let d2 = v(vop2) - v(von2)
let d7 = v(vop7) - v(von7)
meas tran a1 find d1 at=137.2n
meas tran b1 find d1 at=149.7n
meas tran a2 find d2 at=137.2n
meas tran b2 find d2 at=149.7n
meas tran a7 find d7 at=137.2n
meas tran b7 find d7 at=149.7n
let gain1 = (a1 - b1)/(r1v/4)
let gain2 = (a2 - b2)/(r1v*0.975/4)
let gain7 = (a7 - b7)/(r1v*0.975^6/4)
echo gain1 = $&gain1
echo gain2 = $&gain2
echo gain7 = $&gain7
meas tran z1 find d1 at=162.2n
meas tran p1 find d1 at=174.7n
meas tran m1 find d1 at=187.2n
meas tran z7 find d7 at=162.2n
meas tran p7 find d7 at=174.7n
meas tran m7 find d7 at=187.2n
let dstep_p = z1 - p1
let dstep_m = m1 - z1
let dstep7_p = z7 - p7
let dstep7_m = m7 - z7
echo dstep_p = $&dstep_p
echo dstep_m = $&dstep_m
echo dstep7_p = $&dstep7_p
echo dstep7_m = $&dstep7_m
let dstep_ratio = dstep_p/(0.975*r1v)
meas tran vcmv avg v(vcm) from=155n to=162n
meas tran c1p find v(vop1) at=162.2n
meas tran c1n find v(von1) at=162.2n
meas tran c2p find v(vop2) at=162.2n
meas tran c2n find v(von2) at=162.2n
meas tran c7p find v(vop7) at=162.2n
meas tran c7n find v(von7) at=162.2n
let hold_cm1_mv = ((c1p + c1n)/2 - vcmv)*1e3
let hold_cm2_mv = ((c2p + c2n)/2 - vcmv)*1e3
let hold_cm7_mv = ((c7p + c7n)/2 - vcmv)*1e3
echo hold_cm1_mv = $&hold_cm1_mv
echo hold_cm2_mv = $&hold_cm2_mv
echo hold_cm7_mv = $&hold_cm7_mv
echo dstep_over_rr1 = $&dstep_ratio
.endc
.end
