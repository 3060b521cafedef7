small_am: detected amplitude of an AM carrier on detector 1 at one modulation frequency

* The carrier is a sine of peak EMF va behind 50 ohm at 5 GHz, amplitude
* modulated to the given depth at fm. The component at fm of OUT1 - REF1 is
* taken over whole periods of fm (and of the carrier) once the start-up has
* settled, by integrating against a cosine and a sine.

.param fc = 5g
.param va = {sqrt(8 * 50 * 1e-3 * pow(10, power_dbm / 10))}

vsupply vdd 0 {vdd}
bcarrier carrier 0 v = {va} * (1 + {depth} * sin(2 * pi * {fm} * time)) * sin(2 * pi * {fc} * time)
rsource1 carrier rfin1 50
rsource2 rfin2 0 50
rsource3 rfin3 0 50
rsource4 rfin4 0 50
cout1 out1 0 0.5p
cout2 out2 0 0.5p
cout3 out3 0 0.5p
cout4 out4 0 0.5p
cref1 ref1 0 0.5p
cref2 ref2 0 0.5p
cref3 ref3 0 0.5p
cref4 ref4 0 0.5p
xdut rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd 0 detector_quad

.csparam modulation = {fm}
.csparam start = {settle}
.csparam stop = {settle + periods / fm}
.options reltol = 1e-7 vntol = 1e-12 klu rshunt = 1e12

.control
save v(out1) v(ref1)
tran 5p $&stop 0 5p
let detected = v(out1) - v(ref1)
let in_phase = detected * cos(2 * pi * modulation * time)
let quadrature = detected * sin(2 * pi * modulation * time)
meas tran cos_integral integ in_phase from = $&start to = $&stop
meas tran sin_integral integ quadrature from = $&start to = $&stop
let amplitude = 2 / (stop - start) * sqrt(cos_integral ^ 2 + sin_integral ^ 2)
echo "am_amplitude_v = $&amplitude"
.endc
.end
