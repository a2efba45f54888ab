.subckt flash3 inp inn vcm fp1 fp2 fp3 fn1 fn2 fn3 clk f1 f2 f3 f4 f5 f6 f7 vdd vss

* local strobe buffer: the strobe line sees one small inverter
XPB1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 1.5 um: 3 ff on the strobe line
XNB1 clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 as=0.217 ad=0.217 ps=2.08 pd=2.08 $ as xpb1
XPB2 clkl clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: 7 strobe loads, ~100 ff, in 60 ps
XNB2 clkl clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xpb2
CWCK clkl vss 8f $ wire estimate, strobe spine over seven comparators

* comparator i decides inp - inn against (i - 4) * r8/4
XC1 inp inn fn3 fp3 clkl op1 on1 f1 fb1 vdd vss comparator
XC2 inp inn fn2 fp2 clkl op2 on2 f2 fb2 vdd vss comparator
XC3 inp inn fn1 fp1 clkl op3 on3 f3 fb3 vdd vss comparator
XC4 inp inn vcm vcm clkl op4 on4 f4 fb4 vdd vss comparator
XC5 inp inn fp1 fn1 clkl op5 on5 f5 fb5 vdd vss comparator
XC6 inp inn fp2 fn2 clkl op6 on6 f6 fb6 vdd vss comparator
XC7 inp inn fp3 fn3 clkl op7 on7 f7 fb7 vdd vss comparator

* kick-back cancellation: a dummy channel on each input, emptied as the strobe rises,
* gives back the charge that the input pairs' channels draw
XPB3 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 10 um: 14 dummies, ~90 ff, edge with the tails' fall
XNB3 clkd clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ half of xpb3
CWCD clkd vss 8f $ wire estimate, dummy strobe spine
XDP1 clkd inp clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2.5/0.5 um: nulls the pairs' differential draw, tuned at tt over 0-5 um
XDN1 clkd inn clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ matched to its xdp
XDP2 clkd inp clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2.5/0.5 um: nulls the pairs' differential draw, tuned at tt over 0-5 um
XDN2 clkd inn clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ matched to its xdp
XDP3 clkd inp clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2.5/0.5 um: nulls the pairs' differential draw, tuned at tt over 0-5 um
XDN3 clkd inn clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ matched to its xdp
XDP4 clkd inp clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2.5/0.5 um: nulls the pairs' differential draw, tuned at tt over 0-5 um
XDN4 clkd inn clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ matched to its xdp
XDP5 clkd inp clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2.5/0.5 um: nulls the pairs' differential draw, tuned at tt over 0-5 um
XDN5 clkd inn clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ matched to its xdp
XDP6 clkd inp clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2.5/0.5 um: nulls the pairs' differential draw, tuned at tt over 0-5 um
XDN6 clkd inn clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ matched to its xdp
XDP7 clkd inp clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2.5/0.5 um: nulls the pairs' differential draw, tuned at tt over 0-5 um
XDN7 clkd inn clkd vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ matched to its xdp

* wire estimates
CWIP inp vss 10f $ wire estimate, input bus over seven comparators
CWIN inn vss 10f $ wire estimate, input bus over seven comparators
.ends
