video: bandwidth of the detected path, from a current injected at M1's drain to OUT - REF into 0.5 pF

* A small current injected at the drain of each M1 in turn stands for its detected
* current, with every input at rest in 50 ohm, so the response holds the cascode,
* the load node, the follower and the 0.5 pF loads, and nothing of the RF path.

vsupply vdd 0 {vdd}
rsource1 rfin1 0 50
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
iinject1 0 xdut.d1 dc 0 ac 0
iinject2 0 xdut.d2 dc 0 ac 0
iinject3 0 xdut.d3 dc 0 ac 0
iinject4 0 xdut.d4 dc 0 ac 0

.control
foreach index 1 2 3 4
  alter @iinject1[acmag] = 0
  alter @iinject2[acmag] = 0
  alter @iinject3[acmag] = 0
  alter @iinject4[acmag] = 0
  alter @iinject{$index}[acmag] = 1
  ac dec 100 10k 1g
  let response = db(v(out{$index}) - v(ref{$index}))
  let drop = response - response[0]
  meas ac bw_hz when drop = -3 fall = 1
  let bw = bw_hz / 1e6
  echo "bw_mhz = $&bw"
end
.endc
.end
