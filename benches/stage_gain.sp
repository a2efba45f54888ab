stage_gain: gain of stage 1, 2 and 7 between +-R/8 at code 0, and stage 1 DAC steps
.param vcm={0.55*vdd} r1={0.1755*vdd} r2={r1*0.975} r7={r1*pow(0.975,6)}
.param iq=50u dvb=-0.105

VDD vdd 0 {vdd}

* bias: ideal replica loop of the follower at iq, output forced to vcm
VCMR vcmr 0 {vcm}
XRN vdd gr srn srn sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 as=1.16 ad=1.16 ps=9.16 pd=9.16
IRN srn 0 {iq}
ERN gr 0 vcmr srn 1000
XRP 0 gpr srp srp sky130_fd_pr__pfet_01v8 L=0.18 W=32 as=4.64 ad=4.64 ps=34.6 pd=34.6
IRP vdd srp {iq}
ERP gpr 0 vcmr srp 1000
EVG vgs 0 gr 0 1
EBP vbps 0 vol='(vdd + v(gr) - v(gpr))/2'
EBN vbns 0 vol='(vdd - v(gr) + v(gpr))/2'
EVB vbs 0 vol='(v(gr) - 0.09*vdd - 0.18*vcm)/0.82 + dvb'
RVG vgs vg 50
RBP vbps vbp 50
RBN vbns vbn 50
RVB vbs vb 20
CVG vg 0 2p
CBP vbp 0 2p
CBN vbn 0 2p
CVB vb 0 5p

* clocks, 80 MS/s, 50 ps edges
VPS ps 0 PULSE(0 {vdd} 0 50p 50p 5.95n 12.5n)
VPH ph 0 PULSE(0 {vdd} 6.25n 50p 50p 5.95n 12.5n)
VPR pr 0 PULSE(0 {vdd} 0 50p 50p 0.45n 12.5n)

* inputs: +-R/8 at conversions 4 and 5, DAC codes at 7 and 8
VIP1 vips1 0 PWL(0 {vcm} 0.2n {vcm} 0.3n {vcm} 12.7n {vcm} 12.8n {vcm} 25.2n {vcm} 25.3n {vcm} 37.7n {vcm} 37.8n {vcm} 50.2n {vcm} 50.3n {vcm+1*r1/16} 62.7n {vcm+1*r1/16} 62.8n {vcm+-1*r1/16} 75.2n {vcm+-1*r1/16} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm})
VIN1 vins1 0 PWL(0 {vcm} 0.2n {vcm} 0.3n {vcm} 12.7n {vcm} 12.8n {vcm} 25.2n {vcm} 25.3n {vcm} 37.7n {vcm} 37.8n {vcm} 50.2n {vcm} 50.3n {vcm-1*r1/16} 62.7n {vcm-1*r1/16} 62.8n {vcm--1*r1/16} 75.2n {vcm--1*r1/16} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm})
VIP2 vips2 0 PWL(0 {vcm} 0.2n {vcm} 0.3n {vcm} 12.7n {vcm} 12.8n {vcm} 25.2n {vcm} 25.3n {vcm} 37.7n {vcm} 37.8n {vcm} 50.2n {vcm} 50.3n {vcm+1*r2/16} 62.7n {vcm+1*r2/16} 62.8n {vcm+-1*r2/16} 75.2n {vcm+-1*r2/16} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm})
VIN2 vins2 0 PWL(0 {vcm} 0.2n {vcm} 0.3n {vcm} 12.7n {vcm} 12.8n {vcm} 25.2n {vcm} 25.3n {vcm} 37.7n {vcm} 37.8n {vcm} 50.2n {vcm} 50.3n {vcm-1*r2/16} 62.7n {vcm-1*r2/16} 62.8n {vcm--1*r2/16} 75.2n {vcm--1*r2/16} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm})
VIP7 vips7 0 PWL(0 {vcm} 0.2n {vcm} 0.3n {vcm} 12.7n {vcm} 12.8n {vcm} 25.2n {vcm} 25.3n {vcm} 37.7n {vcm} 37.8n {vcm} 50.2n {vcm} 50.3n {vcm+1*r7/16} 62.7n {vcm+1*r7/16} 62.8n {vcm+-1*r7/16} 75.2n {vcm+-1*r7/16} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm})
VIN7 vins7 0 PWL(0 {vcm} 0.2n {vcm} 0.3n {vcm} 12.7n {vcm} 12.8n {vcm} 25.2n {vcm} 25.3n {vcm} 37.7n {vcm} 37.8n {vcm} 50.2n {vcm} 50.3n {vcm-1*r7/16} 62.7n {vcm-1*r7/16} 62.8n {vcm--1*r7/16} 75.2n {vcm--1*r7/16} 75.3n {vcm} 87.7n {vcm} 87.8n {vcm} 100.2n {vcm} 100.3n {vcm})
VDAP dap 0 PWL(0 0 95.25n 0 95.3n {vdd} 99.75n {vdd} 99.8n 0)
VDAN dan 0 PWL(0 0 107.75n 0 107.8n {vdd} 112.25n {vdd} 112.3n 0)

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

* each stage loaded by 2 C_u MIM a side plus 10 fF
XL1P vop1 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL2P vop1 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL1N von1 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL2N von1 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL3P vop2 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL4P vop2 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL3N von2 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL4N von2 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL5P vop7 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL6P vop7 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL5N von7 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL6N von7 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
CL1P vop1 0 10f
CL1N von1 0 10f
CL2P vop2 0 10f
CL2N von2 0 10f
CL7P vop7 0 10f
CL7N von7 0 10f

* level-shift capacitors start near their final charge
.ic v(x1.gp)={0.55*vdd+0.64} v(x1.gn)={0.55*vdd+0.64} v(x1.pgp)={0.127+(vdd-1.8)*2.9} v(x1.pgn)={0.127+(vdd-1.8)*2.9}
.ic v(x2.gp)={0.55*vdd+0.64} v(x2.gn)={0.55*vdd+0.64} v(x2.pgp)={0.127+(vdd-1.8)*2.9} v(x2.pgn)={0.127+(vdd-1.8)*2.9}
.ic v(x7.gp)={0.55*vdd+0.64} v(x7.gn)={0.55*vdd+0.64} v(x7.pgp)={0.127+(vdd-1.8)*2.9} v(x7.pgn)={0.127+(vdd-1.8)*2.9}

.tran 20p 112.5n
.save v(vop1) v(von1) v(vop2) v(von2) v(vop7) v(von7) v(vdd)

.control
set num_threads=1
run
let r1v = 0.1755*v(vdd)[0]
let d1 = v(vop1) - v(von1)
let d2 = v(vop2) - v(von2)
let d7 = v(vop7) - v(von7)
meas tran a1 find d1 at=62.2n
meas tran b1 find d1 at=74.7n
meas tran a2 find d2 at=62.2n
meas tran b2 find d2 at=74.7n
meas tran a7 find d7 at=62.2n
meas tran b7 find d7 at=74.7n
let gain1 = (a1 - b1)/(r1v/4)
let gain2 = (a2 - b2)/(r1v*0.975/4)
let gain7 = (a7 - b7)/(r1v*0.975^6/4)
echo gain1 = $&gain1
echo gain2 = $&gain2
echo gain7 = $&gain7
meas tran z1 find d1 at=87.2n
meas tran p1 find d1 at=99.7n
meas tran m1 find d1 at=112.2n
meas tran z7 find d7 at=87.2n
meas tran p7 find d7 at=99.7n
meas tran m7 find d7 at=112.2n
let dstep_p = z1 - p1
let dstep_m = m1 - z1
let dstep7_p = z7 - p7
let dstep7_m = m7 - z7
echo dstep_p = $&dstep_p
echo dstep_m = $&dstep_m
echo dstep7_p = $&dstep7_p
echo dstep7_m = $&dstep7_m
let dstep_ratio = dstep_p/(0.975*r1v)
echo dstep_over_rr1 = $&dstep_ratio
.endc
.end
