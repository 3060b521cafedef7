mirror_dc: output current of each mirror against its drawn ratio

* Every output is held by a B-source at the reference's own drain voltage,
* then at 0.3 V and at 0.6 V, set through vset. The error is
* I_OUT / (ratio x I_REF) - 1 in per cent, and each mirror reports the
* output with the largest error, sign kept. Two operating points at I_REF
* 1 % below and above iref give the reference's gm / I_D, which the Pelgrom
* comparison needs.

.param iref = 10u
.csparam reference = {iref}

vsupply vdd 0 {vdd}
vset set 0 0

* MIRROR_SMALL, 1:1
xsmall iref_small out_small_1 0 mirror_small
iref_small vdd iref_small {iref}
bhold_small_1 hold_small_1 0 v = v(set) > 0 ? v(set) : v(iref_small)
vsense_small_1 hold_small_1 out_small_1 0

* MIRROR_MEDIUM, 1:2
xmedium iref_medium out_medium_1 0 mirror_medium
iref_medium vdd iref_medium {iref}
bhold_medium_1 hold_medium_1 0 v = v(set) > 0 ? v(set) : v(iref_medium)
vsense_medium_1 hold_medium_1 out_medium_1 0

* MIRROR_LARGE, 1:1:1:1:1
xlarge iref_large out_large_1 out_large_2 out_large_3 out_large_4 0 mirror_large
iref_large vdd iref_large {iref}
bhold_large_1 hold_large_1 0 v = v(set) > 0 ? v(set) : v(iref_large)
bhold_large_2 hold_large_2 0 v = v(set) > 0 ? v(set) : v(iref_large)
bhold_large_3 hold_large_3 0 v = v(set) > 0 ? v(set) : v(iref_large)
bhold_large_4 hold_large_4 0 v = v(set) > 0 ? v(set) : v(iref_large)
vsense_large_1 hold_large_1 out_large_1 0
vsense_large_2 hold_large_2 out_large_2 0
vsense_large_3 hold_large_3 out_large_3 0
vsense_large_4 hold_large_4 out_large_4 0

.control
foreach level 0 0.3 0.6
  alter vset dc = $level
  op
  let small = (i(vsense_small_1) / reference - 1) * 100
  let medium = (i(vsense_medium_1) / (2 * reference) - 1) * 100
  let large = (i(vsense_large_1) / reference - 1) * 100
  let first_large = large
  let candidate = (i(vsense_large_2) / reference - 1) * 100
  if abs(candidate) > abs(large)
    let large = candidate
  end
  let candidate = (i(vsense_large_3) / reference - 1) * 100
  if abs(candidate) > abs(large)
    let large = candidate
  end
  let candidate = (i(vsense_large_4) / reference - 1) * 100
  if abs(candidate) > abs(large)
    let large = candidate
  end
  if $level = 0
    echo "error_small_pct = $&small"
    echo "error_medium_pct = $&medium"
    echo "error_large_pct = $&large"
    echo "error_large_out1_pct = $&first_large"
  end
  if $level = 0.3
    echo "error_small_0v3_pct = $&small"
    echo "error_medium_0v3_pct = $&medium"
    echo "error_large_0v3_pct = $&large"
  end
  if $level = 0.6
    echo "error_small_0v6_pct = $&small"
    echo "error_medium_0v6_pct = $&medium"
    echo "error_large_0v6_pct = $&large"
  end
end

* The two currents are set by alter from the reference vector, because a dc
* sweep takes its ends as text, which ngspice rounds to six digits.
alter vset dc = 0
foreach size small medium large
  alter iref_$size dc = reference * 0.99
  op
  set below = $curplot
  alter iref_$size dc = reference * 1.01
  op
  let gm_id = ln(1.01 / 0.99) / (v(iref_$size) - {$below}.v(iref_$size))
  echo "gm_id_$size = $&gm_id"
  alter iref_$size dc = reference
end
.endc
.end
