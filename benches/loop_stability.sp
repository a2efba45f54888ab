loop gain of the bias generator's three regulation loops and the vcm buffer, Tian's method
.param iload=0
VDD vdd 0 {vdd}
XL vdd 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder
XB vdd 0 vcm vg vbp vbn vb bias_gen

* real loads of the seven stages
* vg: gate nodes and flying-capacitor tops of the four stages sampling at a time
CLVG vg 0 3p
* vbn: the fourteen flying capacitors C_F (two a stage), each on vbp - vbn in hold and across its level-shift
* capacitor C_L' in sampling. Charge balance a cycle (T = 12.5 ns): the share leaves
* V_L[n+1] = (C_L' V_L[n] + C_F V_batt[n])/(C_F + C_L'), and the next hold draws C_F (V_batt - V_L[n+1]) from vbn.
* Averaged, each is C_F + C_L' in series with T C_L'/(C_F (C_F + C_L')), between vbn and vbp, up to about f/10.
* C_L' = C_L (150 fF) + about 40 fF on the PMOS gate node (its 30 fF gate, switch junctions, bottom plate).
* A transient of the seven real stages switching at ss_hot gives the same kick response within 15%.
.param tck=12.5n cf=150f clp=190f nf=14
RLFN vbn lfn {tck*clp/(cf*(cf+clp))/nf}
CLFN lfn vbp {nf*(cf+clp)}
* the route and the fourteen switch junctions
CLVBN vbn 0 0.2p
* vb: the fourteen C_b0 bottoms, 2.1 pF, reset to vdd and shared with vb in each hold: 1 pF on vb and 6.25 kohm to vdd
CLVB vb 0 1p
RLVB vb vdd 6.25k
* vcm pin: pad and the sense divider's input, up to 10 uA drawn
CPIN vcm 0 1p
ILOAD vcm 0 dc {iload}

* current injection at each break (the voltage injection is the stb probe in each cell)
Iivg 0 vg dc 0 ac 0
Iivbn 0 vbn dc 0 ac 0
Iivb 0 vb dc 0 ac 0
Iivcm 0 vcm dc 0 ac 0

.control
set num_threads=1
save all

* regulation error of each loop at its operating point, referred to its output
op
let reg_error_vg_mv = (v(xb.sn) - v(vcm))*1e3
let reg_error_vbn_mv = (v(xb.sp) - v(xb.sm))*1e3
let reg_error_vb_mv = (v(xb.mx) - v(xb.nx))*1e3*0.475/0.25
let reg_error_vcm_mv = (v(vcm) - v(xl.vcmt))*1e3
echo "reg_error_vg_mv = $&reg_error_vg_mv"
echo "reg_error_vbn_mv = $&reg_error_vbn_mv"
echo "reg_error_vb_mv = $&reg_error_vb_mv"
echo "reg_error_vcm_mv = $&reg_error_vcm_mv"
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"

* vb with the stacks idle: its amplifier's output at the other end of its range
alter @rlvb[resistance]=1e12
op
let reg_error_vb_idle_mv = (v(xb.mx) - v(xb.nx))*1e3*0.475/0.25
echo "reg_error_vb_idle_mv = $&reg_error_vb_idle_mv"
alter @rlvb[resistance]=6.25k

* two runs a loop: voltage injected through the probe, then current into the node
* the buffer's loop runs twice, with no load and with 10 uA drawn from the pin
set insts = ( xb xb xb xl xl )
set loops = ( vg vbn vb vcm vcm )
set loads = ( 0 0 0 0 10u )
set k = 1
while $k le 5
  set inst = $insts[$k]
  set loop = $loops[$k]
  set load = $loads[$k]
  set probe = v.{$inst}.vstb{$loop}
  set name = {$loop}_{$k}
  alter @iload[dc]=$load
  alter @{$probe}[acmag]=1
  ac dec 20 10 1g
  set vrun = $curplot
  alter @{$probe}[acmag]=0
  alter @ii{$loop}[acmag]=1
  ac dec 20 10 1g
  alter @ii{$loop}[acmag]=0
  let vx1 = {$vrun}.v({$loop})
  let iv1 = {$vrun}.i({$probe})
  let vx2 = v({$loop})
  let iv2 = i({$probe})
  let t = -1/(1-1/(2*(iv1*vx2-vx1*iv2)+vx1+iv2))
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  let tdc_db = 20*log10(tmag[0])
  wrdata loop_{$name}.txt tmag tph
  echo "loop {$loop}, load $load, stb probe $probe"
  echo "dc_loop_gain_{$name}_db = $&tdc_db"
  meas ac ugf_{$name} when tmag=1 fall=1
  meas ac phu_{$name} find tph when tmag=1 fall=1
  let ugf_mhz = ugf_{$name}/1e6
  let pm = 180 + phu_{$name}
  echo "ugf_{$name}_mhz = $&ugf_mhz"
  echo "phase_margin_{$name}_deg = $&pm"
  echo "phase_margin_deg = $&pm"
  let knext = $k + 1
  set k = $&knext
end

* the buffer's regulation error with 10 uA drawn
alter @iload[dc]=10u
op
let reg_error_vcm_loaded_mv = (v(vcm) - v(xl.vcmt))*1e3
echo "reg_error_vcm_loaded_mv = $&reg_error_vcm_loaded_mv"
.endc
.end
