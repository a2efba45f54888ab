flash trip points on a slow ramp through the stage-7 follower impedance, ladder taps
.param vcm={0.55*vdd} r8={0.1755*vdd*0.975**7}
.param tper=2.5n nstr=1040 t0=10n va=-1.3 vb=1.3
.param t1={t0+nstr*tper} tstep={t1+3*tper+tper/2+0.05n}

* stage-7 follower: 0.8 kohm and its own 400 ff a side; ramp -1.3 to +1.3 r8,
* then a step to -r8 at a strobe's falling edge for settling
VSP sp 0 PWL(0 {vcm+va*r8/2} {t0} {vcm+va*r8/2} {t1} {vcm+vb*r8/2} {tstep} {vcm+vb*r8/2} {tstep+50p} {vcm-0.5*r8})
VSN sn 0 PWL(0 {vcm-va*r8/2} {t0} {vcm-va*r8/2} {t1} {vcm-vb*r8/2} {tstep} {vcm-vb*r8/2} {tstep+50p} {vcm+0.5*r8})
RSP sp inp 800
RSN sn inn 800
CSP inp 0 400f
CSN inn 0 400f

* ladder taps
VDDL vddl 0 {vdd}
XL vddl 0 vcmt r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder

* strobe every 2.5 ns through the ramp, 50 ps edges, clock driver resistance;
* then low 5 ns after the step (stage 7 settling) and one last strobe
VCK1 ck1 0 PULSE(0 {vdd} {tper} 50p 50p {tper/2-50p} {tper} {nstr+t0/tper+3})
VCK2 ck ck1 PULSE(0 {vdd} {tstep+5n-0.05n} 50p 50p {tper/2-50p} 20n)
RCK ck clk 100

VDDF vddf 0 {vdd}
XF inp inn vcmt fp1 fp2 fp3 fn1 fn2 fn3 clk f1 f2 f3 f4 f5 f6 f7 vddf 0 flash3

* logic bridges on the code
CF1 f1 0 10f
CF2 f2 0 10f
CF3 f3 0 10f
CF4 f4 0 10f
CF5 f5 0 10f
CF6 f6 0 10f
CF7 f7 0 10f

.ic v(f1)=0 v(f2)=0 v(f3)=0 v(f4)=0 v(f5)=0 v(f6)=0 v(f7)=0
.save v(sp) v(sn) v(inp) v(inn) v(clk) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(fp3) v(fn3) v(vcmt)
.control
let vd = @vddf[dc]
let r8 = 0.1755*vd*0.975^7
let tper = 2.5e-9
let t0 = 10e-9
let nstr = 1040
let va = -1.3
let vb = 1.3
let t1 = t0 + nstr*tper
let tstep = t1 + 3.5*tper + 0.05e-9
let tstop = tstep + 7e-9
tran 50p $&tstop
let half = vd/2
let slope = (vb - va)*r8/(t1 - t0)
let dstr = slope*tper
let worst = 0
let bubbles = 0
let lost = 0
foreach i 1 2 3 4 5 6 7
  let d = ((v(f{$i}) gt half) + (time gt tstep)) gt 0.5
  let n = length(d)
  let rises = (n-1)*mean((d[1,n-1] - d[0,n-2]) gt 0.5)
  let falls = (n-1)*mean((d[0,n-2] - d[1,n-1]) gt 0.5)
  let bubbles = bubbles + falls + rises - 1
  let thr = ($i - 4)*r8/4
  if rises gt 0.5
    meas tran tc WHEN v(f{$i})=$&half RISE=1
    let k = floor((tc - tper - 0.05e-9)/tper)
    let ts = tper + k*tper + 0.025e-9
    let trip = va*r8 + slope*(ts - t0) - dstr/2
  else
    let trip = vb*r8
    let lost = lost + 1
  end
  let tripmv = 1000*trip
  let errpct = 100*(trip - thr)/(r8/4)
  echo "f{$i}_mv = $&tripmv"
  echo "f{$i}_err_pct = $&errpct"
  if abs(errpct) gt worst
    let worst = abs(errpct)
  end
end
let lsb_mv = 1000*r8/4
let res_pct = 100*dstr/(r8/4)
echo "flash_error_pct = $&worst"
echo "flash_bubbles = $&bubbles"
echo "flash_stuck = $&lost"
echo "ramp_step_pct = $&res_pct"

* settling of the flash input after the step to -r8, to 0.1 %
let band = 0.001*(vb + 1)*r8
let err = abs(v(inp) - v(inn) + r8)
let late = (err gt band)*(time gt tstep)*(time lt (tstep + 4.9e-9))
let tlast = vecmax(time*late)
let settle_ns = (tlast - tstep)*1e9
echo "settle_ns = $&settle_ns"
let ladder_err_pct = 100*(v(fp3)[0] - v(fn3)[0] - 0.75*r8)/(r8/4)
echo "ladder_f7_err_pct = $&ladder_err_pct"
.endc
.end
