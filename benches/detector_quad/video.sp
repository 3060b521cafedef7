video: bandwidth of the detected current's path from the gate of M1 to OUT

* Each input is driven in turn from its 50 ohm port. The response is taken
* against the probed gate voltage, so the high-pass of CC and RG drops out
* and only the drain node, the follower and the 0.5 pF load are left.

vsupply vdd 0 {vdd}
vport1 rfin1 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfin2 0 dc 0 ac 0 portnum 2 z0 50
vport3 rfin3 0 dc 0 ac 0 portnum 3 z0 50
vport4 rfin4 0 dc 0 ac 0 portnum 4 z0 50
cout1 out1 0 0.5p
cout2 out2 0 0.5p
cout3 out3 0 0.5p
cout4 out4 0 0.5p
cref1 ref1 0 0.5p
cref2 ref2 0 0.5p
cref3 ref3 0 0.5p
cref4 ref4 0 0.5p
xdut rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd 0 detector_quad

.control
foreach index 1 2 3 4
  alter @vport1[acmag] = 0
  alter @vport2[acmag] = 0
  alter @vport3[acmag] = 0
  alter @vport4[acmag] = 0
  alter @vport{$index}[acmag] = 1
  ac dec 100 10k 1g
  let response = db(v(out{$index}) / v(xdut.g{$index}))
  let drop = response - response[0]
  meas ac bw_hz when drop = -3 fall = 1
  let bw = bw_hz / 1e6
  echo "bw_mhz = $&bw"
end
.endc
.end
