* Ideal stand-ins for the detector quad, whose small-signal figures are known in closed form

* Each input is terminated by rt alone, so S11 = (rt - 50) / (rt + 50).
* OUT follows the gate node and the drain node, 1 kohm to VSS without noise,
* through rvideo into the bench's 0.5 pF, so the video bandwidth from either is
* 1 / (2 pi rvideo 0.5 pF). REF sits behind rref, and the
* noise of OUT - REF is that of rvideo and rref, each low-passed by 0.5 pF.
* The supply current is vdd / rsupply.

.subckt detector_quad rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd vss
rsupply vdd vss {rsupply}

* DETECTOR 1
rt1 rfin1 vss {rt1}
egate1 g1 vss rfin1 vss 1
rdrain1 d1 vss 1k noisy=0
bfollow1 shifted1 vss v = v(g1, vss) + v(d1, vss)
vout1 drive1 shifted1 {out_level1}
rvideo1 drive1 out1 {rvideo1}
vref1 refdrive1 vss {ref_level1}
rref1 refdrive1 ref1 {rref1}

* DETECTOR 2
rt2 rfin2 vss {rt2}
egate2 g2 vss rfin2 vss 1
rdrain2 d2 vss 1k noisy=0
bfollow2 shifted2 vss v = v(g2, vss) + v(d2, vss)
vout2 drive2 shifted2 {out_level2}
rvideo2 drive2 out2 {rvideo2}
vref2 refdrive2 vss {ref_level2}
rref2 refdrive2 ref2 {rref2}

* DETECTOR 3
rt3 rfin3 vss {rt3}
egate3 g3 vss rfin3 vss 1
rdrain3 d3 vss 1k noisy=0
bfollow3 shifted3 vss v = v(g3, vss) + v(d3, vss)
vout3 drive3 shifted3 {out_level3}
rvideo3 drive3 out3 {rvideo3}
vref3 refdrive3 vss {ref_level3}
rref3 refdrive3 ref3 {rref3}

* DETECTOR 4
rt4 rfin4 vss {rt4}
egate4 g4 vss rfin4 vss 1
rdrain4 d4 vss 1k noisy=0
bfollow4 shifted4 vss v = v(g4, vss) + v(d4, vss)
vout4 drive4 shifted4 {out_level4}
rvideo4 drive4 out4 {rvideo4}
vref4 refdrive4 vss {ref_level4}
rref4 refdrive4 ref4 {rref4}
.ends detector_quad
