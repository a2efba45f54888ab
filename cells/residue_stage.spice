.subckt residue_stage vip vin vop von dap dan ps ph pr vg vbp vbn vb vdd vss scale=1
* clock buffers, complements made here
XIS1_MN psi ps vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, input < 3 fF
XIS1_MP psi ps vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x for mobility
XIS2_MN psd psi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XIS2_MP psd psi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility
XIS3_MN psdb psd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XIS3_MP psdb psd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility
XIH1_MN phi ph vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, input < 3 fF
XIH1_MP phi ph vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x for mobility
XIH2_MN phdb phn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XIH2_MP phdb phn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility
XIH3_MN phd phdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XIH3_MP phd phdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility

* hold starts only after the top plates are open: the 0.25 ns phase gap is shorter than the bootstrap turn-off
XHD1_MN topm topc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, input < 3 fF
XHD1_MP topm topc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x for mobility
XHD2_MN topl topm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, input < 3 fF
XHD2_MP topl topm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x for mobility
XHN_MN1 phn phi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um
XHN_MN2 phn topl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um
XHN_MP1 hn_m phi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 60 ps into the clock buffers
XHN_MP2 phn topl hn_m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um
XIR1_MN pri pr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, input < 3 fF
XIR1_MP pri pr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x for mobility
XIR2_MN prd pri vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XIR2_MP prd pri vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility
XIR3_MN prdb prd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XIR3_MP prdb prd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility

* track = ps and not pr: top plates open during the reset
XNT_MN1 trk psdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um
XNT_MN2 trk prd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um
XNT_MP1 nt_m psdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 60 ps into the clock buffers
XNT_MP2 trk prd nt_m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um
XIT1_MN trkb trk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XIT1_MP trkb trk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility
XIT2_MN trkd trkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XIT2_MP trkd trkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility
XIT3_MN trkbb trkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 50 ps edges into 8 bootstrap clock inputs
XIT3_MP trkbb trkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2x for mobility
XIT4_MN trkdd trkd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 50 ps edges into 8 bootstrap clock inputs
XIT4_MP trkdd trkd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2x for mobility

* top plates open 0.15 ns after the bottom-plate ties: the ties set the sampling instant,
* the floating plates would otherwise take the tops' charge injection and lose 20% of the signal
XTD1_MN trkm trk vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long: 70 ps a stage
XTD1_MP trkm trk vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ long
XTD2_MN trkl trkm vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long: 70 ps a stage
XTD2_MP trkl trkm vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ long
XTO_MN1 topb trk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um
XTO_MN2 topb trkl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um
XTO_MP1 to_m trk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 60 ps into the clock buffers
XTO_MP2 topb trkl to_m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um
XTO1_MN top1 topb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XTO1_MP top1 topb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility
XTO2_MN topc topb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 50 ps edges into 8 bootstrap clock inputs
XTO2_MP topc topb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2x for mobility
XTO3_MN topcb top1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um: 50 ps edges into 8 bootstrap clock inputs
XTO3_MP topcb top1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2x for mobility

* top-plate switches
XBAP vip ap topc topcb vdd vss bootstrap_switch
XBXP vip xp topc topcb vdd vss bootstrap_switch
XBAN vin an topc topcb vdd vss bootstrap_switch
XBXN vin xn topc topcb vdd vss bootstrap_switch

* sampling capacitors, unit 200 fF: 150 fF would leave C_x above C_u/18
XCAP ap abp sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 $ C_a
XCBP xp b0p sky130_fd_pr__cap_mim_m3_1 W={sqrt(100-18*scale)-0.15} L={sqrt(100-18*scale)-0.15} $ C_b0 = C_u - 2 C_d
XCDAP xp sap sky130_fd_pr__cap_mim_m3_1 W={sqrt(9*scale)-0.15} L={sqrt(9*scale)-0.15} $ C_d = 0.09 C_u times scale
XCDBP xp sbp sky130_fd_pr__cap_mim_m3_1 W={sqrt(9*scale)-0.15} L={sqrt(9*scale)-0.15} $ C_d
XCAN an abn sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 $ C_a
XCBN xn b0n sky130_fd_pr__cap_mim_m3_1 W={sqrt(100-18*scale)-0.15} L={sqrt(100-18*scale)-0.15} $ C_b0
XCDAN xn san sky130_fd_pr__cap_mim_m3_1 W={sqrt(9*scale)-0.15} L={sqrt(9*scale)-0.15} $ C_d
XCDBN xn sbn sky130_fd_pr__cap_mim_m3_1 W={sqrt(9*scale)-0.15} L={sqrt(9*scale)-0.15} $ C_d

* bottom plates of both sides on the floating node t while tracking, bootstrapped: t sits at VCM
XTAP t abp trkbb trkdd vdd vss bootstrap_switch
XTBP t b0p trkbb trkdd vdd vss bootstrap_switch
XTAN t abn trkbb trkdd vdd vss bootstrap_switch
XTBN t b0n trkbb trkdd vdd vss bootstrap_switch

* reset: plates and t to vdd, so t starts from one level; C_a top is left out, its charge only moves t
XMRX1 xp prdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: 0.3 ns into C_b
XMRB1 abp prdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um
XMRC1 b0p prdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um
XMRX2 xn prdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as P side
XMRB2 abn prdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as P side
XMRC2 b0n prdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as P side
XMRT t topc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ t held at vdd whenever the ties are open: a floating t turns them on in hold

* hold: C_b0 bottom to vb, C_b top to C_a bottom, C_a top to the gate
XMH1P b0p phdb vb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 0.1 ns into C_b0
XMH2P xp phdb abp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 0.1 ns, mid-node junctions cost gain
XMH3P ap phdb gp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small: 40 ps into the gate node, C_x first
XMH1N b0n phdb vb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as P side
XMH2N xn phdb abn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as P side
XMH3N an phdb gn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as P side

* DAC slice drivers, bottoms at vss while sampling
XDA1P_MN1 sap1 phdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum
XDA1P_MN2 sap1 dap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum
XDA1P_MP1 da1p_m phdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4x: two in series
XDA1P_MP2 sap1 dap da1p_m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4x: two in series
XDA2P_MN sap2 sap1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, input < 3 fF
XDA2P_MP sap2 sap1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x for mobility
XDA3P_MN sap sap2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XDA3P_MP sap sap2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility
XDB1P_MN1 sbp1 phd db1p_m vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x: two in series
XDB1P_MN2 db1p_m dan vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x: two in series
XDB1P_MP1 sbp1 phd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x for mobility
XDB1P_MP2 sbp1 dan vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x for mobility
XDB2P_MN sbp sbp1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XDB2P_MP sbp sbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility
XDA1N_MN1 san1 phd da1n_m vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x: two in series
XDA1N_MN2 da1n_m dap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x: two in series
XDA1N_MP1 san1 phd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x for mobility
XDA1N_MP2 san1 dap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x for mobility
XDA2N_MN san san1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XDA2N_MP san san1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility
XDB1N_MN1 sbn1 phdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum
XDB1N_MN2 sbn1 dan vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum
XDB1N_MP1 db1n_m phdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4x: two in series
XDB1N_MP2 sbn1 dan db1n_m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4x: two in series
XDB2N_MN sbn2 sbn1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, input < 3 fF
XDB2N_MP sbn2 sbn1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2x for mobility
XDB3N_MN sbn sbn2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 60 ps into 25 fF of switch gates
XDB3N_MP sbn sbn2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2x for mobility

* gate precharge and level shift
XMPGP gp psdb vg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small: 0.3 ns to vg, junction on the gate counts in C_x
XMPGN gn psdb vg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as P side
XCLP gp pgp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 $ C_L 150 fF: the PMOS gate follows at 0.91, 100 fF gave 0.87
XCLN gn pgn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 $ C_L

* flying capacitors: vbp - vbn in hold, across C_L while sampling
XCFP fpp fnp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 $ 150 fF = C_L: the error halves each cycle
XCFN fpn fnn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 $ C_F
XMF1P fpp psdb gp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small: junction on the gate
XMF2P fnp psd pgp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small
XMF3P fpp phdb vbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small
XMF4P fnp phd vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small
XMF1N fpn psdb gn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as P side
XMF2N fnn psd pgn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as P side
XMF3N fpn phdb vbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as P side
XMF4N fnn phd vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as P side

* push-pull followers, bodies on sources, 50 uA at tt
XMFNP vdd gp vop vop sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 as=1.16 ad=1.16 ps=9.16 pd=9.16 $ 2 x 4 um, L 0.25: gds low, gm 0.66 mS at ss_hot
XMFPP vss pgp vop vop sky130_fd_pr__pfet_01v8 L=0.18 W=32 as=4.64 ad=4.64 ps=34.6 pd=34.6 $ 4 x 8 um, L 0.18: gds halved for A_f 0.96, V_SG 0.98 V at ss_cold
XMFNN vdd gn von von sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 as=1.16 ad=1.16 ps=9.16 pd=9.16 $ as P side
XMFPN vss pgn von von sky130_fd_pr__pfet_01v8 L=0.18 W=32 as=4.64 ad=4.64 ps=34.6 pd=34.6 $ as P side

* p-well to deep n-well junction of the NMOS follower, estimate
CDWP vop vdd 40f
CDWN von vdd 40f

* wire estimates
CWGP gp vss 1f $ gate route
CWGN gn vss 1f
CWXP xp vss 1f $ mid node
CWXN xn vss 1f
CWT t vss 2f $ bottom-plate tie across both sides
CWOP vop vss 5f $ output to next stage
CWON von vss 5f
.ends
