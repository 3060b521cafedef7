mismatch: responsivity of each detector against the quad mean at -40 dBm, 5 GHz

* SCHEDULE
* 240 samples run in CI, so the run ends before the output has settled. Each detector's
* final value is fitted to its own settling from fstart on (mismatch.py), which the
* window study compared with settled runs on the same seeds.
.param frequency = 5g
.param pin = -40
.param ton = 1n
.param fstart = 12n
.param tstop = 26n
.param periods = 5
.param va = {sqrt(8 * 50 * 1e-3 * pow(10, pin / 10))}
.csparam frequency = {frequency}
.csparam pin = {pin}
.csparam ton = {ton}
.csparam fstart = {fstart}
.csparam tstop = {tstop}
.csparam periods = {periods}

* SUPPLY AND QUAD
vdd vdd 0 {vdd}
xdut rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd 0 detector_quad

* RF SOURCES
* The sine starts at its peak, and vcancel takes away the level that a delayed sine holds
* before it starts. A sine started from zero puts charge on VB in its first half period,
* which then takes far longer to leave than the detected path takes to settle.
vemf emf cancel dc 0 sin(0 {va} {frequency} {ton} 0 90)
vcancel cancel 0 pwl(0 {-va} {ton} {-va} {ton + 1p} 0)
e1 s1 0 emf 0 1
rs1 s1 rfin1 50
e2 s2 0 emf 0 1
rs2 s2 rfin2 50
e3 s3 0 emf 0 1
rs3 s3 rfin3 50
e4 s4 0 emf 0 1
rs4 s4 rfin4 50

* OUT and REF carry no load: a load capacitor changes no settled value, and without
* the 0.5 pF the detected path settles with the load node's time constant alone.

* KLU factors the extracted quad's RC network several times faster than the default solver,
* and it needs rshunt to stay stable: Magic joins device bulks to VSS through up to 1e15 ohm.
* 1e12 ohm from every node moved resp_m40 by 2e-6 of its value on the schematic.
* vntol is 1e-12, as in the power bench, whose -60 dBm level needs it.
* At 10 ps the step is held by the truncation error of the gates' RF currents into
* their shields, not by tmax, so trtol is raised from 7 to 30. The window study checks
* each detector's deviation against 2.5 ps at trtol 7.
.options reltol=1e-7 vntol=1e-12 klu rshunt=1e12 trtol=30
.control
* Only the outputs are kept: the extracted quad has thousands of nodes.
save v(out1) v(ref1) v(out2) v(ref2) v(out3) v(ref3) v(out4) v(ref4)
tran 1p $&tstop 0 10p
let video1 = v(out1) - v(ref1)
let video2 = v(out2) - v(ref2)
let video3 = v(out3) - v(ref3)
let video4 = v(out4) - v(ref4)
set wr_singlescale
set wr_vecnames
wrdata video.txt video1 video2 video3 video4
print frequency pin ton fstart tstop periods > schedule.txt
.endc
.end
