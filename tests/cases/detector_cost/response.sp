response: responsivity of the four detectors at -40 dBm, 5 GHz

.param frequency = 5g
.param ton = 5n
.param tstop = 290n
.csparam tstop = {tstop}

vdd vdd 0 {vdd}
xdut rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd 0 detector_quad
vemf emf 0 dc 0 sin(0 2m {frequency} {ton} 0 90)
rs1 emf rfin1 50
rs2 emf rfin2 50
rs3 emf rfin3 50
rs4 emf rfin4 50

* VIDEO LOADS
cout1 out1 0 0.5p
cref1 ref1 0 0.5p
cout2 out2 0 0.5p
cref2 ref2 0 0.5p
cout3 out3 0 0.5p
cref3 ref3 0 0.5p
cout4 out4 0 0.5p
cref4 ref4 0 0.5p

.options reltol=1e-7 vntol=1e-9 klu rshunt=1e12
.control
save v(out1) v(ref1) v(out2) v(ref2) v(out3) v(ref3) v(out4) v(ref4)
tran 1p $&tstop 0 5p
let video1 = v(out1) - v(ref1)
wrdata video.txt video1
.endc
.end
