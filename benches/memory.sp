memory: stage 1 residue after a previous conversion at +FS and at -FS, same present input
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
VIP vips 0 PWL(0 {vcm} 0.2n {vcm} 0.3n {vcm} 12.7n {vcm} 12.8n {vcm} 25.2n {vcm} 25.3n {vcm} 37.7n {vcm} 37.8n {vcm} 50.2n {vcm} 50.3n {vcm+0.95*r1/2} 62.7n {vcm+0.95*r1/2} 62.8n {vcm+0.125*r1/2} 75.2n {vcm+0.125*r1/2} 75.3n {vcm+-0.95*r1/2} 87.7n {vcm+-0.95*r1/2} 87.8n {vcm+0.125*r1/2})
VIN vins 0 PWL(0 {vcm} 0.2n {vcm} 0.3n {vcm} 12.7n {vcm} 12.8n {vcm} 25.2n {vcm} 25.3n {vcm} 37.7n {vcm} 37.8n {vcm} 50.2n {vcm} 50.3n {vcm-0.95*r1/2} 62.7n {vcm-0.95*r1/2} 62.8n {vcm-0.125*r1/2} 75.2n {vcm-0.125*r1/2} 75.3n {vcm--0.95*r1/2} 87.7n {vcm--0.95*r1/2} 87.8n {vcm-0.125*r1/2})
RSP vips vip 500
RSN vins vin 500
CPP vip 0 100f
CPN vin 0 100f

* decisions at hold start + 1.5 ns
VDAP dap 0 PWL(0 0 57.75n 0 57.8n {vdd} 62.25n {vdd} 62.3n 0)
VDAN dan 0 PWL(0 0 82.75n 0 82.8n {vdd} 87.25n {vdd} 87.3n 0)

XDUT vip vin vop von dap dan ps ph pr vg vbp vbn vb vdd 0 stage1_residue

* stage-2 load: 2 C_u MIM a side plus 10 fF
XL1P vop 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL2P vop 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL1N von 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL2N von 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
CLP vop 0 10f
CLN von 0 10f

* level-shift capacitors start near their final charge
.ic v(xdut.gp)={0.55*vdd+0.64} v(xdut.gn)={0.55*vdd+0.64} v(xdut.pgp)={0.127+(vdd-1.8)*2.9} v(xdut.pgn)={0.127+(vdd-1.8)*2.9}

.tran 20p 100n
.save v(vop) v(von)

.control
set num_threads=1
run
let vd = v(vop) - v(von)
meas tran rprev1 find vd at=62.2n
meas tran rx1 find vd at=74.7n
meas tran rprev2 find vd at=87.2n
meas tran rx2 find vd at=99.7n
let eps_pct = 100*abs((rx1 - rx2)/(rprev1 - rprev2))
let prev_step = rprev1 - rprev2
echo prev_residue_step_v = $&prev_step
echo eps_pct = $&eps_pct
.endc
.end
