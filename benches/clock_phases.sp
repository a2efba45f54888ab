clock generator phases at 80 and 100 MS/s
.param t80=12.5n t100=10n
VDD8 vdd8 0 {vdd}
VDD10 vdd10 0 {vdd}

* bench clocks: 50 ohm source, 100 ps edges, 50% duty at mid-swing
VC8 c8s 0 PULSE(0 {vdd} 0 100p 100p {t80/2-100p} {t80})
RC8 c8s c8 50
VC10 c10s 0 PULSE(0 {vdd} 0 100p 100p {t100/2-100p} {t100})
RC10 c10s c10 50

X8 c8 a1 a2 a1r a2r as1 aso ase vdd8 0 clock_gen
X10 c10 b1 b2 b1r b2r bs1 bso bse vdd10 0 clock_gen

* loads as mim capacitors: phases 150 fF, resets 80 fF, s1 40 fF, so and se 150 fF
XLA1 a1 0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XLA2 a2 0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XLA1R a1r 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XLA2R a2r 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XLAS1 as1 0 sky130_fd_pr__cap_mim_m3_1 W=4.1 L=4.1
XLASO aso 0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XLASE ase 0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XLB1 b1 0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XLB2 b2 0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XLB1R b1r 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XLB2R b2r 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XLBS1 bs1 0 sky130_fd_pr__cap_mim_m3_1 W=4.1 L=4.1
XLBSO bso 0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XLBSE bse 0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4

* a probe of the mim value used for the loads
VPR pr 0 PULSE(0 1 1n 1n 1n 100n 200n)
XPR pr 0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4

.control
set num_threads=1
save vdd8 vdd10 c8 a1 a2 a1r a2r as1 aso ase c10 b1 b2 b1r b2r bs1 bso bse i(vdd8) i(vdd10) i(vpr)
tran 5p 42n
let hv = mean(v(vdd8))/2
meas tran load_ff integ i(vpr) from=0.9n to=2.1n
let load_ff = -load_ff*1e15
echo "load150_ff = $&load_ff"
* 80 MS/s: clk falls at 18.75 ns, rises at 25 ns
meas tran g80a trig v(a1) val=$&hv td=18.7n fall=1 targ v(a2) val=$&hv td=18.7n rise=1
meas tran g80b trig v(a2) val=$&hv td=24.95n fall=1 targ v(a1) val=$&hv td=24.95n rise=1
meas tran w80p1 trig v(a1) val=$&hv td=24.95n rise=1 targ v(a1) val=$&hv td=24.95n fall=1
meas tran w80p2 trig v(a2) val=$&hv td=18.7n rise=1 targ v(a2) val=$&hv td=18.7n fall=1
meas tran w80r1 trig v(a1r) val=$&hv td=24.95n rise=1 targ v(a1r) val=$&hv td=24.95n fall=1
meas tran w80r2 trig v(a2r) val=$&hv td=18.7n rise=1 targ v(a2r) val=$&hv td=18.7n fall=1
meas tran k80s1 trig v(a1) val=$&hv td=18.7n fall=1 targ v(as1) val=$&hv td=18.7n rise=1
meas tran d80p1 trig v(c8) val=$&hv td=18.7n fall=1 targ v(a1) val=$&hv td=18.7n fall=1
meas tran d80p2 trig v(c8) val=$&hv td=24.95n rise=1 targ v(a2) val=$&hv td=24.95n fall=1
* strobes of stages 2-7: reset (falling) as the phase rises, decision (rising) about 2.6 ns later,
* and the lead of that decision over the phase's fall, the sampling instant of the residue it read
meas tran e80so trig v(a1) val=$&hv td=24.95n rise=1 targ v(aso) val=$&hv td=24.95n fall=1
meas tran e80se trig v(a2) val=$&hv td=18.7n rise=1 targ v(ase) val=$&hv td=18.7n fall=1
meas tran d80so trig v(a1) val=$&hv td=24.95n rise=1 targ v(aso) val=$&hv td=24.95n rise=1
meas tran d80se trig v(a2) val=$&hv td=18.7n rise=1 targ v(ase) val=$&hv td=18.7n rise=1
meas tran l80so trig v(aso) val=$&hv td=24.95n rise=1 targ v(a1) val=$&hv td=24.95n fall=1
meas tran l80se trig v(ase) val=$&hv td=18.7n rise=1 targ v(a2) val=$&hv td=18.7n fall=1
meas tran q80 avg i(vdd8) from=12.5n to=37.5n
* 100 MS/s: clk falls at 15 ns, rises at 20 ns
meas tran g10a trig v(b1) val=$&hv td=14.95n fall=1 targ v(b2) val=$&hv td=14.95n rise=1
meas tran g10b trig v(b2) val=$&hv td=19.95n fall=1 targ v(b1) val=$&hv td=19.95n rise=1
meas tran w10p1 trig v(b1) val=$&hv td=19.95n rise=1 targ v(b1) val=$&hv td=19.95n fall=1
meas tran w10p2 trig v(b2) val=$&hv td=14.95n rise=1 targ v(b2) val=$&hv td=14.95n fall=1
meas tran w10r1 trig v(b1r) val=$&hv td=19.95n rise=1 targ v(b1r) val=$&hv td=19.95n fall=1
meas tran w10r2 trig v(b2r) val=$&hv td=14.95n rise=1 targ v(b2r) val=$&hv td=14.95n fall=1
meas tran k10s1 trig v(b1) val=$&hv td=14.95n fall=1 targ v(bs1) val=$&hv td=14.95n rise=1
meas tran d10p1 trig v(c10) val=$&hv td=14.95n fall=1 targ v(b1) val=$&hv td=14.95n fall=1
meas tran d10p2 trig v(c10) val=$&hv td=19.95n rise=1 targ v(b2) val=$&hv td=19.95n fall=1
meas tran q10 avg i(vdd10) from=10n to=40n

let gap80_p1p2_ns = g80a*1e9
echo "gap80_p1p2_ns = $&gap80_p1p2_ns"
let gap80_p2p1_ns = g80b*1e9
echo "gap80_p2p1_ns = $&gap80_p2p1_ns"
let p1_width80_ns = w80p1*1e9
echo "p1_width80_ns = $&p1_width80_ns"
let p2_width80_ns = w80p2*1e9
echo "p2_width80_ns = $&p2_width80_ns"
let p1r_width80_ns = w80r1*1e9
echo "p1r_width80_ns = $&p1r_width80_ns"
let p2r_width80_ns = w80r2*1e9
echo "p2r_width80_ns = $&p2r_width80_ns"
let s1_skew80_ns = k80s1*1e9
echo "s1_skew80_ns = $&s1_skew80_ns"
let clk_to_p1_fall80_ns = d80p1*1e9
echo "clk_to_p1_fall80_ns = $&clk_to_p1_fall80_ns"
let clk_to_p2_fall80_ns = d80p2*1e9
echo "clk_to_p2_fall80_ns = $&clk_to_p2_fall80_ns"
let p1_to_so_rise80_ns = d80so*1e9
echo "p1_to_so_rise80_ns = $&p1_to_so_rise80_ns"
let p2_to_se_rise80_ns = d80se*1e9
echo "p2_to_se_rise80_ns = $&p2_to_se_rise80_ns"
let so_lead80_ns = l80so*1e9
echo "so_lead80_ns = $&so_lead80_ns"
let se_lead80_ns = l80se*1e9
echo "se_lead80_ns = $&se_lead80_ns"
let p1_to_so_fall80_ns = e80so*1e9
echo "p1_to_so_fall80_ns = $&p1_to_so_fall80_ns"
let p2_to_se_fall80_ns = e80se*1e9
echo "p2_to_se_fall80_ns = $&p2_to_se_fall80_ns"
let gap100_p1p2_ns = g10a*1e9
echo "gap100_p1p2_ns = $&gap100_p1p2_ns"
let gap100_p2p1_ns = g10b*1e9
echo "gap100_p2p1_ns = $&gap100_p2p1_ns"
let p1_width100_ns = w10p1*1e9
echo "p1_width100_ns = $&p1_width100_ns"
let p2_width100_ns = w10p2*1e9
echo "p2_width100_ns = $&p2_width100_ns"
let p1r_width100_ns = w10r1*1e9
echo "p1r_width100_ns = $&p1r_width100_ns"
let p2r_width100_ns = w10r2*1e9
echo "p2r_width100_ns = $&p2r_width100_ns"
let s1_skew100_ns = k10s1*1e9
echo "s1_skew100_ns = $&s1_skew100_ns"
let clk_to_p1_fall100_ns = d10p1*1e9
echo "clk_to_p1_fall100_ns = $&clk_to_p1_fall100_ns"
let clk_to_p2_fall100_ns = d10p2*1e9
echo "clk_to_p2_fall100_ns = $&clk_to_p2_fall100_ns"
let gap_min_ns = gap80_p1p2_ns
if gap80_p2p1_ns < gap_min_ns
  let gap_min_ns = gap80_p2p1_ns
end
if gap100_p1p2_ns < gap_min_ns
  let gap_min_ns = gap100_p1p2_ns
end
if gap100_p2p1_ns < gap_min_ns
  let gap_min_ns = gap100_p2p1_ns
end
let s1_skew_ns = abs(s1_skew80_ns)
if abs(s1_skew100_ns) > s1_skew_ns
  let s1_skew_ns = abs(s1_skew100_ns)
end
echo "gap_min_ns = $&gap_min_ns"
echo "s1_skew_ns = $&s1_skew_ns"
let power80_uw = -q80*mean(v(vdd8))*1e6
let power100_uw = -q10*mean(v(vdd10))*1e6
echo "power80_uw = $&power80_uw"
echo "power100_uw = $&power100_uw"
.endc
.end
