residue_hd3: stage 1 residue linearity, code 0, +-0.15 V a side at the residue, 64-point coherent sine
.param vcm={0.55*vdd} r1={0.1755*vdd}
.param iq=50u dvb=-0.105
.param ain=0.17 fin={3/64/12.5n} phi=20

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

* input: differential sine, 0.17 V peak (0.3 V residue), 500 ohm a side, 100 fF pin
VIP vips 0 SIN({vcm} {ain/2} {fin} 0 0 {phi})
VIN vins 0 SIN({vcm} {-ain/2} {fin} 0 0 {phi})
RSP vips vip 500
RSN vins vin 500
CPP vip 0 100f
CPN vin 0 100f

* code held at 0
VDAP dap 0 0
VDAN dan 0 0

XDUT vip vin vop von dap dan ps ph pr vg vbp vbn vb vdd 0 stage1_residue

* stage-2 load: 2 C_u MIM a side plus 10 fF
XL1P vop 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL2P vop 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL1N von 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL2N von 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
CLP vop 0 10f
CLN von 0 10f

.ic v(xdut.gp)={0.55*vdd+0.64} v(xdut.gn)={0.55*vdd+0.64} v(xdut.pgp)={0.127+(vdd-1.8)*2.9} v(xdut.pgn)={0.127+(vdd-1.8)*2.9}

.tran 20p 850n
.save v(vop) v(von)

.control
set num_threads=1
run
let vd = v(vop) - v(von)
let res = vector(64)
let k = 0
while k < 64
  let tk = (k + 4)*12.5e-9 + 12.2e-9
  meas tran rk find vd at=$&tk
  let res[k] = rk
  let k = k + 1
end
let n = vector(64)
let re3 = mean(res*cos(2*pi*3*n/64))*64
let im3 = mean(res*sin(2*pi*3*n/64))*64
let re9 = mean(res*cos(2*pi*9*n/64))*64
let im9 = mean(res*sin(2*pi*9*n/64))*64
let a1 = sqrt(re3^2 + im3^2)*2/64
let a3 = sqrt(re9^2 + im9^2)*2/64
let hd3_dbc = 20*log10(a3/a1)
let swing_v = a1
echo residue_peak_v = $&swing_v
echo hd3_dbc = $&hd3_dbc
.endc
.end
