bias generator start-up from a 10 us supply ramp, and step response of its loops
.param tramp=10u

* supply ramp through 1 ohm
VDD vdds 0 PWL(0 0 {tramp} {vdd})
RVDD vdds vdd 1
XL vdd 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder
VDDB vdds vddb 0
XB vddb 0 vcm vg vbp vbn vb bias_gen

* vb load from 36 us, as the stacks give it: 2 pF charged to vdd in ps and shared with vb in ph pushes about
* 35 uA into vb, the charge that the fourteen C_b0 bottoms of the seven stages return each hold
VPH ph 0 PULSE(0 {vdd} 36u 100p 100p 5.9n 12.5n)
VPSB psb 0 PULSE({vdd} 0 36.00625u 100p 100p 5.9n 12.5n)
XSW1 vb ph cl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
XSW2 cl psb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
XCL cl 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* second copy for the loops' step response: vcm steps by 20 mV at 26 us through 1 kohm (vg, vb loops),
* then vdd by 20 mV at 33.5 us (vbn loop, which follows vdd through vbp)
VDD2 vdd2 0 PWL(0 0 {tramp} {vdd} 33.5u {vdd} 33.5001u {vdd+0.02})
VCM2 vcm2s 0 PWL(0 0 {tramp} {0.55*vdd} 26u {0.55*vdd} 26.0001u {0.55*vdd+0.02})
RCM2 vcm2s vcm2 1k
XB2 vdd2 0 vcm2 vg2 vbp2 vbn2 vb2 bias_gen

.control
set num_threads=1
save vdd vcm vg vbp vbn vb vg2 vbn2 vb2 i(vddb) xb.sn xb.sp xb.sm
tran 1n 40u
meas tran vgfin avg v(vg) from=38u to=40u
let bad = abs(v(vg) - vgfin) > 0.01*vgfin
let tbad = time*bad
let startup_us = (vecmax(tbad) - 10e-6)*1e6
if startup_us < 0
  let startup_us = 0
end
echo "startup_us = $&startup_us"
meas tran vg_v avg v(vg) from=38u to=40u
meas tran vbp_v avg v(vbp) from=38u to=40u
meas tran vbn_v avg v(vbn) from=38u to=40u
meas tran vb_v avg v(vb) from=38u to=40u
meas tran vcm_v avg v(vcm) from=38u to=40u
meas tran vdd_v avg v(vdd) from=38u to=40u
meas tran sn_v avg v(xb.sn) from=38u to=40u
meas tran sp_v avg v(xb.sp) from=38u to=40u
meas tran ib avg i(vddb) from=38u to=40u
meas tran vbmin min v(vb) from=38u to=40u
let vbatt_v = vbp_v - vbn_v
let vb_target = (1.0234*vg_v - 0.105*vdd_v - 0.21*vcm_v)/0.79
let vb_error_mv = (vb_v - vb_target)*1e3
let replica_n_error_mv = (sn_v - vcm_v)*1e3
meas tran sm_v avg v(xb.sm) from=38u to=40u
let replica_p_error_mv = (sp_v - sm_v)*1e3
let vb_ripple_mv = (vb_v - vbmin)*1e3
let current_ua = ib*1e6
let power_uw = current_ua*vdd_v
echo "vg_v = $&vg_v"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
echo "vbatt_v = $&vbatt_v"
echo "vb_v = $&vb_v"
echo "vb_error_mv = $&vb_error_mv"
echo "vb_droop_mv = $&vb_ripple_mv"
echo "replica_n_error_mv = $&replica_n_error_mv"
echo "replica_p_error_mv = $&replica_p_error_mv"
echo "current_ua = $&current_ua"
echo "power_uw = $&power_uw"
meas tran g0 avg v(vg2) from=25u to=26u
meas tran g1 avg v(vg2) from=32.5u to=33.5u
meas tran gpk max v(vg2) from=26u to=33.5u
meas tran n0 avg v(vbn2) from=32.5u to=33.5u
meas tran n1 avg v(vbn2) from=39u to=40u
meas tran npk max v(vbn2) from=33.5u to=40u
meas tran b0 avg v(vb2) from=25u to=26u
meas tran b1 avg v(vb2) from=32.5u to=33.5u
meas tran bpk max v(vb2) from=26u to=33.5u
let overshoot_vg_pct = 100*(gpk - g1)/(g1 - g0)
let overshoot_vbn_pct = 100*(npk - n1)/(n1 - n0)
let overshoot_vb_pct = 100*(bpk - b1)/(b1 - b0)
let step_vg_mv = (g1 - g0)*1e3
let step_vbn_mv = (n1 - n0)*1e3
echo "step_vg_mv = $&step_vg_mv"
echo "step_vbn_mv = $&step_vbn_mv"
echo "overshoot_vg_pct = $&overshoot_vg_pct"
echo "overshoot_vbn_pct = $&overshoot_vbn_pct"
echo "overshoot_vb_pct = $&overshoot_vb_pct"
.endc
.end
