.subckt clock_gen clk p1 p2 p1r p2r s1 so se vdd vss
* clock input
XMNI0 ckb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small: light load on the clock pin
XMPI0 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNI1 ckf ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the delay resistor
XMPI1 ckf ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* 1 ns edge delay: poly RC, then two inverters
XRD ckf nd vss sky130_fd_pr__res_high_po_0p35 l=7.0 $ 7k ohm: tau about 0.75 ns with 50 fF
XCD nd vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF, larger than the inverter gate
XMNI3 ndb nd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum: slow input edge, keep crowbar small
XMPI3 ndb nd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNI4 cd ndb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPI4 cd ndb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* non-overlap latch, fed back from the buffered phases so the gap holds at the pins
XMNNR1A p1i ndb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ series pmos 4x: balanced rise
XMNNR1B p1i p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPNR1A nr1s ndb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPNR1B p1i p2 nr1s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNNR2A p2i cd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMNNR2B p2i p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPNR2A nr2s cd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPNR2B p2i p1 nr2s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* phase buffers, 150 fF each
XMNB1A p1m p1i vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPB1A p1m p1i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMNB1B p1 p1m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um: 0.1 ns edge into 150 fF
XMPB1B p1 p1m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMNB2A p2m p2i vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPB2A p2m p2i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMNB2B p2 p2m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um: 0.1 ns edge into 150 fF
XMPB2B p2 p2m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58

* stage-1 strobe: two light stages from p1m track the one heavy stage to p1
XMNS1A s1m p1m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPS1A s1m p1m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNS1B s1 s1m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 1.5 um: 40 fF at the fanout of the p1 driver
XMPS1B s1 s1m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58

* strobes of stages 2-7 and the flash: so = not(p1 and not p1d), se = not(p2 and not p2d), with p1d
* and p2d the phases delayed about 2.6 ns at tt. A comparator resets as its stage starts sampling,
* as before, but decides about 2.6 ns later instead of on the clock edge 1 ns before the phase
* falls: 2.65 ns into the hold of the residue it reads at tt, 2 ns at ff_hot, 3.7 ns at ss_cold,
* where that residue is within 6, 17 and 1.3 mV of its sampled value (a quarter of the reference
* is 77 mV), and 2.2-4 ns before the residue is sampled, so the follower has recovered from the
* kick by then (on the clock edge, 0.45-0.6 ns before, it still rang). It stays in evaluation
* through its own stage's hold: the encoder drives the DAC from its outputs. Tied to the hold's
* start, the delay's spread over corners moves the strobe later where the residue settles slower
* (ss) and earlier where the kick rings longer (ff). Two poly RC sections, each sharpened by two
* inverters
XRSP1A p1m sp1a vss sky130_fd_pr__res_high_po_0p35 l=22 $ first section, 22k ohm: tau about 1.1 ns with 50 fF
XCSP1A sp1a vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF, larger than the inverter gate
XMNSP1A sp1ab sp1a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum: slow input edge, keep crowbar small
XMPSP1A sp1ab sp1a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNSP1B sp1ac sp1ab vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: drives the second resistor
XMPSP1B sp1ac sp1ab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRSP1B sp1ac sp1d vss sky130_fd_pr__res_high_po_0p35 l=22 $ second section, as the first
XCSP1B sp1d vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF
XMNSP1C sp1e sp1d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum: slow input edge
XMPSP1C sp1e sp1d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNSP1D sp1f sp1e vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ sharp edge into the nand
XMPSP1D sp1f sp1e vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNNASOA soi p1 nasos vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNNASOB nasos sp1f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPNASOA soi p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPNASOB soi sp1f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNBSOA som soi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPBSOA som soi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNBSOB so som vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um: 150 fF load
XMPBSOB so som vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
XRSP2A p2m sp2a vss sky130_fd_pr__res_high_po_0p35 l=22 $ first section, 22k ohm: tau about 1.1 ns with 50 fF
XCSP2A sp2a vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF, larger than the inverter gate
XMNSP2A sp2ab sp2a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum: slow input edge, keep crowbar small
XMPSP2A sp2ab sp2a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNSP2B sp2ac sp2ab vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: drives the second resistor
XMPSP2B sp2ac sp2ab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRSP2B sp2ac sp2d vss sky130_fd_pr__res_high_po_0p35 l=22 $ second section, as the first
XCSP2B sp2d vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF
XMNSP2C sp2e sp2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum: slow input edge
XMPSP2C sp2e sp2d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNSP2D sp2f sp2e vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ sharp edge into the nand
XMPSP2D sp2f sp2e vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNNASEA sei p2 nases vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNNASEB nases sp2f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPNASEA sei p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPNASEB sei sp2f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNBSEA sem sei vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPBSEA sem sei vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNBSEB se sem vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 um: 150 fF load
XMPBSEB se sem vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58

* reset pulse at the start of p1: p1 and not p1 delayed 0.5 ns
XRR1 p1m r1d vss sky130_fd_pr__res_high_po_0p35 l=12.0 $ 0.5 ns with 30 fF
XCR1 r1d vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 30 fF
XMNR1A p1dl r1d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum: slow input edge
XMPR1A p1dl r1d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNNRR1A p1ri p1m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMNNRR1B p1ri p1dl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPNRR1A nrr1s p1m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPNRR1B p1ri p1dl nrr1s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNR1B p1rm p1ri vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPR1B p1rm p1ri vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNR1C p1r p1rm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 80 fF load
XMPR1C p1r p1rm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* reset pulse at the start of p2: p2 and not p2 delayed 0.5 ns
XRR2 p2m r2d vss sky130_fd_pr__res_high_po_0p35 l=12.0 $ 0.5 ns with 30 fF
XCR2 r2d vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 30 fF
XMNR2A p2dl r2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum: slow input edge
XMPR2A p2dl r2d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNNRR2A p2ri p2m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMNNRR2B p2ri p2dl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPNRR2A nrr2s p2m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPNRR2B p2ri p2dl nrr2s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNR2B p2rm p2ri vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPR2B p2rm p2ri vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNR2C p2r p2rm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 80 fF load
XMPR2C p2r p2rm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire loads
CWCKB ckb vss 2f
CWCKF ckf vss 2f
CWND nd vss 2f
CWNDB ndb vss 2f
CWCD cd vss 2f
CWP1I p1i vss 2f
CWP2I p2i vss 2f
CWP1M p1m vss 2f
CWP2M p2m vss 2f
CWSP1A sp1a vss 2f
CWSP1AB sp1ab vss 2f
CWSP1AC sp1ac vss 2f
CWSP1D sp1d vss 2f
CWSP1E sp1e vss 2f
CWSP1F sp1f vss 2f
CWSP2A sp2a vss 2f
CWSP2AB sp2ab vss 2f
CWSP2AC sp2ac vss 2f
CWSP2D sp2d vss 2f
CWSP2E sp2e vss 2f
CWSP2F sp2f vss 2f
CWSOI soi vss 2f
CWSOM som vss 2f
CWSEI sei vss 2f
CWSEM sem vss 2f
CWP1DL p1dl vss 2f
CWP2DL p2dl vss 2f
CWS1M s1m vss 2f
CWP1RI p1ri vss 2f
CWP2RI p2ri vss 2f
CWP1RM p1rm vss 2f
CWP2RM p2rm vss 2f
CWP1 p1 vss 10f
CWP2 p2 vss 10f
CWP1R p1r vss 10f
CWP2R p2r vss 10f
CWS1 s1 vss 10f
CWSO so vss 10f
CWSE se vss 10f
.ends
