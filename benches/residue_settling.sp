residue_settling: stage 1 residue, DAC decision 1.5 ns into hold, stage-2 load
.param vcm={0.55*vdd} r1={0.1755*vdd} r2={0.975*r1}
.param iq=50u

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
.param dvb=-0.105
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

* input: 500 ohm a side, 100 fF pin
VIP vips 0 PWL(0 {vcm} 0.2n {vcm} 0.3n {vcm} 12.7n {vcm} 12.8n {vcm+(0.5*r1+0)/2} 25.2n {vcm+(0.5*r1+0)/2} 25.3n {vcm+(-0.5*r1+0)/2} 37.7n {vcm+(-0.5*r1+0)/2} 37.8n {vcm} 50.2n {vcm} 50.3n {vcm+(0.9*r1+0)/2} 62.7n {vcm+(0.9*r1+0)/2} 62.8n {vcm+(-0.9*r1+0)/2} 75.2n {vcm+(-0.9*r1+0)/2} 75.3n {vcm+(-0.9*r1+0)/2} 87.7n {vcm+(-0.9*r1+0)/2} 87.8n {vcm+(0.25*r1+0.01)/2} 100.2n {vcm+(0.25*r1+0.01)/2} 100.3n {vcm+(0.9*r1+0)/2} 112.7n {vcm+(0.9*r1+0)/2} 112.8n {vcm+(-0.25*r1-0.01)/2} 125.2n {vcm+(-0.25*r1-0.01)/2} 125.3n {vcm} 137.7n {vcm} 137.8n {vcm+(0.25*r1-0.01)/2} 150.2n {vcm+(0.25*r1-0.01)/2} 150.3n {vcm+(-0.25*r1+0.01)/2} 162.7n {vcm+(-0.25*r1+0.01)/2} 162.8n {vcm+(1*r1+0)/2} 175.2n {vcm+(1*r1+0)/2} 175.3n {vcm+(-1*r1+0)/2})
VIN vins 0 PWL(0 {vcm} 0.2n {vcm} 0.3n {vcm} 12.7n {vcm} 12.8n {vcm-(0.5*r1+0)/2} 25.2n {vcm-(0.5*r1+0)/2} 25.3n {vcm-(-0.5*r1+0)/2} 37.7n {vcm-(-0.5*r1+0)/2} 37.8n {vcm} 50.2n {vcm} 50.3n {vcm-(0.9*r1+0)/2} 62.7n {vcm-(0.9*r1+0)/2} 62.8n {vcm-(-0.9*r1+0)/2} 75.2n {vcm-(-0.9*r1+0)/2} 75.3n {vcm-(-0.9*r1+0)/2} 87.7n {vcm-(-0.9*r1+0)/2} 87.8n {vcm-(0.25*r1+0.01)/2} 100.2n {vcm-(0.25*r1+0.01)/2} 100.3n {vcm-(0.9*r1+0)/2} 112.7n {vcm-(0.9*r1+0)/2} 112.8n {vcm-(-0.25*r1-0.01)/2} 125.2n {vcm-(-0.25*r1-0.01)/2} 125.3n {vcm} 137.7n {vcm} 137.8n {vcm-(0.25*r1-0.01)/2} 150.2n {vcm-(0.25*r1-0.01)/2} 150.3n {vcm-(-0.25*r1+0.01)/2} 162.7n {vcm-(-0.25*r1+0.01)/2} 162.8n {vcm-(1*r1+0)/2} 175.2n {vcm-(1*r1+0)/2} 175.3n {vcm-(-1*r1+0)/2})
RSP vips vip 500
RSN vins vin 500
CPP vip 0 100f
CPN vin 0 100f

* decisions at hold start + 1.5 ns
VDAP dap 0 PWL(0 0 20.25n 0 20.3n {vdd} 24.75n {vdd} 24.8n 0 57.75n 0 57.8n {vdd} 62.25n {vdd} 62.3n 0 95.25n 0 95.3n {vdd} 99.75n {vdd} 99.8n 0 107.75n 0 107.8n {vdd} 112.25n {vdd} 112.3n 0 170.25n 0 170.3n {vdd} 174.75n {vdd} 174.8n 0)
VDAN dan 0 PWL(0 0 32.75n 0 32.8n {vdd} 37.25n {vdd} 37.3n 0 70.25n 0 70.3n {vdd} 74.75n {vdd} 74.8n 0 82.75n 0 82.8n {vdd} 87.25n {vdd} 87.3n 0 120.25n 0 120.3n {vdd} 124.75n {vdd} 124.8n 0 182.75n 0 182.8n {vdd} 187.25n {vdd} 187.3n 0)

XDUT vip vin vop von dap dan ps ph pr vg vbp vbn vb vdd 0 stage1_residue

* stage-2 load: 2 C_u MIM a side plus 10 fF
XL1P vop 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL2P vop 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL1N von 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL2N von 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
CLP vop 0 10f
CLN von 0 10f

.tran 5p 187.5n
.save @m.xdut.xmfnp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmfnn.msky130_fd_pr__nfet_01v8_lvt[id] v(vop) v(von) i(VDD) v(vip) v(vin) v(vg) v(vb) v(vbp) v(vbn) v(vdd) v(xdut.gp) v(xdut.pgp) v(xdut.gn) v(xdut.pgn) v(xdut.t)

.control
set num_threads=1
run
let vd = v(vop) - v(von)
let tol = 0.005*2*0.975*0.1755*v(vdd)[0]
let worst = 0
let worstk = 0
let nconv = 15
let k = 6
while k < nconv
  let th = k*12.5e-9 + 6.275e-9
  let te = k*12.5e-9 + 12.2e-9
  meas tran vfin find vd at=$&te
  let late = (time gt th) * (time lt te) * (abs(vd - vfin) gt tol)
  let ts = (vecmax(late*time) - th)*1e9
  if ts < 0
    let ts = 0
  end
  if ts > worst
    let worst = ts
    let worstk = k
  end
  let k = k + 1
end
echo settle_ns = $&worst
echo settle_worst_conversion = $&worstk

* code-0 hold level and follower current, conversion 10 (input 0)
let vcmv = 0.55*v(vdd)[0]
meas tran vop10 find v(vop) at=137.2n
meas tran von10 find v(von) at=137.2n
let hold_cm_mv = ((vop10 + von10)/2 - vcmv)*1e3
echo hold_cm_mv = $&hold_cm_mv
let ifol = @m.xdut.xmfnp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmfnn.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran ihold avg ifol from=136.7n to=137.2n
meas tran isamp avg ifol from=130.5n to=131n
let iratio = ihold/isamp
echo ifollower_ratio = $&iratio
let iq_ua = isamp/2*1e6
echo iq_ua = $&iq_ua

* gain from two code-0 inputs, conversions 11 and 12
meas tran vd11 find vd at=149.7n
meas tran vd12 find vd at=162.2n
let gain = (vd11 - vd12)/(2*(0.25*0.1755*v(vdd)[0] - 0.01))
echo gain = $&gain
.endc
.end
