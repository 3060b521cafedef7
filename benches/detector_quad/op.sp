op: supply current of the detector quad and the resting OUT and REF levels

vsupply vdd 0 {vdd}
rsource1 rfin1 0 50
rsource2 rfin2 0 50
rsource3 rfin3 0 50
rsource4 rfin4 0 50
xdut rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd 0 detector_quad

.control
op
let current = -i(vsupply) / 4 * 1e6
echo "current_per_detector_ua = $&current"

* OUT and REF levels for the converter
foreach index 1 2 3 4
  let out = v(out$index)
  let ref = v(ref$index)
  echo "out{$index}_v = $&out"
  echo "ref{$index}_v = $&ref"
end
.endc
.end
