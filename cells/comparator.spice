.subckt comparator inp inn rp rn clk outp outn q qb vdd vss

* signal pair
XM1 dl inp tails vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ lvt for overdrive: trip moves less with input cm; wl 3 um2 for sigma 6 mv over four devices
XM2 dr inn tails vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ matched to xm1

* threshold pair, crossed
XM3 dl rn tailr vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ equal to the signal pair: unit threshold gain
XM4 dr rp tailr vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ matched to xm3

* clocked tails, one a pair
XMT1 tails clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 0.6 ns at ss_hot; 1 um was slower and no better in cm shift
XMT2 tailr clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ equal to xmt1

* cross-coupled inverters
XM5 xl xr dl vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: regeneration gm against offset
XM6 xr xl dr vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xm5
XM7 xl xr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: pulls the winner up in 0.1 ns
XM8 xr xl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xm7

* reset
XMR1 xl clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: resets 10 ff well inside 6 ns
XMR2 xr clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xmr1
XMR3 dl clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ precharged drains: no memory of the last decision
XMR4 dr clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xmr3

* output inverters
XMI1 outp xl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 1.5 um: 20 ff and the latch in 0.1 ns
XMI2 outp xl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ weak: trips only once xl has fallen low
XMI3 outn xr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ matched to xmi1
XMI4 outn xr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matched to xmi2

* nor sr latch, set by outp
XML1 q1 qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.29 ps=4.58 pd=2.29 $ 2 um series pair: q rises into 20 ff
XML2 q outn q1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.29 ad=0.58 ps=2.29 pd=4.58 $ as xml1
XML3 q outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ reset pulls q down
XML4 q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ holds q low
XML5 qb1 q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.29 ps=4.58 pd=2.29 $ mirror of xml1
XML6 qb outp qb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.29 ad=0.58 ps=2.29 pd=4.58 $ mirror of xml2
XML7 qb outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ set pulls qb down
XML8 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ holds qb low

* wire estimates
CWDL dl vss 1f $ wire estimate
CWDR dr vss 1f $ wire estimate
CWXL xl vss 1.5f $ wire estimate
CWXR xr vss 1.5f $ wire estimate
CWOP outp vss 1f $ wire estimate
CWON outn vss 1f $ wire estimate
CWQ q vss 1f $ wire estimate
CWQB qb vss 1f $ wire estimate
.ends
