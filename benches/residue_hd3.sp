residue_hd3: stage 1 residue linearity with the real bias generator, code 0, +-0.15 V a side at the residue, 64-point coherent sine, stage-2 copy as load
.param vcm={0.55*vdd} r1={0.1755*vdd}
.param ain=0.17 fin={3/64/12.5n} phi=20

VDD vdd 0 {vdd}

* bias from the real ladder and bias generator
XLAD vdd 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder
XBIAS vdd 0 vcm vg vbp vbn vb bias_gen

* clocks, 80 MS/s, 50 ps edges; the stage under test samples in ps, its load stage in ph
VPS ps 0 PULSE(0 {vdd} 0 50p 50p 5.95n 12.5n)
VPH ph 0 PULSE(0 {vdd} 6.25n 50p 50p 5.95n 12.5n)
VPR pr 0 PULSE(0 {vdd} 0 50p 50p 0.45n 12.5n)
VPR2 pr2 0 PULSE(0 {vdd} 6.25n 50p 50p 0.45n 12.5n)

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

* load: a copy of the next stage at code 0 with its own load, and two comparator inputs
XS2 vop von l2p l2n 0 0 ph ps pr2 vg vbp vbn vb vdd 0 residue_stage scale=0.975
CC2P vop 0 10f $ two comparator inputs
CC2N von 0 10f
XL2P l2p 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 $ 2 C_u
XL2N l2n 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7


.tran 40p 850n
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
