.subckt ladder vdd vss vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3
* main string: one 300 ohm unit (5.73 x 4 um) per R_8/8 step, every segment built of that unit so ratios hold at every res corner
* bottom leg vss to fn3: 26 + 14/15 units
XRB1 vss b1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB2 b1 b2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB3 b2 b3 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB4 b3 b4 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB5 b4 b5 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB6 b5 b6 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB7 b6 b7 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB8 b7 b8 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB9 b8 b9 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB10 b9 b10 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB11 b10 b11 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB12 b11 b12 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB13 b12 b13 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB14 b13 b14 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB15 b14 b15 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB16 b15 b16 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB17 b16 b17 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB18 b17 b18 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB19 b18 b19 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB20 b19 b20 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB21 b20 b21 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB22 b21 b22 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB23 b22 b23 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB24 b23 b24 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB25 b24 b25 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB26 b25 b26 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB27 b26 fn3 vss sky130_fd_pr__res_high_po_5p73 l=4 $ 1 || 14 units trims the leg to 26.933
XRBT1 b26 bt1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT2 bt1 bt2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT3 bt2 bt3 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT4 bt3 bt4 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT5 bt4 bt5 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT6 bt5 bt6 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT7 bt6 bt7 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT8 bt7 bt8 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT9 bt8 bt9 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT10 bt9 bt10 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT11 bt10 bt11 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT12 bt11 bt12 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT13 bt12 bt13 vss sky130_fd_pr__res_high_po_5p73 l=4
XRBT14 bt13 fn3 vss sky130_fd_pr__res_high_po_5p73 l=4

* middle: six equal steps
XRM1 fn3 fn2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRM2 fn2 fn1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRM3 fn1 vcmt vss sky130_fd_pr__res_high_po_5p73 l=4
XRM4 vcmt fp1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRM5 fp1 fp2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRM6 fp2 fp3 vss sky130_fd_pr__res_high_po_5p73 l=4

* top leg fp3 to vdd: 21 + 1/2 units
XRT1 fp3 t1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT2 t1 t2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT3 t2 t3 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT4 t3 t4 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT5 t4 t5 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT6 t5 t6 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT7 t6 t7 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT8 t7 t8 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT9 t8 t9 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT10 t9 t10 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT11 t10 t11 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT12 t11 t12 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT13 t12 t13 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT14 t13 t14 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT15 t14 t15 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT16 t15 t16 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT17 t16 t17 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT18 t17 t18 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT19 t18 t19 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT20 t19 t20 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT21 t20 t21 vss sky130_fd_pr__res_high_po_5p73 l=4
XRT22 t21 vdd vss sky130_fd_pr__res_high_po_5p73 l=4 $ two in parallel make the half unit
XRT23 t21 vdd vss sky130_fd_pr__res_high_po_5p73 l=4

* interpolating string fp1 to fp2: 36 units of 2.95 kohm (0.35 x 2 um), r7p..r1p at 1..7 units from fp1, 0.3% load on the step
XRSP1 fp1 r7p vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP2 r7p r6p vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP3 r6p r5p vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP4 r5p r4p vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP5 r4p r3p vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP6 r3p r2p vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP7 r2p r1p vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP8 r1p sp8 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP9 sp8 sp9 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP10 sp9 sp10 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP11 sp10 sp11 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP12 sp11 sp12 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP13 sp12 sp13 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP14 sp13 sp14 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP15 sp14 sp15 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP16 sp15 sp16 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP17 sp16 sp17 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP18 sp17 sp18 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP19 sp18 sp19 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP20 sp19 sp20 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP21 sp20 sp21 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP22 sp21 sp22 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP23 sp22 sp23 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP24 sp23 sp24 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP25 sp24 sp25 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP26 sp25 sp26 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP27 sp26 sp27 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP28 sp27 sp28 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP29 sp28 sp29 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP30 sp29 sp30 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP31 sp30 sp31 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP32 sp31 sp32 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP33 sp32 sp33 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP34 sp33 sp34 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP35 sp34 sp35 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSP36 sp35 fp2 vss sky130_fd_pr__res_high_po_0p35 l=2

* interpolating string fn1 to fn2: 36 units of 2.95 kohm (0.35 x 2 um), r7n..r1n at 1..7 units from fn1, 0.3% load on the step
XRSN1 fn1 r7n vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN2 r7n r6n vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN3 r6n r5n vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN4 r5n r4n vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN5 r4n r3n vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN6 r3n r2n vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN7 r2n r1n vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN8 r1n sn8 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN9 sn8 sn9 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN10 sn9 sn10 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN11 sn10 sn11 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN12 sn11 sn12 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN13 sn12 sn13 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN14 sn13 sn14 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN15 sn14 sn15 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN16 sn15 sn16 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN17 sn16 sn17 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN18 sn17 sn18 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN19 sn18 sn19 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN20 sn19 sn20 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN21 sn20 sn21 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN22 sn21 sn22 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN23 sn22 sn23 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN24 sn23 sn24 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN25 sn24 sn25 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN26 sn25 sn26 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN27 sn26 sn27 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN28 sn27 sn28 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN29 sn28 sn29 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN30 sn29 sn30 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN31 sn30 sn31 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN32 sn31 sn32 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN33 sn32 sn33 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN34 sn33 sn34 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN35 sn34 sn35 vss sky130_fd_pr__res_high_po_0p35 l=2
XRSN36 sn35 fn2 vss sky130_fd_pr__res_high_po_0p35 l=2

* vcm buffer: the tap is 4 kohm and the pin may draw 10 uA, so a two-stage amplifier in unity gain drives vcm
XRQ1 vdd q1 vss sky130_fd_pr__res_high_po_0p35 l=40 $ six 38 kohm units: 4-6 uA reference over corners
XRQ2 q1 q2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRQ3 q2 q3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRQ4 q3 q4 vss sky130_fd_pr__res_high_po_0p35 l=40
XRQ5 q4 q5 vss sky130_fd_pr__res_high_po_0p35 l=40
XRQ6 q5 qn vss sky130_fd_pr__res_high_po_0p35 l=40
XMQN qn qn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ reference diode
XMVT vt qn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail as the reference: low gm1 keeps the miller capacitor small
XMV1 vd vcm vt vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ feedback side
XMV2 vo vcmt vt vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gate on the string: no dc load on the tap
XMV3 vd vd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMV4 vo vd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMV5 vcmo vo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 8x XMV4 at 8x its current: no systematic offset
XMV6A vcmo qn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ four sinks: 20 uA, takes 10 uA pushed into the pin
XMV6B vcmo qn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMV6C vcmo qn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMV6D vcmo qn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCVC vz vo sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF miller
XRVZ vcmo vz vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20 kohm: miller zero into the left half plane
Vstbvcm vcm vcmo 0 $ stb probe: a short, loop_stability breaks the buffer loop here

* kick-back decoupling: 5 pF holds a 7 fC kick under 2 mV at the cap-low corner
XCVCM vcm vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR1P r1p vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR1N r1n vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR2P r2p vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR2N r2n vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR3P r3p vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR3N r3n vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR4P r4p vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR4N r4n vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR5P r5p vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR5N r5n vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR6P r6p vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR6N r6n vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR7P r7p vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCR7N r7n vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCFP1 fp1 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCFN1 fn1 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCFP2 fp2 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCFN2 fn2 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCFP3 fp3 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCFN3 fn3 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* estimated wire loads, 20 fF a tap
CWVCM vcm vss 20f
CWVCMT vcmt vss 20f
CWVO vo vss 3f
CWVD vd vss 3f
CWR1P r1p vss 20f
CWR1N r1n vss 20f
CWR2P r2p vss 20f
CWR2N r2n vss 20f
CWR3P r3p vss 20f
CWR3N r3n vss 20f
CWR4P r4p vss 20f
CWR4N r4n vss 20f
CWR5P r5p vss 20f
CWR5N r5n vss 20f
CWR6P r6p vss 20f
CWR6N r6n vss 20f
CWR7P r7p vss 20f
CWR7N r7n vss 20f
CWFP1 fp1 vss 20f
CWFN1 fn1 vss 20f
CWFP2 fp2 vss 20f
CWFN2 fn2 vss 20f
CWFP3 fp3 vss 20f
CWFN3 fn3 vss 20f
.ends
