.subckt comparator inp inn rp rn clk outp outn q qb vdd vss

* input row, common centroid: d a c e b b e c a d (a m1, b m2, c m3, e m4)
XM1A dl inp tails vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=3.6 as=0.81 ad=0.81 ps=4.05 pd=4.05 $ lvt for overdrive: trip moves less with input cm; w/l 6 on 4.3 um2 a side, 7.7 mv sigma
XM1B dl inp tails vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=3.6 as=0.81 ad=0.81 ps=4.05 pd=4.05 $ second unit of m1
XM2A dr inn tails vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=3.6 as=0.81 ad=0.81 ps=4.05 pd=4.05 $ matched to m1
XM2B dr inn tails vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=3.6 as=0.81 ad=0.81 ps=4.05 pd=4.05 $ matched to m1
XM3A dl rn tailr vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=3.6 as=0.81 ad=0.81 ps=4.05 pd=4.05 $ threshold pair crossed, equal to the signal pair: unit threshold gain
XM3B dl rn tailr vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=3.6 as=0.81 ad=0.81 ps=4.05 pd=4.05 $ second unit of m3
XM4A dr rp tailr vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=3.6 as=0.81 ad=0.81 ps=4.05 pd=4.05 $ matched to m3
XM4B dr rp tailr vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=3.6 as=0.81 ad=0.81 ps=4.05 pd=4.05 $ matched to m3
XMD1 tails vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=3.6 as=1.62 ad=0.81 ps=8.1 pd=4.05 $ dummy, off: row end
XMD2 tails vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.6 W=3.6 as=1.62 ad=0.81 ps=8.1 pd=4.05 $ dummy, off: row end

* clocked tails, one a pair
XMT1 tails clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.45 ad=0.9 ps=2.45 pd=4.9 $ 2 um: 0.7 ns at ss_hot; 1 um was slower and no better in cm shift
XMT2 tailr clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.45 ad=0.9 ps=2.45 pd=4.9 $ equal to xmt1

* cross-coupled inverters: nmos units a b b a, one island each; pmos a a b b
XM5A xl xr dl vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.8 ad=1.8 ps=8.9 pd=8.9 $ 8 um in two units: sigma 7 mv at ff_hot; 4/0.3 left metastable steps
XM5B xl xr dl vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.8 ad=1.8 ps=8.9 pd=8.9 $ second unit of m5
XM6A xr xl dr vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.8 ad=1.8 ps=8.9 pd=8.9 $ matched to m5
XM6B xr xl dr vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.8 ad=1.8 ps=8.9 pd=8.9 $ matched to m5
XM7A xl xr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.35 ad=0.9 ps=6.675 pd=4.45 $ 8 um in two units: 4 um gave 9.3 mv of cm shift at ss_cold
XM7B xl xr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.35 ad=0.9 ps=6.675 pd=4.45 $ second unit of m7
XM8A xr xl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.35 ad=0.9 ps=6.675 pd=4.45 $ matched to m7
XM8B xr xl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.35 ad=0.9 ps=6.675 pd=4.45 $ matched to m7

* reset
XMR1 xl clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.225 ad=0.45 ps=1.45 pd=2.9 $ 1 um: resets the latch well inside 6 ns
XMR2 xr clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.225 ad=0.45 ps=1.45 pd=2.9 $ as xmr1
XMR3 dl clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.225 ad=0.45 ps=1.45 pd=2.9 $ precharged drains: no memory of the last decision
XMR4 dr clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.225 ad=0.45 ps=1.45 pd=2.9 $ as xmr3

* output inverters
XMI1 outp xl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 as=0.3375 ad=0.675 ps=1.95 pd=3.9 $ 1.5 um: 20 ff and the latch in 0.1 ns
XMI2 outp xl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.1125 ad=0.225 ps=0.95 pd=1.9 $ weak: trips only once xl has fallen low
XMI3 outn xr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 as=0.3375 ad=0.675 ps=1.95 pd=3.9 $ matched to xmi1
XMI4 outn xr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.1125 ad=0.225 ps=0.95 pd=1.9 $ matched to xmi2

* nor sr latch, set by outp
XML1 q1 qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.45 ad=0.45 ps=2.45 pd=2.45 $ 2 um series pair: q rises into 20 ff
XML2 q outn q1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.45 ad=0.9 ps=2.45 pd=4.9 $ as xml1
XML3 q outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.189 ad=0.378 ps=1.29 pd=2.58 $ reset pulls q down
XML4 q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.189 ad=0.378 ps=1.29 pd=2.58 $ holds q low
XML5 qb1 q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.45 ad=0.45 ps=2.45 pd=2.45 $ mirror of xml1
XML6 qb outp qb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.45 ad=0.9 ps=2.45 pd=4.9 $ mirror of xml2
XML7 qb outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.189 ad=0.378 ps=1.29 pd=2.58 $ set pulls qb down
XML8 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.189 ad=0.378 ps=1.29 pd=2.58 $ holds qb low
.ends
