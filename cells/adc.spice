* the whole converter: clocks, bias, ladder, seven stages, flash
.subckt adc vinp vinn clk vdda vssa vcm dp1 dp2 dp3 dp4 dp5 dp6 dp7 dm1 dm2 dm3 dm4 dm5 dm6 dm7
+ f1 f2 f3 f4 f5 f6 f7
xclk clk p1 p2 p1r p2r s1 so se vdda vssa clock_gen
xlad vdda vssa vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder
xbias vdda vssa vcm vg vbp vbn vb bias_gen

* odd stages sample in p1 and hold in p2, even stages the reverse
xs1 vinp vinn a1p a1n p1 p2 p1r s1 r1p r1n dp1 dm1 vg vbp vbn vb vdda vssa stage1
xs2 a1p a1n a2p a2n p2 p1 p2r se r2p r2n dp2 dm2 vg vbp vbn vb vdda vssa stage scale=0.975
xs3 a2p a2n a3p a3n p1 p2 p1r so r3p r3n dp3 dm3 vg vbp vbn vb vdda vssa stage scale=0.950625
xs4 a3p a3n a4p a4n p2 p1 p2r se r4p r4n dp4 dm4 vg vbp vbn vb vdda vssa stage scale=0.926859
xs5 a4p a4n a5p a5n p1 p2 p1r so r5p r5n dp5 dm5 vg vbp vbn vb vdda vssa stage scale=0.903688
xs6 a5p a5n a6p a6n p2 p1 p2r se r6p r6n dp6 dm6 vg vbp vbn vb vdda vssa stage scale=0.881096
xs7 a6p a6n a7p a7n p1 p2 p1r so r7p r7n dp7 dm7 vg vbp vbn vb vdda vssa stage scale=0.859068
xfl a7p a7n vcm fp1 fp2 fp3 fn1 fn2 fn3 se f1 f2 f3 f4 f5 f6 f7 vdda vssa flash3

* stage-to-stage wires, ~60 um each on met2
cw1p a1p vssa 8f
cw1n a1n vssa 8f
cw2p a2p vssa 8f
cw2n a2n vssa 8f
cw3p a3p vssa 8f
cw3n a3n vssa 8f
cw4p a4p vssa 8f
cw4n a4n vssa 8f
cw5p a5p vssa 8f
cw5n a5n vssa 8f
cw6p a6p vssa 8f
cw6n a6n vssa 8f
cw7p a7p vssa 8f
cw7n a7n vssa 8f
.ends
