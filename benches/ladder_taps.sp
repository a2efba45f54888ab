ladder taps: ratio error, current, vcm under load, kick-back
VDD vdd 0 {vdd}
XL vdd 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder

* second copy: 10 uA drawn from the vcm pin
VDDL vddl 0 {vdd}
XLL vddl 0 vcml l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n l6p l6n l7p l7n lf1 lf2 lf3 lg1 lg2 lg3 ladder
ILOAD vcml 0 10u

* third copy: comparator kick-back, 4 fF of gate-drain overlap swinging the full supply (7 fC) into r1p
VDDK vddk 0 {vdd}
XLK vddk 0 kcm k1p k1n k2p k2n k3p k3n k4p k4n k5p k5n k6p k6n k7p k7n kf1 kf2 kf3 kg1 kg2 kg3 ladder
VKICK kick 0 PULSE(0 {vdd} 20n 100p 100p 20n 60n)
RKICK kick kickr 50
CKICK kickr k1p 4f

.control
set num_threads=1
op
let vd = v(vdd)
let r = 0.975
let r1 = 0.1755
let worst = 0
let wthr = 0
let k = 1
let dk = r1/8
let vp = v(r1p)
foreach tap r1 r2 r3 r4 r5 r6 r7
  let ep = (v({$tap}p) - vd*(0.55 + dk))*1e3
  let en = (v({$tap}n) - vd*(0.55 - dk))*1e3
  if abs(ep) > worst
    let worst = abs(ep)
  end
  if abs(en) > worst
    let worst = abs(en)
  end
  if abs(ep - en) > wthr
    let wthr = abs(ep - en)
  end
  echo "err_{$tap}p_mv = $&ep"
  echo "err_{$tap}n_mv = $&en"
  let dk = dk*r
end
let d8 = dk
foreach j 1 2 3
  let ep = (v(fp$j) - vd*(0.55 + $j*d8))*1e3
  let en = (v(fn$j) - vd*(0.55 - $j*d8))*1e3
  if abs(ep) > worst
    let worst = abs(ep)
  end
  if abs(en) > worst
    let worst = abs(en)
  end
  echo "err_fp{$j}_mv = $&ep"
  echo "err_fn{$j}_mv = $&en"
end
let ecm = (v(vcm) - 0.55*vd)*1e3
if abs(ecm) > worst
  let worst = abs(ecm)
end
echo "err_vcm_mv = $&ecm"
let tap_error_mv = worst
let threshold_error_mv = wthr
let current_ua = -i(vdd)*1e6
let vcm_v = v(vcm)
let vcm_loaded_v = v(vcml)
let vcm_droop_mv = (v(vcm) - v(vcml))*1e3
echo "tap_error_mv = $&tap_error_mv"
echo "threshold_error_mv = $&threshold_error_mv"
echo "current_ua = $&current_ua"
let power_uw = current_ua*vd
echo "power_uw = $&power_uw"
echo "vcm_v = $&vcm_v"
echo "vcm_loaded_v = $&vcm_loaded_v"
echo "vcm_droop_mv = $&vcm_droop_mv"
tran 20p 60n
meas tran base avg v(k1p) from=15n to=19.9n
meas tran peak max v(k1p) from=20n to=40n
let kick_mv = (peak - base)*1e3
echo "kick_mv = $&kick_mv"
.endc
.end
