resistor_dc: ratio error of the resistor arrays and of the ladder's segments

* A and B of each array carry equal currents into their second port, which
* sits at half the supply, and R = V / I is read between their ports. The
* ladder carries one current from T0 to T16, which sits at a quarter of the
* supply, about the detector's level. The bodies therefore see the bias to the
* substrate of their use, which moves an rppd or rhigh a little. Every figure
* is in per cent of the drawn ratio, except the ladder's tap errors, which are
* in LSB of its own span.

.param iref_rppd = 100u
.param iref_rhigh = 10u
.param iref_ladder = 20u

vmiddle middle 0 {vdd / 2}
vquarter quarter 0 {vdd / 4}

* RESISTOR_ARRAY_SMALL, RPPD
xsmall a1_small middle b1_small middle 0 resistor_array_small
ia_small 0 a1_small {iref_rppd}
ib_small 0 b1_small {iref_rppd}

* RESISTOR_ARRAY_MEDIUM, RHIGH
xmedium a1_medium middle b1_medium middle 0 resistor_array_medium
ia_medium 0 a1_medium {iref_rhigh}
ib_medium 0 b1_medium {iref_rhigh}

* RESISTOR_ARRAY_LARGE, THE LADDER
xlarge t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 quarter 0 resistor_array_large
iladder 0 t0 {iref_ladder}

.control
op
let small = ((v(a1_small) - v(middle)) / (v(b1_small) - v(middle)) - 1) * 100
let medium = ((v(a1_medium) - v(middle)) / (v(b1_medium) - v(middle)) - 1) * 100
echo "error_small_pct = $&small"
echo "error_medium_pct = $&medium"

let taps = vector(17)
let taps[0] = v(t0) - v(quarter)
let taps[1] = v(t1) - v(quarter)
let taps[2] = v(t2) - v(quarter)
let taps[3] = v(t3) - v(quarter)
let taps[4] = v(t4) - v(quarter)
let taps[5] = v(t5) - v(quarter)
let taps[6] = v(t6) - v(quarter)
let taps[7] = v(t7) - v(quarter)
let taps[8] = v(t8) - v(quarter)
let taps[9] = v(t9) - v(quarter)
let taps[10] = v(t10) - v(quarter)
let taps[11] = v(t11) - v(quarter)
let taps[12] = v(t12) - v(quarter)
let taps[13] = v(t13) - v(quarter)
let taps[14] = v(t14) - v(quarter)
let taps[15] = v(t15) - v(quarter)
let taps[16] = 0
let lsb = taps[0] / 16
let worst_segment = 0
let worst_tap = 0
let index = 1
while index < 17
  let segment = ((taps[index - 1] - taps[index]) / lsb - 1) * 100
  if abs(segment) > abs(worst_segment)
    let worst_segment = segment
  end
  let tap = (taps[0] - taps[index]) / lsb - index
  if abs(tap) > abs(worst_tap)
    let worst_tap = tap
  end
  let index = index + 1
end
let middle = (taps[0] - taps[8]) / lsb - 8
echo "error_large_pct = $&worst_segment"
echo "tap_error_large_lsb = $&worst_tap"
echo "tap8_error_large_lsb = $&middle"
.endc
.end
