bias generator and vcm buffer start-up from a 10 us supply ramp, then the vcm pin and vb under load
.param tramp=10u

* supply ramp through 1 ohm
VDD vdds 0 PWL(0 0 {tramp} {vdd})
RVDD vdds vdd 1
VDDL vdds vddl 0
XL vddl 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder
VDDB vdds vddb 0
XB vddb 0 vcm vg vbp vbn vb bias_gen

* vcm pin: nothing until 20 us, 10 uA drawn to 24 us, 10 uA pushed in to 28 us
ILOAD vcm 0 PWL(0 0 20u 0 20.1u 10u 24u 10u 24.1u -10u 28u -10u 28.1u 0)
CPIN vcm 0 1p

* vb load from 28 us, as the stacks give it: 2 pF charged to vdd in ps and shared with vb in ph pushes about
* 35 uA into vb, the charge that the fourteen C_b0 bottoms of the seven stages return each hold
* the share switch is a pmos as in the stages: an nmos barely conducts at vb, 0.17 V under its gate
VPHB phb 0 PULSE({vdd} 0 28u 100p 100p 5.9n 12.5n)
VPSB psb 0 PULSE({vdd} 0 28.00625u 100p 100p 5.9n 12.5n)
VLDVB vbl vb 0
XSW1 vbl phb cl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
XSW2 cl psb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
XCL cl 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32

.control
set num_threads=1
save vdd vcm vg vbp vbn vb cl i(vddb) i(vldvb) i(vddl) xb.sn xb.sp xb.sm xb.mx xb.nx xl.vcmt
tran 1n 32u

* final values, before any load
meas tran vg_v avg v(vg) from=19u to=20u
meas tran vbp_v avg v(vbp) from=19u to=20u
meas tran vbn_v avg v(vbn) from=19u to=20u
meas tran vb_v avg v(vb) from=19u to=20u
meas tran vcm_v avg v(vcm) from=19u to=20u
meas tran vcmt_v avg v(xl.vcmt) from=19u to=20u
meas tran vdd_v avg v(vdd) from=19u to=20u
meas tran sn_v avg v(xb.sn) from=19u to=20u
meas tran sp_v avg v(xb.sp) from=19u to=20u
meas tran sm_v avg v(xb.sm) from=19u to=20u
meas tran mx_v avg v(xb.mx) from=19u to=20u
meas tran nx_v avg v(xb.nx) from=19u to=20u
meas tran ib avg i(vddb) from=19u to=20u
meas tran il avg i(vddl) from=19u to=20u
let vbatt_v = vbp_v - vbn_v

* start-up: the last time that vg, V_batt, vb or vcm is more than 1% off its final value, from the end of the ramp
let window = time le 20e-6
let off_vg = (abs(v(vg) - vg_v)) gt (0.01*abs(vg_v))
let off_vbatt = (abs(v(vbp) - v(vbn) - vbatt_v)) gt (0.01*abs(vbatt_v))
let off_vb = (abs(v(vb) - vb_v)) gt (0.01*abs(vb_v))
let off_vcm = (abs(v(vcm) - vcm_v)) gt (0.01*abs(vcm_v))
let last_vg_us = vecmax(time*off_vg*window)*1e6 - 10
let last_vbatt_us = vecmax(time*off_vbatt*window)*1e6 - 10
let last_vb_us = vecmax(time*off_vb*window)*1e6 - 10
let last_vcm_us = vecmax(time*off_vcm*window)*1e6 - 10
let startup_us = 0
if last_vg_us gt startup_us
  let startup_us = last_vg_us
end
if last_vbatt_us gt startup_us
  let startup_us = last_vbatt_us
end
if last_vb_us gt startup_us
  let startup_us = last_vb_us
end
if last_vcm_us gt startup_us
  let startup_us = last_vcm_us
end

* a final value counts only from a running core with every loop in regulation
let current_ua = ib*1e6
let replica_n_error_mv = (sn_v - vcm_v)*1e3
let replica_p_error_mv = (sp_v - sm_v)*1e3
let vb_error_mv = (mx_v - nx_v)*1e3*0.475/0.25
let vcm_error_mv = (vcm_v - vcmt_v)*1e3
let running = 1
if current_ua lt 20
  let running = 0
end
if abs(replica_n_error_mv) gt 10
  let running = 0
end
if abs(replica_p_error_mv) gt 10
  let running = 0
end
if abs(vb_error_mv) gt 20
  let running = 0
end
if abs(vcm_error_mv) gt 10
  let running = 0
end
if running eq 0
  echo "not started: the core or a loop is out of regulation at 20 us"
  let startup_us = 1000
end
echo "running = $&running"
echo "last_vg_us = $&last_vg_us"
echo "last_vbatt_us = $&last_vbatt_us"
echo "last_vb_us = $&last_vb_us"
echo "last_vcm_us = $&last_vcm_us"
echo "startup_us = $&startup_us"

echo "vg_v = $&vg_v"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
echo "vbatt_v = $&vbatt_v"
echo "vb_v = $&vb_v"
echo "vcm_v = $&vcm_v"
echo "current_ua = $&current_ua"
echo "replica_n_error_mv = $&replica_n_error_mv"
echo "replica_p_error_mv = $&replica_p_error_mv"
echo "vb_error_mv = $&vb_error_mv"
echo "vcm_error_mv = $&vcm_error_mv"
let ladder_ua = il*1e6
let power_uw = (current_ua + ladder_ua)*vdd_v
echo "ladder_ua = $&ladder_ua"
echo "power_uw = $&power_uw"

* vcm pin with 10 uA drawn and pushed
meas tran vcm_drawn_v avg v(vcm) from=23u to=24u
meas tran vcm_pushed_v avg v(vcm) from=27u to=28u
let vcm_shift_drawn_mv = (vcm_drawn_v - vcm_v)*1e3
let vcm_shift_pushed_mv = (vcm_pushed_v - vcm_v)*1e3
echo "vcm_shift_drawn_mv = $&vcm_shift_drawn_mv"
echo "vcm_shift_pushed_mv = $&vcm_shift_pushed_mv"

* vb under the stacks' load
meas tran vb_loaded_v avg v(vb) from=31u to=32u
meas tran vbmin min v(vb) from=31u to=32u
let vb_droop_mv = (vb_loaded_v - vbmin)*1e3
let vb_shift_mv = (vb_loaded_v - vb_v)*1e3
echo "vb_droop_mv = $&vb_droop_mv"
echo "vb_shift_mv = $&vb_shift_mv"
meas tran iload_vb avg i(vldvb) from=31u to=32u
let vb_load_ua = iload_vb*1e6
echo "vb_load_ua = $&vb_load_ua"
.endc
.end
