.subckt bias_gen vdd vss vcm vg vbp vbn vb
* constant-gm core, 6.25 uA a branch
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ L=1: matching and low lambda
XMN2A vpd vn rs vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ four units: K = 4
XMN2B vpd vn rs vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN2C vpd vn rs vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN2D vpd vn rs vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRS rs vss vss sky130_fd_pr__res_high_po_0p35 l=12.2 $ sets gm = 1/R scaled, 6.25 uA
XMP3 vpd vpd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP4 vn vpd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* start-up: xs is pulled high until the core conducts, then vn turns it off
XMS1 xs vss vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long: under 1 uA when idle
XMS2 xs vn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ outweighs XMS1 once vn is up
XMS3 vpd xs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pulls the pmos gates down at power-up

* follower replicas at the follower's current density (one finger each)
XMRN vdd vg sn sn sky130_fd_pr__nfet_01v8_lvt L=0.25 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt in deep n-well, body on source, 6.25 uA/um as the follower
XMRNSA sn vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two 6.25 uA sinks
XMRNSB sn vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRPSA sp vpd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two 6.25 uA sources
XMRPSB sp vpd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMRP vss vbn sp sp sky130_fd_pr__pfet_01v8 L=0.18 W=8.5 as=2.465 ad=2.465 ps=17.58 pd=17.58 $ body on source; 6% over a follower finger: the pair's midpoint sits 65-215 mV over the followers' output, and at 8 um the hold current ran 0.95-1.11 times the replica's
XMRM vdd vbp sm sm sky130_fd_pr__nfet_01v8_lvt L=0.25 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ second NMOS replica, gate on vbp: sm = vbp - V_GSn
XMRMSA sm vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two 6.25 uA sinks
XMRMSB sm vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* OA: sn is held at vcm
XMOAT oat vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail 5 uA
XMOA1 oad sn oat vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOA2 oao vcm oat vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOA3 oad oad vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOA4 oao oad vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOA5 vgo oao vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ weak inversion: stays near saturation 75 mV under the rail
XMOA6 vgo vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 5 uA sink
XCOAC oaz oao sky130_fd_pr__cap_mim_m3_1 W=39 L=39 $ 3 pF miller: unity gain well under the output pole
XROAZ vgo oaz vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20 kohm: moves the miller zero into the left half plane
Vstbvg vg vgo 0 $ stb probe: a short, loop_stability breaks the vg loop here
XCVG vg vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF

* vbp is a quiet vdd: both gate levels cannot keep 0.15 V from the rails at ss_cold, and vbp only reaches pmos switches
XRVBP vdd vbp vss sky130_fd_pr__res_high_po_0p35 l=4 $ 4 kohm: 40 ns with 2 pF, 1 mV at the flying capacitors' 0.2 uA
XCVBP vbp vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF

* OB: sp is held at sm
XMOBT obt vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail 5 uA
XMOB1 obd sp obt vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOB2 obo sm obt vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOB3 obd obd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOB4 obo obd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOB5 vbno obo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ pmos output, 10/1 for the 12.5 uA sink: its gate sits at obd with its drain near vss, regulation error under 0.5 mV at four corners
XMOB6 vbno vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 12.5 uA sink: twice the output stage's gm puts its pole above the flying capacitors' 4.8 pF on vbn; in triode at ss_cold (vbn 62 mV)
XCOBC obz obo sky130_fd_pr__cap_mim_m3_1 W=39 L=39 $ 3 pF miller: unity gain well under the output pole
XROBZ vbno obz vss sky130_fd_pr__res_high_po_0p35 l=30 $ 30 kohm: the miller zero (LHP) near the output pole under the flying-capacitor load; phase margin 80-90 deg
Vstbvbn vbn vbno 0 $ stb probe
XCVBN vbn vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF: the flying capacitors' kick at each hold start stays under 2 mV pp (ss_hot)

* vb replica of the stack: m = (vdd/30 + vcm/15 + vb/4)/(1/30+1/15+1/4+1/8) equals 15/22 vg, so vb = (1.023 vg - 0.105 vdd - 0.21 vcm)/0.79.
* the stage's lift capacitor and the 2.3% on vg (37 mV) cancel the offset that the parasitics of t and the switches leave

* OC: mx is held at nx
XMOCT oct vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail 5 uA
XMOC1 ocd mx oct vss sky130_fd_pr__nfet_01v8 L=2 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ L 2: first-stage gain, as oco sits up to 0.2 V off ocd
XMOC2 oco nx oct vss sky130_fd_pr__nfet_01v8 L=2 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOC3 ocd ocd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOC4 oco ocd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOC5 vbo oco vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 10 um at L 0.5: sinks the 30-60 uA that the stacks' bottoms push into vb
XMOC6 vbo vpd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 25 uA source: keeps XMOC5 conducting at ff_hot with the stacks idle, and starts vb against the replica string
XCOCC ocz oco sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF miller: vb recovers from the stacks' kicks in 30 ns
XROCZ vbo ocz vss sky130_fd_pr__res_high_po_0p35 l=60 $ 60 kohm: moves the miller zero into the left half plane
Vstbvb vb vbo 0 $ stb probe
XCVB vb vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 $ 10 pF: 100 uA for 1 ns droops 10 mV
* 38 kohm units (0.35 x 40 um)
XRA1 vdd a1 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA2 a1 a2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA3 a2 a3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA4 a3 a4 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA5 a4 a5 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA6 a5 a6 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA7 a6 a7 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA8 a7 a8 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA9 a8 a9 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA10 a9 a10 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA11 a10 a11 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA12 a11 a12 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA13 a12 a13 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA14 a13 a14 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA15 a14 a15 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA16 a15 a16 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA17 a16 a17 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA18 a17 a18 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA19 a18 a19 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA20 a19 a20 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA21 a20 a21 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA22 a21 a22 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA23 a22 a23 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA24 a23 a24 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA25 a24 a25 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA26 a25 a26 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA27 a26 a27 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA28 a27 a28 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA29 a28 a29 vss sky130_fd_pr__res_high_po_0p35 l=40
XRA30 a29 mx vss sky130_fd_pr__res_high_po_0p35 l=40
XRB1 vcm b1 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB2 b1 b2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB3 b2 b3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB4 b3 b4 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB5 b4 b5 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB6 b5 b6 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB7 b6 b7 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB8 b7 b8 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB9 b8 b9 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB10 b9 b10 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB11 b10 b11 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB12 b11 b12 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB13 b12 b13 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB14 b13 b14 vss sky130_fd_pr__res_high_po_0p35 l=40
XRB15 b14 mx vss sky130_fd_pr__res_high_po_0p35 l=40
XRC1 vb c1 vss sky130_fd_pr__res_high_po_0p35 l=40
XRC2 c1 c2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRC3 c2 c3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRC4 c3 mx vss sky130_fd_pr__res_high_po_0p35 l=40
XRD1 mx d1 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD8 d7 vss vss sky130_fd_pr__res_high_po_0p35 l=40
* vg divider
XRE1 vg e1 vss sky130_fd_pr__res_high_po_0p35 l=40
XRE2 e1 e2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRE3 e2 e3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRE4 e3 e4 vss sky130_fd_pr__res_high_po_0p35 l=40
XRE5 e4 e5 vss sky130_fd_pr__res_high_po_0p35 l=40
XRE6 e5 e6 vss sky130_fd_pr__res_high_po_0p35 l=40
XRE7 e6 nx vss sky130_fd_pr__res_high_po_0p35 l=40
XRF1 nx f1 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF4 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF5 f4 f5 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF6 f5 f6 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF7 f6 f7 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF8 f7 f8 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF9 f8 f9 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF10 f9 f10 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF11 f10 f11 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF12 f11 f12 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF13 f12 f13 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF14 f13 f14 vss sky130_fd_pr__res_high_po_0p35 l=40
XRF15 f14 vss vss sky130_fd_pr__res_high_po_0p35 l=40

* estimated wire loads
CWVN vn vss 3f
CWVPD vpd vss 3f
CWSN sn vss 3f
CWSP sp vss 3f
CWMX mx vss 3f
CWNX nx vss 3f
CWOAD oad vss 3f
CWOAO oao vss 3f
CWOBD obd vss 3f
CWOBO obo vss 3f
CWOCD ocd vss 3f
CWOCO oco vss 3f
CWOAZ oaz vss 3f
CWOBZ obz vss 3f
CWOCZ ocz vss 3f
CWVG vg vss 20f
CWVBP vbp vss 20f
CWVBN vbn vss 20f
CWVB vb vss 20f
.ends
