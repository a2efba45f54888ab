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
XNTBN topb top vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long: topb falls 0.7 ns after top, as the tie and top gates reach vdd, through 30 fF of wire, XCT and both XMBP2; at L 0.5 the bottom plates dipped 0.17 V under vss at ss_cold
XNTBP topb top vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ weak: topb rises once the ties are open, so its step on t through XCT lands after the sampling instant (XMBP17 takes the bottoms to vss at that instant)
* hold on ph: the 0.25 ns phase gap covers the top-switch turn-off
XIH1N holdb ph vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 40 fF of hold-switch gates and 45 fF of wire in 50 ps
XIH1P holdb ph vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XIH2N hold holdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: two lift capacitors and 75 fF of wire, hold down before the reset
XIH2P hold holdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: the lift in 0.1 ns
XIH3N holdg hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long: holdg falls 0.25 ns after holdb, once the stack is lifted; 2 um for its 20 fF of wire to both ends
XIH3P holdg hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: gate switches off within 50 ps of hold falling, through 20 fF of wire

* top-plate switches and bottom-plate ties, one boot capacitor a side, bootstrapped on the stage input:
* the boot capacitor is held on vdd through the reset and lifted once it ends, tops and ties together;
* the ties open first and set the sampling instant
XCKBP bpt bpb sky130_fd_pr__cap_mim_m3_1 W=12.7 L=12.7 $ 330 fF: the lifted gates take 35 fF of gates and 29 fF of wire; at 250 fF the ties were 0.1 V short of drive over t at ss_cold
XMBP1 bpt gkp vdd bpt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: refills the boot capacitor to vdd within the hold; a weak one left it 0.2 V short under 50 fF of boot wiring
XMBP2 bpb topb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um, four fingers on XMBP3's diffusion: holds the bottom within 40 mV of vss through the reset and while the lift draws the gates' charge and their wire's from the boot capacitor (topb falls late); at 4 um it dipped 70 mV at ss_cold
XMBP17 bpb psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: the bottom back to vss as psb rises, which drops the tie gates with it at the sampling instant
XMBP3 bpb gkp vip vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: bottom follows the input within 0.1 ns
XMBP4 gkp bppk bpt bpt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: tie gates up in 0.1 ns
XMBP5 bppk ps bpq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: pk to the bottom plate through XMBP18 once the reset ends; off as ps falls, before the bottom is pulled down
XMBP6 bppk ps vdd bpt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: pk to vdd 30 ps after ps falls
XMBP19 bppk top vdd bpt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps pk on vdd through the reset, where ps has turned XMBP6 off and lifted pk through its overlap; 2 um as XMBP6, on its diffusion with pk's strip shared (at 1 um apart the pmos row was 2.3 um longer)
XMBP7 gkp vdd bpmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode: the tie gate pull-down stays within 1.8 V
XMBP8 bpmt psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: ties off 50 ps after psb, the sampling instant
XMBP9 gtp bppt bpt bpt sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: top gates up in 0.1 ns from the running boot
XMBP10 bppt ps bpq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: pt with pk, so the tops rise with the boost and the lift pmos never holds the whole boost
XMBP11 bppt top vdd bpt sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: pt up through 10 fF of wire
XMBP12 bpc bppt bpm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um, cascode on pt: the gate falls only once it is cut from the top, within 0.1 ns of psb
XMBP13 bpm psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um: tops off after the ties, before holdb falls
XMBP14 bppk gkp bpb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: keeps pk on the input while the ties are up, so the lift pmos sees VDDA, not input plus VDDA; XMBP6 overrides it as ps falls
XMBP15 bppt gtp vip vss sky130_fd_pr__nfet_01v8 L=0.42 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, long: keeps pt on the input while the tops are up, and gives way to XMBP11 as top falls
XMBP16 gtp vdd bpc vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um as XMBP12: cascode, the top-gate pull-down stays within VDDA
XMBP18 bpq top bpb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: both lift gates to the bottom plate as the reset ends, while topb still holds it at vss
XCKBN bnt bnb sky130_fd_pr__cap_mim_m3_1 W=12.7 L=12.7 $ 330 fF: the lifted gates take 35 fF of gates and 29 fF of wire; at 250 fF the ties were 0.1 V short of drive over t at ss_cold
XMBN1 bnt gkn vdd bnt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: refills the boot capacitor to vdd within the hold; a weak one left it 0.2 V short under 50 fF of boot wiring
XMBN2 bnb topb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um, four fingers on XMBN3's diffusion: holds the bottom within 40 mV of vss through the reset and while the lift draws the gates' charge and their wire's from the boot capacitor (topb falls late); at 4 um it dipped 70 mV at ss_cold
XMBN17 bnb psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: the bottom back to vss as psb rises, which drops the tie gates with it at the sampling instant
XMBN3 bnb gkn vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: bottom follows the input within 0.1 ns
XMBN4 gkn bnpk bnt bnt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: tie gates up in 0.1 ns
XMBN5 bnpk ps bnq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: pk to the bottom plate through XMBN18 once the reset ends; off as ps falls, before the bottom is pulled down
XMBN6 bnpk ps vdd bnt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: pk to vdd 30 ps after ps falls
XMBN19 bnpk top vdd bnt sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps pk on vdd through the reset, where ps has turned XMBN6 off and lifted pk through its overlap; 2 um as XMBN6, on its diffusion with pk's strip shared (at 1 um apart the pmos row was 2.3 um longer)
XMBN7 gkn vdd bnmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode: the tie gate pull-down stays within 1.8 V
XMBN8 bnmt psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: ties off 50 ps after psb, the sampling instant
XMBN9 gtn bnpt bnt bnt sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: top gates up in 0.1 ns from the running boot
XMBN10 bnpt ps bnq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: pt with pk, so the tops rise with the boost and the lift pmos never holds the whole boost
XMBN11 bnpt top vdd bnt sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: pt up through 10 fF of wire
XMBN12 bnc bnpt bnm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um, cascode on pt: the gate falls only once it is cut from the top, within 0.1 ns of psb
XMBN13 bnm psb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um: tops off after the ties, before holdb falls
XMBN14 bnpk gkn bnb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: keeps pk on the input while the ties are up, so the lift pmos sees VDDA, not input plus VDDA; XMBN6 overrides it as ps falls
XMBN15 bnpt gtn vin vss sky130_fd_pr__nfet_01v8 L=0.42 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, long: keeps pt on the input while the tops are up, and gives way to XMBN11 as top falls
XMBN16 gtn vdd bnc vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um as XMBN12: cascode, the top-gate pull-down stays within VDDA
XMBN18 bnq top bnb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: both lift gates to the bottom plate as the reset ends, while topb still holds it at vss
XMSAP ap gtp vip vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 250 ohm at ss_cold, HD3 on a moving input
XMSXP xp gtp vip vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMSAN an gtn vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMSXN xn gtn vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* sampling capacitors from one 1.44 um mim unit (5.24 fF), one instance a unit for its own mismatch draw;
* C_u 48 units (252 fF): gain 1.70 at ff_hot needs C_x under C_u/20
XCAP1 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44 $ C_a = C_u, 48 units
XCAP2 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP3 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP4 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP5 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP6 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP7 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP8 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP9 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP10 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP11 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP12 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP13 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP14 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP15 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP16 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP17 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP18 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP19 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP20 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP21 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP22 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP23 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP24 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP25 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP26 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP27 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP28 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP29 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP30 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP31 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP32 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP33 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP34 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP35 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP36 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP37 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP38 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP39 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP40 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP41 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP42 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP43 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP44 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP45 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP46 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP47 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAP48 ap abp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP1 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44 $ C_b0 = C_u - 2 C_d - C_l, 29 units
XCBP2 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP3 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP4 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP5 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP6 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP7 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP8 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP9 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP10 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP11 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP12 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP13 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP14 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP15 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP16 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP17 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP18 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP19 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP20 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP21 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP22 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP23 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP24 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP25 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP26 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP27 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP28 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBP29 xp b0p sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDAP1 xp sap sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44 $ C_d = 0.105 C_u, 5 units
XCDAP2 xp sap sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDAP3 xp sap sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDAP4 xp sap sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDAP5 xp sap sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDBP1 xp sbp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDBP2 xp sbp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDBP3 xp sbp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDBP4 xp sbp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDBP5 xp sbp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUP1 xp hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44 $ C_l = 0.19 C_u, 9 units: 0 to vdd at hold start lifts the stack so that vb stays 60 mV under vdd against the offset of t
XCUP2 xp hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUP3 xp hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUP4 xp hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUP5 xp hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUP6 xp hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUP7 xp hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUP8 xp hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUP9 xp hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN1 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN2 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN3 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN4 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN5 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN6 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN7 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN8 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN9 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN10 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN11 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN12 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN13 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN14 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN15 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN16 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN17 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN18 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN19 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN20 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN21 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN22 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN23 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN24 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN25 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN26 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN27 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN28 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN29 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN30 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN31 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN32 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN33 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN34 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN35 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN36 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN37 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN38 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN39 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN40 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN41 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN42 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN43 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN44 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN45 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN46 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN47 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCAN48 an abn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN1 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN2 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN3 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN4 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN5 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN6 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN7 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN8 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN9 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN10 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN11 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN12 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN13 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN14 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN15 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN16 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN17 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN18 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN19 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN20 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN21 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN22 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN23 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN24 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN25 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN26 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN27 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN28 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCBN29 xn b0n sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDAN1 xn san sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDAN2 xn san sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDAN3 xn san sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDAN4 xn san sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDAN5 xn san sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDBN1 xn sbn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDBN2 xn sbn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDBN3 xn sbn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDBN4 xn sbn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCDBN5 xn sbn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUN1 xn hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUN2 xn hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUN3 xn hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUN4 xn hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUN5 xn hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUN6 xn hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUN7 xn hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUN8 xn hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCUN9 xn hold sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
* dummy ring around the array, both plates on vss
XDUM1 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44 $ 72 units: ring of 24 x 14 sites
XDUM2 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM3 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM4 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM5 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM6 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM7 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM8 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM9 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM10 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM11 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM12 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM13 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM14 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM15 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM16 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM17 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM18 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM19 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM20 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM21 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM22 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM23 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM24 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM25 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM26 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM27 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM28 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM29 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM30 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM31 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM32 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM33 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM34 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM35 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM36 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM37 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM38 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM39 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM40 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM41 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM42 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM43 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM44 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM45 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM46 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM47 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM48 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM49 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM50 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM51 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM52 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM53 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM54 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM55 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM56 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM57 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM58 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM59 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM60 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM61 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM62 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM63 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM64 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM65 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM66 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM67 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM68 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM69 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM70 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM71 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XDUM72 vss vss sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44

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
XCT t topb sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 $ 21 fF, over the vdd rail at the centre: topb falls once t floats and takes back the charge the ties draw from t as they turn on; at 10 fF t sat 16 mV high and the hold level 19 mV low at tt against the old switch's, without it 34 and 37 mV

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
XCLP gp pgp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 $ C_L 150 fF, one capacitor beside its follower: the PMOS gate follows at 0.91
XMPGN gn psb vg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCLN gn pgn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51

* flying capacitors: vbp - vbn in hold, across C_L while sampling (top plate to vg, which equals the gate then)
XCFP1 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44 $ 29 units = C_L: the error halves each cycle
XCFP2 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP3 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP4 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP5 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP6 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP7 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP8 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP9 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP10 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP11 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP12 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP13 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP14 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP15 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP16 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP17 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP18 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP19 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP20 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP21 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP22 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP23 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP24 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP25 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP26 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP27 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP28 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFP29 fpp fnp sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XMF1P fpp psb vg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small: kept off the gate node
XMF2P fnp psd pgp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small
XMF3P fpp holdb vbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small
XMF4P fnp hold vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small
XCFN1 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN2 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN3 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN4 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN5 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN6 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN7 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN8 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN9 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN10 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN11 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN12 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN13 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN14 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN15 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN16 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN17 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN18 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN19 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN20 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN21 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN22 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN23 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN24 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN25 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN26 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN27 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN28 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XCFN29 fpn fnn sky130_fd_pr__cap_mim_m3_1 W=1.44 L=1.44
XMF1N fpn psb vg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMF2N fnn psd pgn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMF3N fpn holdb vbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMF4N fnn hold vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* push-pull followers, bodies on sources, 50 uA at tt
XMFNP vdd gp vop vop sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 as=1.16 ad=1.16 ps=8.29 pd=8.29 $ 2 x 4 um, L 0.25: gds low, gm 0.66 mS at ss_hot
XMFPP vss pgp vop vop sky130_fd_pr__pfet_01v8 L=0.18 W=32 as=4.64 ad=4.64 ps=32.29 pd=32.29 $ 4 x 8 um, L 0.18: gds halved for A_f 0.96
XMFNN vdd gn von von sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 as=1.16 ad=1.16 ps=8.29 pd=8.29 $ as P side
XMFPN vss pgn von von sky130_fd_pr__pfet_01v8 L=0.18 W=32 as=4.64 ad=4.64 ps=32.29 pd=32.29 $ as P side

.ends
