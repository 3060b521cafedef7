* Stand-in quad: OUTk falls by gaink (v^2 - compressionk v^4) of its RF input, through a 1 ns
* filter, and REFk holds 0.4 V. A matched input sees half the EMF, so the responsivity is
* 50 gaink (1 - 75 compressionk P) V/W at an available power P. Each output carries
* 10 fF, as the quad's own do, which keeps ngspice's time step control on the outputs
* of a deck that loads them with nothing.
.subckt detector_quad rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd vss
rt1 rfin1 vss 50
bsquare1 vss square1 i = {gain1} * (v(rfin1, vss) ** 2 - {compression1} * v(rfin1, vss) ** 4)
rsquare1 square1 vss 1
csquare1 square1 vss 1n
bout1 out1 vss v = 0.4 - v(square1, vss)
vref1 ref1 vss 0.4
cout1 out1 vss 10f

rt2 rfin2 vss 50
bsquare2 vss square2 i = {gain2} * (v(rfin2, vss) ** 2 - {compression2} * v(rfin2, vss) ** 4)
rsquare2 square2 vss 1
csquare2 square2 vss 1n
bout2 out2 vss v = 0.4 - v(square2, vss)
vref2 ref2 vss 0.4
cout2 out2 vss 10f

rt3 rfin3 vss 50
bsquare3 vss square3 i = {gain3} * (v(rfin3, vss) ** 2 - {compression3} * v(rfin3, vss) ** 4)
rsquare3 square3 vss 1
csquare3 square3 vss 1n
bout3 out3 vss v = 0.4 - v(square3, vss)
vref3 ref3 vss 0.4
cout3 out3 vss 10f

rt4 rfin4 vss 50
bsquare4 vss square4 i = {gain4} * (v(rfin4, vss) ** 2 - {compression4} * v(rfin4, vss) ** 4)
rsquare4 square4 vss 1
csquare4 square4 vss 1n
bout4 out4 vss v = 0.4 - v(square4, vss)
vref4 ref4 vss 0.4
cout4 out4 vss 10f
.ends
