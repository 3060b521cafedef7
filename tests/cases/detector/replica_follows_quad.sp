* Stand-in quad whose REFk is shorted to OUTk, while OUTk falls by 100 times the mean square
* of its RF input: OUT moves as in a working detector, and OUT - REF must stay at zero.
.subckt detector_quad rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd vss
rt1 rfin1 vss 50
bsquare1 vss square1 i = 100 * v(rfin1, vss) ** 2
rsquare1 square1 vss 1
csquare1 square1 vss 1n
bout1 out1 vss v = 0.4 - v(square1, vss)
vshort1 ref1 out1 0

rt2 rfin2 vss 50
bsquare2 vss square2 i = 100 * v(rfin2, vss) ** 2
rsquare2 square2 vss 1
csquare2 square2 vss 1n
bout2 out2 vss v = 0.4 - v(square2, vss)
vshort2 ref2 out2 0

rt3 rfin3 vss 50
bsquare3 vss square3 i = 100 * v(rfin3, vss) ** 2
rsquare3 square3 vss 1
csquare3 square3 vss 1n
bout3 out3 vss v = 0.4 - v(square3, vss)
vshort3 ref3 out3 0

rt4 rfin4 vss 50
bsquare4 vss square4 i = 100 * v(rfin4, vss) ** 2
rsquare4 square4 vss 1
csquare4 square4 vss 1n
bout4 out4 vss v = 0.4 - v(square4, vss)
vshort4 ref4 out4 0
.ends
