.subckt stage1_residue vip vin vop von dap dan ps ph pr vg vbp vbn vb vdd vss

* local phases
XIS1N psb ps vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long, 4 um: psb falls 0.15 ns after ps through 35 fF of gates and 40 fF of wire, once the tie gates are up
XIS1P psb ps vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: psb rises 30 ps after ps falls through 75 fF, the sampling edge
XIS2N psd psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIS2P psd psb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XIRN prb pr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 60 fF of reset gates in 50 ps
XIRP prb pr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XNTN1 top psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 15 fF of gates and 25 fF of wire; tops on after the reset, off 40 ps after psb rises
XNTN2 top pr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNTP1 ntm psb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNTP2 top pr ntm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* hold on ph: the 0.25 ns phase gap covers the top-switch turn-off
XIH1N holdb ph vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 40 fF of hold-switch gates and 45 fF of wire in 50 ps
XIH1P holdb ph vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XIH2N hold holdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: two lift capacitors and 75 fF of wire, hold down before the reset
XIH2P hold holdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: the lift in 0.1 ns
XIH3N holdg hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long: holdg falls 0.25 ns after holdb, once the stack is lifted; 2 um for its 20 fF of wire to both ends
XIH3P holdg hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: gate switches off within 50 ps of hold falling, through 20 fF of wire

* top-plate switches and bottom-plate ties, one boot capacitor a side, bootstrapped on the stage input:
* ties on from the start of sampling, tops after the reset; the ties open first and set the sampling instant
XCKBP bpt bpb sky130_fd_pr__cap_mim_m3_1 W=10.99 L=10.99 $ 250 fF: four gates and the bottom switch take 35 fF
XMBP1 bpt gkp vdd bpt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: refills the boot capacitor to vdd within the hold; a weak one left it 0.2 V short under 50 fF of boot wiring
XMBP2 bpb psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: holds the bottom until the tie gates are up (psb falls late)
XMBP3 bpb gkp vip vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: bottom follows the input within 0.1 ns
XMBP4 gkp bppk bpt bpt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: tie gates up in 0.1 ns
XMBP5 bppk ps vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: one gate
XMBP6 bppk ps vdd bpt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: pk to vdd 30 ps after ps falls
XMBP7 gkp vdd bpmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode: the tie gate pull-down stays within 1.8 V
XMBP8 bpmt psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: ties off 50 ps after psb, the sampling instant
XMBP9 gtp bppt bpt bpt sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: top gates up in 0.1 ns from the running boot
XMBP10 bppt top vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: one gate
XMBP11 bppt top vdd bpt sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: pt up through 10 fF of wire
XMBP12 gtp bppt bpm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um, cascode on pt: the gate falls only once it is cut from the top, within 0.1 ns of psb
XMBP13 bpm psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um: tops off after the ties, before holdb falls
XCKBN bnt bnb sky130_fd_pr__cap_mim_m3_1 W=10.99 L=10.99 $ 250 fF: four gates and the bottom switch take 35 fF
XMBN1 bnt gkn vdd bnt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: refills the boot capacitor to vdd within the hold; a weak one left it 0.2 V short under 50 fF of boot wiring
XMBN2 bnb psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: holds the bottom until the tie gates are up (psb falls late)
XMBN3 bnb gkn vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: bottom follows the input within 0.1 ns
XMBN4 gkn bnpk bnt bnt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: tie gates up in 0.1 ns
XMBN5 bnpk ps vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: one gate
XMBN6 bnpk ps vdd bnt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: pk to vdd 30 ps after ps falls
XMBN7 gkn vdd bnmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode: the tie gate pull-down stays within 1.8 V
XMBN8 bnmt psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: ties off 50 ps after psb, the sampling instant
XMBN9 gtn bnpt bnt bnt sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: top gates up in 0.1 ns from the running boot
XMBN10 bnpt top vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: one gate
XMBN11 bnpt top vdd bnt sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: pt up through 10 fF of wire
XMBN12 gtn bnpt bnm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um, cascode on pt: the gate falls only once it is cut from the top, within 0.1 ns of psb
XMBN13 bnm psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um: tops off after the ties, before holdb falls
XMSAP ap gtp vip vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 250 ohm at ss_cold, HD3 on a moving input
XMSXP xp gtp vip vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMSAN an gtn vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMSXN xn gtn vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* sampling capacitors, unit 250 fF (48 units of 5.24 fF drawn): gain 1.70 at ff_hot needs C_x under C_u/20
XCAP ap abp sky130_fd_pr__cap_mim_m3_1 W=10.992 L=10.992 $ C_a
XCB1P xp b1p sky130_fd_pr__cap_mim_m3_1 W=7.905 L=7.905 $ C_b1 = C_u - 2 C_d - C_l (25 units), on the other side's input while sampling: it holds twice the signal, so the stack's gain is 2 + C_b1/C_b before the gate side's wiring
XCDAP xp sap sky130_fd_pr__cap_mim_m3_1 W=3.438 L=3.438 $ C_d = 0.105 C_u
XCDBP xp sbp sky130_fd_pr__cap_mim_m3_1 W=3.438 L=3.438
XCUP xp hold sky130_fd_pr__cap_mim_m3_1 W=5.649 L=5.649 $ C_l = 0.27 C_u (13 units), 0 to vdd at hold start lifts the stack; 4 units more than before, taken from C_b1 to bring the gain under 1.9 at ss_hot
XCAN an abn sky130_fd_pr__cap_mim_m3_1 W=10.992 L=10.992
XCB1N xn b1n sky130_fd_pr__cap_mim_m3_1 W=7.905 L=7.905
XCDAN xn san sky130_fd_pr__cap_mim_m3_1 W=3.438 L=3.438
XCDBN xn sbn sky130_fd_pr__cap_mim_m3_1 W=3.438 L=3.438
XCUN xn hold sky130_fd_pr__cap_mim_m3_1 W=5.649 L=5.649

* bottom plates of both sides on the floating node t while sampling
XMTAP t gkp abp vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um: 300 ohm, 4 fC of channel into the plate
XMTAN t gkn abn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58

* cross-sampled slices: C_b1's bottom on the other side's input while sampling, through a switch
* on that side's tie gate, so it opens with the ties (bottom-plate sampling); driven, so no reset
XMCP b1p gkn vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um, as the ties: 150 fF tracks the input through it
XMCN b1n gkp vip vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58

* reset: plates and t to vdd with the ties on; t held there in hold (a floating t turns the ties on)
XMRAP ap prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 0.2 ns into C_u; every plate, or a carried charge moves t
XMRBP abp prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um off the gate node: 0.1 ns
XMRXP xp prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: C_b (250 fF) to vdd within the reset
XMRAN an prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRBN abn prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMRXN xn prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMRT t top vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: t held in reset and hold, the ties already on

* pull on t: t floats with the C_a bottom plates while sampling, and their plate metal, reset at vdd,
* lifts it; topb = NAND(prb, holdb) falls once the reset has let the plates go and takes that charge
* back, and rises only as hold starts, after the ties have opened
XTBN1 topb prb tbm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um, two in series: a slow fall (about 1 ns, estimated), after the reset switches are off
XTBN2 tbm holdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XTBP1 topb prb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: topb back at vdd within the hold (estimated), t held by XMRT meanwhile
XTBP2 topb holdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCCP t topb sky130_fd_pr__cap_mim_m3_1 W=5.186 L=5.186 $ C_t, 11 units a side (58 fF): its plate falling from vdd to 0 once sampling has begun pulls t down, +8 mV of hold level a unit (extracted, tt)
XCCN t topb sky130_fd_pr__cap_mim_m3_1 W=5.186 L=5.186

* hold: C_b1 bottom to vb, C_b top to C_a bottom, C_a top to the gate
XMDP b1p holdb vb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 0.1 ns into C_b1
XMH2P xp holdb abp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: mid-node junctions cost gain
XMH3P ap holdg gp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, its junctions count in C_x; on holdg: the gate meets a lifted stack
XMDN b1n holdb vb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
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

* wiring and plate-metal capacitance: estimates from the extraction of the drawn cell
* (`signoff run signoff/first_stage.toml --only pex`, 1086 fF in all, supply to supply left out):
* each pair of nets over 1.5 fF as drawn, the rest of each net's to vss. The array's own plate
* metal (abp-ap, b1p-xp, t-topb) and the gate side (ap, pgp) are what cost gain and hold level
CE_abn_an abn an 24.89f
CE_abn_b1n abn b1n 6.46f
CE_abn_bnpt abn bnpt 1.69f
CE_abn_gkn abn gkn 1.92f
CE_abn_hold abn hold 1.98f
CE_abn_san abn san 2.15f
CE_abn_vdd abn vdd 1.98f
CE_abn_vss abn vss 8.16f
CE_abp_ap abp ap 24.77f
CE_abp_b1p abp b1p 6.20f
CE_abp_gkp abp gkp 1.77f
CE_abp_hold abp hold 2.00f
CE_abp_sap abp sap 2.12f
CE_abp_vdd abp vdd 1.59f
CE_abp_vss abp vss 8.03f
CE_abp_xp abp xp 4.61f
CE_an_fnn an fnn 1.76f
CE_an_sbn an sbn 2.19f
CE_an_vdd an vdd 2.26f
CE_an_vss an vss 5.54f
CE_an_xn an xn 6.30f
CE_ap_fnp ap fnp 1.58f
CE_ap_sbp ap sbp 2.15f
CE_ap_vdd ap vdd 2.25f
CE_ap_vss ap vss 5.54f
CE_ap_xp ap xp 6.40f
CE_b1n_b1p b1n b1p 2.97f
CE_b1n_hold b1n hold 1.58f
CE_b1n_sbn b1n sbn 1.95f
CE_b1n_topb b1n topb 3.10f
CE_b1n_vb b1n vb 2.50f
CE_b1n_vss b1n vss 13.02f
CE_b1n_xn b1n xn 12.08f
CE_b1p_hold b1p hold 1.87f
CE_b1p_ph b1p ph 1.80f
CE_b1p_sbp b1p sbp 1.94f
CE_b1p_topb b1p topb 2.02f
CE_b1p_vb b1p vb 2.50f
CE_b1p_vss b1p vss 12.59f
CE_b1p_xp b1p xp 12.27f
CE_bnb_bnt bnb bnt 1.80f
CE_bnb_san bnb san 2.38f
CE_bnb_vss bnb vss 5.90f
CE_bnpk_bnpt bnpk bnpt 1.71f
CE_bnpk_vss bnpk vss 1.90f
CE_bnpt_vss bnpt vss 2.82f
CE_bnt_vdd bnt vdd 1.88f
CE_bnt_vss bnt vss 7.07f
CE_bpb_bpt bpb bpt 1.80f
CE_bpb_fnp bpb fnp 2.36f
CE_bpb_sap bpb sap 2.22f
CE_bpb_vss bpb vss 5.64f
CE_bppk_bppt bppk bppt 1.74f
CE_bppk_vss bppk vss 1.91f
CE_bppt_gkp bppt gkp 1.62f
CE_bppt_vss bppt vss 2.85f
CE_bpt_vdd bpt vdd 1.87f
CE_bpt_vss bpt vss 7.09f
CE_dan_dap dan dap 2.69f
CE_dan_hold dan hold 1.75f
CE_dan_ps dan ps 1.74f
CE_dan_top dan top 2.84f
CE_dan_vss dan vss 6.64f
CE_danb_sap danb sap 5.13f
CE_danb_vdd danb vdd 1.56f
CE_danb_vss danb vss 2.24f
CE_dap_ps dap ps 3.64f
CE_dap_psb dap psb 5.01f
CE_dap_vss dap vss 5.14f
CE_dapb_fnn dapb fnn 4.18f
CE_dapb_sbn dapb sbn 1.74f
CE_dapb_vdd dapb vdd 1.55f
CE_dapb_vss dapb vss 2.20f
CE_fnn_fpn fnn fpn 15.00f
CE_fnn_san fnn san 5.08f
CE_fnn_vss fnn vss 8.76f
CE_fnp_fpp fnp fpp 15.60f
CE_fnp_vss fnp vss 9.74f
CE_fpn_vss fpn vss 4.50f
CE_fpp_vss fpp vss 4.49f
CE_gkn_vss gkn vss 3.80f
CE_gkn_xn gkn xn 1.64f
CE_gkp_vss gkp vss 3.87f
CE_gtn_vss gtn vss 2.18f
CE_gtn_xn gtn xn 1.69f
CE_gtp_vss gtp vss 2.23f
CE_gtp_xp gtp xp 1.64f
CE_hold_holdg hold holdg 2.28f
CE_hold_psd hold psd 2.85f
CE_hold_top hold top 2.13f
CE_hold_vdd hold vdd 3.79f
CE_hold_vss hold vss 14.22f
CE_hold_xn hold xn 7.59f
CE_hold_xp hold xp 7.95f
CE_holdb_prb holdb prb 3.11f
CE_holdb_psb holdb psb 3.18f
CE_holdb_t holdb t 1.72f
CE_holdb_vdd holdb vdd 5.90f
CE_holdb_vss holdb vss 6.99f
CE_holdg_psb holdg psb 1.66f
CE_holdg_psd holdg psd 3.78f
CE_holdg_vdd holdg vdd 2.08f
CE_holdg_vss holdg vss 6.76f
CE_pgn_von pgn von 2.14f
CE_pgn_vss pgn vss 4.72f
CE_pgp_vop pgp vop 2.15f
CE_pgp_vss pgp vss 5.65f
CE_pr_vss pr vss 2.63f
CE_prb_psb prb psb 2.27f
CE_prb_topb prb topb 2.09f
CE_prb_vdd prb vdd 4.08f
CE_prb_vss prb vss 5.11f
CE_ps_t ps t 2.39f
CE_ps_vss ps vss 3.84f
CE_psb_vdd psb vdd 5.44f
CE_psb_vss psb vss 10.90f
CE_psd_vdd psd vdd 4.33f
CE_psd_vss psd vss 9.15f
CE_san_sbn san sbn 1.53f
CE_san_vss san vss 5.92f
CE_san_xn san xn 2.50f
CE_sap_sbp sap sbp 1.83f
CE_sap_vss sap vss 6.04f
CE_sap_xp sap xp 2.47f
CE_sbn_vdd sbn vdd 1.88f
CE_sbn_vss sbn vss 4.58f
CE_sbn_xn sbn xn 4.91f
CE_sbp_vdd sbp vdd 1.91f
CE_sbp_vss sbp vss 4.61f
CE_sbp_xp sbp xp 5.04f
CE_t_top t top 1.81f
CE_t_topb t topb 10.63f
CE_t_vdd t vdd 1.86f
CE_t_vss t vss 3.08f
CE_top_vss top vss 7.03f
CE_topb_vss topb vss 4.37f
CE_vb_vdd vb vdd 2.57f
CE_vb_vss vb vss 6.26f
CE_vbn_vss vbn vss 7.61f
CE_vbp_vdd vbp vdd 4.59f
CE_vbp_vg vbp vg 9.98f
CE_vdd_vg vdd vg 3.44f
CE_vdd_von vdd von 4.81f
CE_vdd_vop vdd vop 4.79f
CE_vdd_xn vdd xn 2.44f
CE_vdd_xp vdd xp 2.91f
CE_vg_vss vg vss 15.08f
CE_vin_vss vin vss 2.28f
CE_vip_vss vip vss 2.21f
CE_von_vss von vss 9.78f
CE_vop_vss vop vss 9.83f
CE_vss_xn vss xn 4.49f
CE_vss_xp vss xp 4.40f
CE_abn abn vss 6.34f
CE_abp abp vss 5.50f
CE_an an vss 7.56f
CE_ap ap vss 7.51f
CE_b1n b1n vss 6.42f
CE_b1p b1p vss 7.22f
CE_bnb bnb vss 7.28f
CE_bnm bnm vss 1.53f
CE_bnmt bnmt vss 2.08f
CE_bnpk bnpk vss 3.86f
CE_bnpt bnpt vss 5.26f
CE_bnt bnt vss 6.87f
CE_bpb bpb vss 6.74f
CE_bpm bpm vss 1.56f
CE_bpmt bpmt vss 2.06f
CE_bppk bppk vss 3.81f
CE_bppt bppt vss 4.90f
CE_bpt bpt vss 6.95f
CE_dan dan vss 11.27f
CE_danb danb vss 5.70f
CE_danm danm vss 2.93f
CE_dap dap vss 12.90f
CE_dapb dapb vss 5.83f
CE_dapm dapm vss 2.94f
CE_fnn fnn vss 5.52f
CE_fnp fnp vss 6.81f
CE_fpn fpn vss 6.75f
CE_fpp fpp vss 6.20f
CE_gkn gkn vss 8.88f
CE_gkp gkp vss 8.59f
CE_gn gn vss 3.26f
CE_gp gp vss 3.26f
CE_gtn gtn vss 6.37f
CE_gtp gtp vss 6.25f
CE_hold hold vss 10.33f
CE_holdb holdb vss 17.57f
CE_holdg holdg vss 6.22f
CE_ntm ntm vss 2.55f
CE_pgn pgn vss 5.08f
CE_pgp pgp vss 5.04f
CE_ph ph vss 5.54f
CE_pr pr vss 6.99f
CE_prb prb vss 8.65f
CE_ps ps vss 6.98f
CE_psb psb vss 10.59f
CE_psd psd vss 5.15f
CE_san san vss 6.41f
CE_sap sap vss 5.60f
CE_sbn sbn vss 5.48f
CE_sbp sbp vss 6.15f
CE_t t vss 7.17f
CE_tbm tbm vss 1.18f
CE_top top vss 11.48f
CE_topb topb vss 7.73f
CE_vb vb vss 1.32f
CE_vbn vbn vss 3.45f
CE_vbp vbp vss 5.68f
CE_vg vg vss 4.48f
CE_vin vin vss 6.83f
CE_vip vip vss 6.84f
CE_von von vss 0.71f
CE_vop vop vss 0.71f
CE_xn xn vss 7.97f
CE_xp xp vss 5.35f

* output route to the next stage, outside the cell: estimate
CWOP vop vss 5f
CWON von vss 5f
.ends
