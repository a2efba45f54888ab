chain_cm: code-0 hold common mode of every stage in the whole converter, inputs at VCM
.param vcmi={0.55*vdd}

* supply and clock as the whole-ADC bench: 80 MS/s, 100 ps edges, 50 ohm
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 0.1
VCLK clk_src 0 PULSE(0 {vdd} 0 100p 100p 6.15n 12.5n)
RCLK clk_src clk 50

* inputs at VCM: 500 ohm, 100 fF pin a side, so every stage converts code 0
VSP sp 0 {vcmi}
VSN sn 0 {vcmi}
RSP sp vinp 500
RSN sn vinn 500
CPP vinp 0 100f
CPN vinn 0 100f

XADC vinp vinn clk vdda 0 vcm dp1 dp2 dp3 dp4 dp5 dp6 dp7 dm1 dm2 dm3 dm4 dm5 dm6 dm7
+ f1 f2 f3 f4 f5 f6 f7 adc
CLDP1 dp1 0 10f $ logic inputs
CLDP2 dp2 0 10f
CLDP3 dp3 0 10f
CLDP4 dp4 0 10f
CLDP5 dp5 0 10f
CLDP6 dp6 0 10f
CLDP7 dp7 0 10f
CLDM1 dm1 0 10f
CLDM2 dm2 0 10f
CLDM3 dm3 0 10f
CLDM4 dm4 0 10f
CLDM5 dm5 0 10f
CLDM6 dm6 0 10f
CLDM7 dm7 0 10f

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/adc.spice

.tran 100p 300n
.save v(vcm) v(xadc.p1) v(xadc.p2) v(xadc.se) v(xadc.a1p) v(xadc.a1n) v(xadc.a2p) v(xadc.a2n)
+ v(xadc.a3p) v(xadc.a3n) v(xadc.a4p) v(xadc.a4n) v(xadc.a5p) v(xadc.a5n) v(xadc.a6p) v(xadc.a6n)
+ v(vdda_src) v(xadc.a7p) v(xadc.a7n) v(xadc.vg) v(xadc.vb) v(xadc.vbn) v(xadc.vbp) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7)
+ v(dm1) v(dm2) v(dm3) v(dm4) v(dm5) v(dm6) v(dm7)

.control
set num_threads=1
run
let half = 0.5*v(vdda_src)[0]
meas tran vcmv avg v(vcm) from=250n to=300n
echo vcm_v = $&vcmv
let vcmerr_mv = (vcmv - 0.55*v(vdda_src)[0])*1e3
echo vcm_pin_err_mv = $&vcmerr_mv
* stage k reads at the end of its hold phase (odd stages hold in p2, even in p1), stage 7 as the flash strobes;
* conversions 17-20 averaged (the flying capacitors halve their error each conversion), conversion 8 for the trend
let cms = vector(7)
let k = 1
while k le 7
  let cmsum = 0
  let n = 17
  while n le 20
    let tn = n*12.5e-9 - 2e-9
    if k eq 7
      meas tran tr when v(xadc.se)=$&half rise=1 from=$&tn
    else
      if k - 2*floor(k/2) eq 1
        meas tran tr when v(xadc.p2)=$&half fall=1 from=$&tn
      else
        meas tran tr when v(xadc.p1)=$&half fall=1 from=$&tn
      end
    end
    let tr = tr - 30e-12
    if k eq 1
      meas tran vp find v(xadc.a1p) at=$&tr
      meas tran vn find v(xadc.a1n) at=$&tr
    end
    if k eq 2
      meas tran vp find v(xadc.a2p) at=$&tr
      meas tran vn find v(xadc.a2n) at=$&tr
    end
    if k eq 3
      meas tran vp find v(xadc.a3p) at=$&tr
      meas tran vn find v(xadc.a3n) at=$&tr
    end
    if k eq 4
      meas tran vp find v(xadc.a4p) at=$&tr
      meas tran vn find v(xadc.a4n) at=$&tr
    end
    if k eq 5
      meas tran vp find v(xadc.a5p) at=$&tr
      meas tran vn find v(xadc.a5n) at=$&tr
    end
    if k eq 6
      meas tran vp find v(xadc.a6p) at=$&tr
      meas tran vn find v(xadc.a6n) at=$&tr
    end
    if k eq 7
      meas tran vp find v(xadc.a7p) at=$&tr
      meas tran vn find v(xadc.a7n) at=$&tr
    end
    let cmsum = cmsum + (vp + vn)/2 - vcmv
    let n = n + 1
  end
  let cms[k-1] = cmsum/4*1e3
  let k = k + 1
end
let holdcm1_mv = cms[0]
echo holdcm1_mv = $&holdcm1_mv
let holdcm2_mv = cms[1]
echo holdcm2_mv = $&holdcm2_mv
let holdcm3_mv = cms[2]
echo holdcm3_mv = $&holdcm3_mv
let holdcm4_mv = cms[3]
echo holdcm4_mv = $&holdcm4_mv
let holdcm5_mv = cms[4]
echo holdcm5_mv = $&holdcm5_mv
let holdcm6_mv = cms[5]
echo holdcm6_mv = $&holdcm6_mv
let holdcm7_mv = cms[6]
echo holdcm7_mv = $&holdcm7_mv
* every stage at code 0 over the read conversions
let dsum = 0
let dpk = v(dp1) + v(dp2) + v(dp3) + v(dp4) + v(dp5) + v(dp6) + v(dp7) + v(dm1) + v(dm2) + v(dm3) + v(dm4) + v(dm5) + v(dm6) + v(dm7)
meas tran dmax max dpk from=200n to=300n
let codes_off = dmax lt half
echo code0_all = $&codes_off
meas tran vg_v avg v(xadc.vg) from=250n to=275n
meas tran vb_v avg v(xadc.vb) from=250n to=275n
meas tran vbn_v avg v(xadc.vbn) from=250n to=275n
.endc
.end
