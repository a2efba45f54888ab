.subckt residue_stage vip vin vop von dap dan ps ph pr vg vbp vbn vb vdd vss scale=1

* local phases
XIS1N psb ps vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long: psb falls 0.15 ns after ps, once the tie gates are up
XIS1P psb ps vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: psb rises 30 ps after ps falls, the sampling edge
XIS2N psd psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIS2P psd psb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XIRN prb pr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 60 fF of reset gates in 50 ps
XIRP prb pr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XNTN1 top psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ tops on after the reset, t held at vdd until then
XNTN2 top pr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNTP1 ntm psb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNTP2 top pr ntm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNTBN topb top vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long: with XCT and the bottom-plate switches on it, topb falls about 0.2 ns after top, once the tie and top gates are up
XNTBP topb top vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ weak: topb rises once the ties are open, so its step on t through XCT lands after the sampling instant
* hold on ph: the 0.25 ns phase gap covers the top-switch turn-off
XIH1N holdb ph vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 40 fF of hold-switch gates in 50 ps
XIH1P holdb ph vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XIH2N hold holdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: two lift capacitors
XIH2P hold holdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XIH3N holdg hold vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long: holdg falls 0.25 ns after holdb, once the stack is lifted
XIH3P holdg hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: gate switches off within 50 ps of hold falling

* top-plate switches and bottom-plate ties, one boot capacitor a side, bootstrapped on the stage input:
* the boot capacitor is held on vdd through the reset and lifted once it ends, tops and ties together;
* the ties open first and set the sampling instant
XCKBP bpt bpb sky130_fd_pr__cap_mim_m3_1 W=10.99 L=10.99 $ 250 fF: four gates and the bottom switch take 35 fF
XMBP1 bpt gkp vdd bpt sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ weak: refills the boot capacitor during hold
XMBP2 bpb topb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: holds the bottom through the reset and while the lift draws the gates' charge from the boot capacitor (topb falls late), 0.06-0.08 V under vss; at 4 um it dipped 0.2-0.35 V, and the lift gates with it
XMBP17 bpb psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: the bottom back to vss as psb rises, which drops the tie gates with it at the sampling instant
XMBP3 bpb gkp vip vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: bottom follows the input within 0.1 ns
XMBP4 gkp bppk bpt bpt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: tie gates up in 0.1 ns
XMBP5 bppk ps bpq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: pk to the bottom plate through XMBP18 once the reset ends; off as ps falls, before the bottom is pulled down
XMBP6 bppk ps vdd bpt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: pk to vdd 30 ps after ps falls
XMBP19 bppk top vdd bpt sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: keeps pk on vdd through the reset, where ps has turned XMBP6 off and lifted pk through its overlap
XMBP7 gkp vdd bpmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode: the tie gate pull-down stays within 1.8 V
XMBP8 bpmt psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: ties off 50 ps after psb, the sampling instant
XMBP9 gtp bppt bpt bpt sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: top gates up in 0.1 ns from the running boot
XMBP10 bppt ps bpq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: pt with pk, so the tops rise with the boost and the lift pmos never holds the whole boost
XMBP11 bppt top vdd bpt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um
XMBP12 bpc bppt bpm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode on pt: the gate falls only once it is cut from the top
XMBP13 bpm psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: tops off after the ties
XMBP14 bppk gkp bpb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: keeps pk on the input while the ties are up, so the lift pmos sees VDDA, not input plus VDDA; XMBP6 overrides it as ps falls
XMBP15 bppt gtp vip vss sky130_fd_pr__nfet_01v8 L=0.42 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, long: keeps pt on the input while the tops are up, and gives way to XMBP11 as top falls
XMBP16 gtp vdd bpc vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode: the top-gate pull-down stays within VDDA
XMBP18 bpq top bpb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: both lift gates to the bottom plate as the reset ends, while topb still holds it at vss
XCKBN bnt bnb sky130_fd_pr__cap_mim_m3_1 W=10.99 L=10.99 $ 250 fF: four gates and the bottom switch take 35 fF
XMBN1 bnt gkn vdd bnt sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ weak: refills the boot capacitor during hold
XMBN2 bnb topb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: holds the bottom through the reset and while the lift draws the gates' charge from the boot capacitor (topb falls late), 0.06-0.08 V under vss; at 4 um it dipped 0.2-0.35 V, and the lift gates with it
XMBN17 bnb psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: the bottom back to vss as psb rises, which drops the tie gates with it at the sampling instant
XMBN3 bnb gkn vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: bottom follows the input within 0.1 ns
XMBN4 gkn bnpk bnt bnt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: tie gates up in 0.1 ns
XMBN5 bnpk ps bnq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: pk to the bottom plate through XMBN18 once the reset ends; off as ps falls, before the bottom is pulled down
XMBN6 bnpk ps vdd bnt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: pk to vdd 30 ps after ps falls
XMBN19 bnpk top vdd bnt sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: keeps pk on vdd through the reset, where ps has turned XMBN6 off and lifted pk through its overlap
XMBN7 gkn vdd bnmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode: the tie gate pull-down stays within 1.8 V
XMBN8 bnmt psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: ties off 50 ps after psb, the sampling instant
XMBN9 gtn bnpt bnt bnt sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: top gates up in 0.1 ns from the running boot
XMBN10 bnpt ps bnq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: pt with pk, so the tops rise with the boost and the lift pmos never holds the whole boost
XMBN11 bnpt top vdd bnt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um
XMBN12 bnc bnpt bnm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode on pt: the gate falls only once it is cut from the top
XMBN13 bnm psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: tops off after the ties
XMBN14 bnpk gkn bnb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: keeps pk on the input while the ties are up, so the lift pmos sees VDDA, not input plus VDDA; XMBN6 overrides it as ps falls
XMBN15 bnpt gtn vin vss sky130_fd_pr__nfet_01v8 L=0.42 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, long: keeps pt on the input while the tops are up, and gives way to XMBN11 as top falls
XMBN16 gtn vdd bnc vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode: the top-gate pull-down stays within VDDA
XMBN18 bnq top bnb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: both lift gates to the bottom plate as the reset ends, while topb still holds it at vss
XMSAP ap gtp vip vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um as stage 1: the same parasitics keep the hold level of every stage alike
XMSXP xp gtp vip vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMSAN an gtn vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMSXN xn gtn vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* sampling capacitors, unit 250 fF: gain 1.70 at ff_hot needs C_x under C_u/20
XCAP ap abp sky130_fd_pr__cap_mim_m3_1 W=10.992 L=10.992 $ C_a
XCBP xp b0p sky130_fd_pr__cap_mim_m3_1 W={(-0.76+sqrt(0.5776+8*(202.5-52.5*scale)))/4} L={(-0.76+sqrt(0.5776+8*(202.5-52.5*scale)))/4} $ C_b0 = C_u - 2 C_d - C_l
XCDAP xp sap sky130_fd_pr__cap_mim_m3_1 W={(-0.76+sqrt(0.5776+8*26.25*scale))/4} L={(-0.76+sqrt(0.5776+8*26.25*scale))/4} $ C_d = 0.105 C_u times scale
XCDBP xp sbp sky130_fd_pr__cap_mim_m3_1 W={(-0.76+sqrt(0.5776+8*26.25*scale))/4} L={(-0.76+sqrt(0.5776+8*26.25*scale))/4}
XCUP xp hold sky130_fd_pr__cap_mim_m3_1 W=4.687 L=4.687 $ C_l = 0.19 C_u, 0 to vdd at hold start: lifts the stack so that vb stays 60 mV under vdd against the offset of t
XCAN an abn sky130_fd_pr__cap_mim_m3_1 W=10.992 L=10.992
XCBN xn b0n sky130_fd_pr__cap_mim_m3_1 W={(-0.76+sqrt(0.5776+8*(202.5-52.5*scale)))/4} L={(-0.76+sqrt(0.5776+8*(202.5-52.5*scale)))/4}
XCDAN xn san sky130_fd_pr__cap_mim_m3_1 W={(-0.76+sqrt(0.5776+8*26.25*scale))/4} L={(-0.76+sqrt(0.5776+8*26.25*scale))/4}
XCDBN xn sbn sky130_fd_pr__cap_mim_m3_1 W={(-0.76+sqrt(0.5776+8*26.25*scale))/4} L={(-0.76+sqrt(0.5776+8*26.25*scale))/4}
XCUN xn hold sky130_fd_pr__cap_mim_m3_1 W=4.687 L=4.687

* bottom plates of both sides on the floating node t while sampling
XMTAP t gkp abp vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um: 300 ohm, 4 fC of channel into the plate
XMTBP t gkp b0p vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMTAN t gkn abn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMTBN t gkn b0n vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58

* reset: plates and t to vdd, the ties off until the boot is lifted; t held there in hold (a floating t turns the ties on)
XMRAP ap prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 0.2 ns into C_u; every plate, or a carried charge moves t
XMRBP abp prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um off the gate node: 0.1 ns
XMRXP xp prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: C_b0 resets through two switches in series, 2RC 0.15 ns
XMRCP b0p prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMRAN an prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRBN abn prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMRXN xn prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMRCN b0n prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMRT t top vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: t held in reset and hold
XCT t topb sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 $ 10 fF: topb falls once t floats and takes back most of the charge the ties draw from t as they turn on (t 24 mV high at tt without it)

* hold: C_b0 bottom to vb, C_b top to C_a bottom, C_a top to the gate
XMH1P b0p holdb vb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 0.1 ns into C_b0
XMH2P xp holdb abp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: mid-node junctions cost gain
XMH3P ap holdg gp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, its junctions count in C_x; on holdg: the gate meets a lifted stack
XMH1N b0n holdb vb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMH2N xn holdb abn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMH3N an holdg gn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* DAC slices: C_d+ at vss while sampling, vdd at code 0, vss for d = +1; C_d- at vss, vdd for d = -1
XDAPN1 sap holdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: 30 fF slice in 0.1 ns
XDAPN2 sap dap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDAPP1 dapm holdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDAPP2 sap dap dapm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDBP1N danb dan vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small: 3 fF on dan
XDBP1P danb dan vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDBP2N sbp danb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: slice
XDBP2P sbp danb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDANN1 san holdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as P side
XDANN2 san dan vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDANP1 danm holdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDANP2 san dan danm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDBN1N dapb dap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XDBN1P dapb dap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDBN2N sbn dapb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDBN2P sbn dapb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gate precharge and level shift
XMPGP gp psb vg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small: 0.3 ns to vg, its junction counts in C_x
XCLP gp pgp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 $ C_L 150 fF: the PMOS gate follows at 0.91
XMPGN gn psb vg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCLN gn pgn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51

* flying capacitors: vbp - vbn in hold, across C_L while sampling (top plate to vg, which equals the gate then)
XCFP fpp fnp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 $ 150 fF = C_L: the error halves each cycle
XMF1P fpp psb vg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small: kept off the gate node
XMF2P fnp psd pgp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small
XMF3P fpp holdb vbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small
XMF4P fnp hold vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small
XCFN fpn fnn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XMF1N fpn psb vg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMF2N fnn psd pgn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMF3N fpn holdb vbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMF4N fnn hold vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* push-pull followers, bodies on sources, 50 uA at tt
XMFNP vdd gp vop vop sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 as=1.16 ad=1.16 ps=8.29 pd=8.29 $ 2 x 4 um, L 0.25: gds low, gm 0.66 mS at ss_hot
XMFPP vss pgp vop vop sky130_fd_pr__pfet_01v8 L=0.18 W=32 as=4.64 ad=4.64 ps=32.29 pd=32.29 $ 4 x 8 um, L 0.18: gds halved for A_f 0.96
XMFNN vdd gn von von sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 as=1.16 ad=1.16 ps=8.29 pd=8.29 $ as P side
XMFPN vss pgn von von sky130_fd_pr__pfet_01v8 L=0.18 W=32 as=4.64 ad=4.64 ps=32.29 pd=32.29 $ as P side

* p-well to deep n-well junction of the NMOS follower, estimate
CDWP vop vdd 40f
CDWN von vdd 40f

* wire estimates
CWGP gp vss 1f $ gate route
CWGN gn vss 1f
CWXP xp vss 1f $ mid node
CWXN xn vss 1f
CWT t vss 2f $ bottom-plate tie across both sides
CWKP gkp vss 1f $ tie gate route
CWKN gkn vss 1f
CWOP vop vss 5f $ output to next stage
CWON von vss 5f
.ends
