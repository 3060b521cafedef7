noise: output noise density of OUT - REF at 1 MHz with the inputs at rest

vsupply vdd 0 {vdd}
vinput1 source1 0 dc 0 ac 1
vinput2 source2 0 dc 0 ac 1
vinput3 source3 0 dc 0 ac 1
vinput4 source4 0 dc 0 ac 1
rsource1 source1 rfin1 50
rsource2 source2 rfin2 50
rsource3 source3 rfin3 50
rsource4 source4 rfin4 50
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
  noise v(out{$index}, ref{$index}) vinput{$index} lin 1 1meg 1meg
  let density = onoise_spectrum * 1e9
  echo "onoise_1mhz = $&density"
end
.endc
.end
