.subckt stage_encoder cp cm qp qm hold dp dm dap dan vdd vss

* latched bits to the correction logic
XP1 qpb qp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum-ish: 2 ff on the latch
XN1 qpb qp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xp1
XP2 dp qpb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ 10 ff in 60 ps
XN2 dp qpb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xp2
XP3 qmb qm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of xp1
XN3 qmb qm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ mirror of xn1
XP4 dm qmb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ mirror of xp2
XN4 dm qmb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of xn2

* dap = hold and cp
XP5 dapb cp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nand, 2 ff on the raw output
XP6 dapb hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xp5
XN5 dapb cp na vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.12 ps=2.26 pd=1.13 $ series pair twice the unit
XN6 na hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.12 ad=0.24 ps=1.13 pd=2.26 $ as xn5
XP7 dap dapb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 20 ff of slice driver in 60 ps
XN7 dap dapb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xp7

* dan = hold and cm
XP8 danb cm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of xp5
XP9 danb hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of xp6
XN8 danb cm nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.12 ps=2.26 pd=1.13 $ mirror of xn5
XN9 nb hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.12 ad=0.24 ps=1.13 pd=2.26 $ mirror of xn6
XP10 dan danb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror of xp7
XN10 dan danb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of xn7

* wire estimates
CWA dapb vss 0.5f $ wire estimate
CWB danb vss 0.5f $ wire estimate
CWC qpb vss 0.5f $ wire estimate
CWD qmb vss 0.5f $ wire estimate
.ends
