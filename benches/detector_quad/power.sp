power: responsivity of the four detectors from -60 to -25 dBm in 5 dB steps, 5 GHz

* SCHEDULE
* Each level lasts tlevel, in which the response of the extracted quad settles to 0.1 % of
* the step at every corner. The eight levels are the eight vlevel sources below.
.func emf(dbm) {sqrt(8 * 50 * 1e-3 * pow(10, dbm / 10))}
.param frequency = 5g
.param pin_first = -60
.param pin_step = 5
.param levels = 8
.param pin_reference = -50
.param ton = 1n
.param tlevel = 50n
.param periods = 5
.csparam frequency = {frequency}
.csparam pin_first = {pin_first}
.csparam pin_step = {pin_step}
.csparam levels = {levels}
.csparam pin_reference = {pin_reference}
.csparam ton = {ton}
.csparam tlevel = {tlevel}
.csparam periods = {periods}
.csparam tstop = {ton + levels * tlevel}

* SUPPLY AND QUAD
vdd vdd 0 {vdd}
xdut rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd 0 detector_quad

* RF SOURCES
* Each source adds one step of amplitude. It starts at its peak on a whole period, so that the
* sine runs on unbroken, and vcancel takes away the levels that the sources hold before they
* start. Started from zero, each step puts charge on VB, which then takes far longer to leave
* than the detected path takes to settle.
vlevel1 emf step1 dc 0 sin(0 {emf(pin_first)} {frequency} {ton} 0 90)
vlevel2 step1 step2 dc 0 sin(0 {emf(pin_first + 1 * pin_step) - emf(pin_first)} {frequency} {ton + tlevel} 0 90)
vlevel3 step2 step3 dc 0 sin(0 {emf(pin_first + 2 * pin_step) - emf(pin_first + 1 * pin_step)} {frequency} {ton + 2 * tlevel} 0 90)
vlevel4 step3 step4 dc 0 sin(0 {emf(pin_first + 3 * pin_step) - emf(pin_first + 2 * pin_step)} {frequency} {ton + 3 * tlevel} 0 90)
vlevel5 step4 step5 dc 0 sin(0 {emf(pin_first + 4 * pin_step) - emf(pin_first + 3 * pin_step)} {frequency} {ton + 4 * tlevel} 0 90)
vlevel6 step5 step6 dc 0 sin(0 {emf(pin_first + 5 * pin_step) - emf(pin_first + 4 * pin_step)} {frequency} {ton + 5 * tlevel} 0 90)
vlevel7 step6 step7 dc 0 sin(0 {emf(pin_first + 6 * pin_step) - emf(pin_first + 5 * pin_step)} {frequency} {ton + 6 * tlevel} 0 90)
vlevel8 step7 cancel dc 0 sin(0 {emf(pin_first + 7 * pin_step) - emf(pin_first + 6 * pin_step)} {frequency} {ton + 7 * tlevel} 0 90)
vcancel cancel 0 pwl(0 {-emf(pin_first + 7 * pin_step)}
+ {ton} {-emf(pin_first + 7 * pin_step)}
+ {ton + 1p} {emf(pin_first) - emf(pin_first + 7 * pin_step)}
+ {ton + tlevel} {emf(pin_first) - emf(pin_first + 7 * pin_step)}
+ {ton + tlevel + 1p} {emf(pin_first + 1 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 2 * tlevel} {emf(pin_first + 1 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 2 * tlevel + 1p} {emf(pin_first + 2 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 3 * tlevel} {emf(pin_first + 2 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 3 * tlevel + 1p} {emf(pin_first + 3 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 4 * tlevel} {emf(pin_first + 3 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 4 * tlevel + 1p} {emf(pin_first + 4 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 5 * tlevel} {emf(pin_first + 4 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 5 * tlevel + 1p} {emf(pin_first + 5 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 6 * tlevel} {emf(pin_first + 5 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 6 * tlevel + 1p} {emf(pin_first + 6 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 7 * tlevel} {emf(pin_first + 6 * pin_step) - emf(pin_first + 7 * pin_step)}
+ {ton + 7 * tlevel + 1p} 0)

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
* The -60 dBm level is a drop of a few microvolts, and node voltages near 0 V converge to
* vntol alone. At vntol 1e-9 that level of the extracted quad read 4 % high at a 5 ps step
* and 40 % high at 1.25 ps; at 1e-12 it holds within 0.1 % from 10 ps to 2.5 ps.
.options reltol=1e-7 vntol=1e-12 klu rshunt=1e12
.control
* Only the outputs are kept: the extracted quad has thousands of nodes.
save v(out1) v(ref1) v(out2) v(ref2) v(out3) v(ref3) v(out4) v(ref4)
tran 1p $&tstop 0 5p
let video1 = v(out1) - v(ref1)
let video2 = v(out2) - v(ref2)
let video3 = v(out3) - v(ref3)
let video4 = v(out4) - v(ref4)
set wr_singlescale
set wr_vecnames
wrdata video.txt video1 video2 video3 video4
print frequency pin_first pin_step levels pin_reference ton tlevel periods tstop > schedule.txt
.endc
.end
