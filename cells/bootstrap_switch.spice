.subckt bootstrap_switch vin vout clk clkb vdd vss
* main switch, gate held at vin + vdd while clk is high
XMS vout gate vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2 fingers of 3 um, drain shared: 150 ohm at ss_cold, 2 fF on the sampling plate

* boot capacitor, 5x the gate node so the overdrive loses < 0.2 V
XCB top bot sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 $ 150 fF

* recharge while off
XMP1 top gate vdd top sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ weak: refills 50 fC in the off phase, yet barely drains top while XMB turns off
XMN1 bot clkbd2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: same

* turn-off order: XMP2 off at once, gate down after 0.1 ns, bottom down after 0.2 ns.
* pulling gate or bottom while XMP2 and XMB still conduct drags vin with the boot capacitor
XID1 clkbm clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum
XID2 clkbm clkb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long: slow fall sets the delay
XID3 clkbd clkbm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives XMN2
XID4 clkbd clkbm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2:1
XID5 clkbn clkbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum
XID6 clkbn clkbd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long: second delay
XID7 clkbd2 clkbn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives XMN1
XID8 clkbd2 clkbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum

* on: boot capacitor across gate and vin
XMB bot gateb vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 1.5 um: bottom follows vin within 0.1 ns
XMP2B gateb pgt top top sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small: lifts only the gate of XMB
XMP2 gate pgt top top sky130_fd_pr__pfet_01v8 L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long: |V_T| above vin while pgt sits at vdd and top is still high
XMN5 pgt clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ small: only the gate of XMP2
XMP4 pgt clk vdd top sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: pgt to vdd 30 ps after the clk edge, holds XMP2 off while off; well on top

* off: gate to vss through a cascode on pgt, so the gate falls only once XMP2 is off
XMN3 gate pgt mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um: gate off in 50 ps, the gate reaches 2 x vdd
XMN2 mid clkbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ same

* XMB has its own gate, pulled down at the clock edge: bottom cut from vin before top and bottom fall
XMN3B gateb vdd midb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: XMB gate off in 40 ps
XMN2B midb clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same

* wire estimate
CWG gate vss 1f $ gate route
.ends
