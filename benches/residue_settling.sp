residue_settling: stage 1 residue with its comparators, encoder and the real bias generator, stage-2 copy as load
.param vcmi={0.55*vdd} r1={0.1755*vdd}

VDD vdd 0 {vdd}

* bias from the real ladder and bias generator
XLAD vdd 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder
XBIAS vdd 0 vcm vg vbp vbn vb bias_gen

* clocks, 80 MS/s, 50 ps edges; stage 1 samples in ps, stage 2 in ph
VPS ps 0 PULSE(0 {vdd} 0 50p 50p 5.95n 12.5n)
VPH ph 0 PULSE(0 {vdd} 6.25n 50p 50p 5.95n 12.5n)
VPR pr 0 PULSE(0 {vdd} 0 50p 50p 0.45n 12.5n)
VPR2 pr2 0 PULSE(0 {vdd} 6.25n 50p 50p 0.45n 12.5n)

* input: 500 ohm a side, 100 fF pin; conversions with a code past each threshold and 10 mV either side of it
VIP vips 0 PWL(0 {vcmi} 0.2n {vcmi} 0.3n {vcmi} 12.7n {vcmi} 12.8n {vcmi+(0.5*r1+0)/2} 25.2n {vcmi+(0.5*r1+0)/2} 25.3n {vcmi+(-0.5*r1+0)/2} 37.7n {vcmi+(-0.5*r1+0)/2} 37.8n {vcmi} 50.2n {vcmi} 50.3n {vcmi+(0.9*r1+0)/2} 62.7n {vcmi+(0.9*r1+0)/2} 62.8n {vcmi+(-0.9*r1+0)/2} 75.2n {vcmi+(-0.9*r1+0)/2} 75.3n {vcmi+(-0.9*r1+0)/2} 87.7n {vcmi+(-0.9*r1+0)/2} 87.8n {vcmi+(0.25*r1+0.01)/2} 100.2n {vcmi+(0.25*r1+0.01)/2} 100.3n {vcmi+(0.9*r1+0)/2} 112.7n {vcmi+(0.9*r1+0)/2} 112.8n {vcmi+(-0.25*r1+-0.01)/2} 125.2n {vcmi+(-0.25*r1+-0.01)/2} 125.3n {vcmi} 137.7n {vcmi} 137.8n {vcmi+(0.25*r1+-0.01)/2} 150.2n {vcmi+(0.25*r1+-0.01)/2} 150.3n {vcmi+(-0.25*r1+0.01)/2} 162.7n {vcmi+(-0.25*r1+0.01)/2} 162.8n {vcmi+(1*r1+0)/2} 175.2n {vcmi+(1*r1+0)/2} 175.3n {vcmi+(-1*r1+0)/2})
VIN vins 0 PWL(0 {vcmi} 0.2n {vcmi} 0.3n {vcmi} 12.7n {vcmi} 12.8n {vcmi-(0.5*r1+0)/2} 25.2n {vcmi-(0.5*r1+0)/2} 25.3n {vcmi-(-0.5*r1+0)/2} 37.7n {vcmi-(-0.5*r1+0)/2} 37.8n {vcmi} 50.2n {vcmi} 50.3n {vcmi-(0.9*r1+0)/2} 62.7n {vcmi-(0.9*r1+0)/2} 62.8n {vcmi-(-0.9*r1+0)/2} 75.2n {vcmi-(-0.9*r1+0)/2} 75.3n {vcmi-(-0.9*r1+0)/2} 87.7n {vcmi-(-0.9*r1+0)/2} 87.8n {vcmi-(0.25*r1+0.01)/2} 100.2n {vcmi-(0.25*r1+0.01)/2} 100.3n {vcmi-(0.9*r1+0)/2} 112.7n {vcmi-(0.9*r1+0)/2} 112.8n {vcmi-(-0.25*r1+-0.01)/2} 125.2n {vcmi-(-0.25*r1+-0.01)/2} 125.3n {vcmi} 137.7n {vcmi} 137.8n {vcmi-(0.25*r1+-0.01)/2} 150.2n {vcmi-(0.25*r1+-0.01)/2} 150.3n {vcmi-(-0.25*r1+0.01)/2} 162.7n {vcmi-(-0.25*r1+0.01)/2} 162.8n {vcmi-(1*r1+0)/2} 175.2n {vcmi-(1*r1+0)/2} 175.3n {vcmi-(-1*r1+0)/2})
RSP vips vip 500
RSN vins vin 500
CPP vip 0 100f
CPN vin 0 100f

* stage-1 comparators and encoder: the strobe rises as ps falls, so the decision is counted
VS1 s1 0 PULSE(0 {vdd} 6.0n 50p 50p 6.4n 12.5n)
XUP vip vin r1p r1n s1 upp upn upq upqb vdd 0 comparator
XLO vip vin r1n r1p s1 lop lon loq loqb vdd 0 comparator
XENC upp lon upq loqb ph dp dm dap dan vdd 0 stage_encoder
CDP dp 0 10f $ logic bridge
CDM dm 0 10f

* the stage's own supply through a 0 V source, read the same way on the schematic and on an
* extracted cell: mid-sampling its two followers are its only static path (47.06 uA a follower
* from the supply against 47.02 uA from the devices at tt); in hold it carries more than theirs
VIDUT vdd vdd_dut 0
XDUT vip vin vop von dap dan ps ph pr vg vbp vbn vb vdd_dut 0 stage1_residue

* stage-2 load: a copy of the next stage, code 0, with its own load and comparator inputs
XS2 vop von l2p l2n 0 0 ph ps pr2 vg vbp vbn vb vdd 0 residue_stage scale=0.975
CC2P vop 0 10f $ two comparator inputs
CC2N von 0 10f
XL2P l2p 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 $ 2 C_u
XL2N l2n 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7

.tran 20p 187.5n
.save v(vop) v(von) v(vdd) v(vcm) v(vg) v(vb) v(vbp) v(vbn) i(vidut) v(xdut.t) v(xdut.gkp) v(xdut.gkn) v(ps)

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

* code-0 hold level against the ladder's vcm, and the stage's supply current, conversion 10 (input 0)
meas tran vcmv avg v(vcm) from=130n to=137n
meas tran vop10 find v(vop) at=137.2n
meas tran von10 find v(von) at=137.2n
let hold_cm_mv = ((vop10 + von10)/2 - vcmv)*1e3
echo hold_cm_mv = $&hold_cm_mv
let ifol = i(vidut)
meas tran ihold avg ifol from=136.7n to=137.2n
meas tran isamp avg ifol from=130.5n to=131n
let iq_ua = isamp/2*1e6
echo iq_ua = $&iq_ua
let ihold_supply_ua = ihold*1e6
echo ihold_supply_ua = $&ihold_supply_ua
meas tran samp_cm avg v(vop) from=130.5n to=131n
let samp_cm_mv = (samp_cm - vcmv)*1e3
echo samp_cm_mv = $&samp_cm_mv
meas tran tmid avg v(xdut.t) from=129n to=131n
let t_minus_vcm_mv = (tmid - vcmv)*1e3
echo t_minus_vcm_mv = $&t_minus_vcm_mv

meas tran vg_v avg v(vg) from=130n to=137n
meas tran vbp_v avg v(vbp) from=130n to=137n
meas tran vbn_v avg v(vbn) from=130n to=137n
meas tran vb_v avg v(vb) from=130n to=137n

* sampling instant: the ties open when their gate falls to t + 0.7 V (V_T with the body at 1 V below the source),
* counted from the 50% point of the ps falling edge of conversion 10
let vovp = v(xdut.gkp) - v(xdut.t)
let vovn = v(xdut.gkn) - v(xdut.t)
meas tran tsp when vovp=0.7 fall=1 from=130.5n
meas tran tsn when vovn=0.7 fall=1 from=130.5n
meas tran tps when v(ps)=0.5*v(vdd)[0] fall=1 from=130.5n
let samp_delay_ns = ((tsp + tsn)/2 - tps)*1e9
echo samp_delay_ns = $&samp_delay_ns

* gain from two code-0 inputs, conversions 11 and 12
meas tran vd11 find vd at=149.7n
meas tran vd12 find vd at=162.2n
let gain = (vd11 - vd12)/(2*(0.25*0.1755*v(vdd)[0] - 0.01))
echo gain = $&gain
.endc
.end
