am: an AM carrier on one input of the quad, with every gate, VB and OUT - REF written out

* The driven input sees a 5 GHz sine of peak EMF va behind 50 ohm, modulated to
* the given depth at fm. The other inputs rest in 50 ohm. The record starts a
* nanosecond before settle, so the reading window lies inside it.

.param fc = 5g
.param va = {sqrt(8 * 50 * 1e-3 * pow(10, power_dbm / 10))}
.param level1 = {driven == 1 ? va : 0}
.param level2 = {driven == 2 ? va : 0}
.param level3 = {driven == 3 ? va : 0}
.param level4 = {driven == 4 ? va : 0}

vsupply vdd 0 {vdd}
bcarrier1 s1 0 v = {level1} * (1 + {depth} * sin(2 * pi * {fm} * time)) * sin(2 * pi * {fc} * time)
bcarrier2 s2 0 v = {level2} * (1 + {depth} * sin(2 * pi * {fm} * time)) * sin(2 * pi * {fc} * time)
bcarrier3 s3 0 v = {level3} * (1 + {depth} * sin(2 * pi * {fm} * time)) * sin(2 * pi * {fc} * time)
bcarrier4 s4 0 v = {level4} * (1 + {depth} * sin(2 * pi * {fm} * time)) * sin(2 * pi * {fc} * time)
rsource1 s1 rfin1 50
rsource2 s2 rfin2 50
rsource3 s3 rfin3 50
rsource4 s4 rfin4 50
cout1 out1 0 0.5p
cout2 out2 0 0.5p
cout3 out3 0 0.5p
cout4 out4 0 0.5p
cref1 ref1 0 0.5p
cref2 ref2 0 0.5p
cref3 ref3 0 0.5p
cref4 ref4 0 0.5p
xdut rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd 0 detector_quad

.csparam first = {settle - 1e-9}
.csparam stop = {settle + periods / fm}
.options reltol = 1e-7 vntol = 1e-12 klu rshunt = 1e12

.control
save v(out1) v(ref1) v(out2) v(ref2) v(out3) v(ref3) v(out4) v(ref4)
save v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.gr1) v(xdut.gr2) v(xdut.gr3) v(xdut.gr4) v(xdut.vb)
tran 5p $&stop $&first 5p

* RENAMED FOR THE RECORD
let video1 = v(out1) - v(ref1)
let video2 = v(out2) - v(ref2)
let video3 = v(out3) - v(ref3)
let video4 = v(out4) - v(ref4)
let g1 = v(xdut.g1)
let g2 = v(xdut.g2)
let g3 = v(xdut.g3)
let g4 = v(xdut.g4)
let gr1 = v(xdut.gr1)
let gr2 = v(xdut.gr2)
let gr3 = v(xdut.gr3)
let gr4 = v(xdut.gr4)
let vb = v(xdut.vb)
set wr_singlescale
set wr_vecnames
wrdata am.txt video1 video2 video3 video4 g1 g2 g3 g4 gr1 gr2 gr3 gr4 vb
.endc
.end
