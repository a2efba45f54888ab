memory: stage 1 residue after a previous conversion at +FS and at -FS, same present input, real bias generator, stage-2 copy as load
.param vcm={0.55*vdd} r1={0.1755*vdd} r2={0.975*r1}

VDD vdd 0 {vdd}

* bias from the real ladder and bias generator
XLAD vdd 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder
XBIAS vdd 0 vcm vg vbp vbn vb bias_gen

* clocks, 80 MS/s, 50 ps edges; the stage under test samples in ps, its load stage in ph
VPS ps 0 PULSE(0 {vdd} 0 50p 50p 5.95n 12.5n)
VPH ph 0 PULSE(0 {vdd} 6.25n 50p 50p 5.95n 12.5n)
VPR pr 0 PULSE(0 {vdd} 0 50p 50p 0.45n 12.5n)
VPR2 pr2 0 PULSE(0 {vdd} 6.25n 50p 50p 0.45n 12.5n)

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

* load: a copy of the next stage at code 0 with its own load, and two comparator inputs
XS2 vop von l2p l2n 0 0 ph ps pr2 vg vbp vbn vb vdd 0 residue_stage scale=0.975
CC2P vop 0 10f $ two comparator inputs
CC2N von 0 10f
XL2P l2p 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 $ 2 C_u
XL2N l2n 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7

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
