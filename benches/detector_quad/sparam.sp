sparam: input match of every RF input at 5 GHz

vsupply vdd 0 {vdd}
vport1 rfin1 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfin2 0 dc 0 ac 1 portnum 2 z0 50
vport3 rfin3 0 dc 0 ac 1 portnum 3 z0 50
vport4 rfin4 0 dc 0 ac 1 portnum 4 z0 50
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
sp lin 1 5g 5g
foreach index 1 2 3 4
  let s11 = db(s_{$index}_{$index})
  echo "s11_db = $&s11"
end
.endc
.end
