pair_dc: systematic input offset of the common-centroid pairs

* Both pairs see one differential gate sweep. The input offset is the
* differential voltage at which the two drain currents of a pair are equal,
* read by linear interpolation between sweep points 50 uV apart.

.param vcm = 0.7

vsupply vdd 0 {vdd}
vdrain drain 0 {vdd - 0.4}
vdiff diff 0 0

* PAIR_SMALL, 20 UA TAIL
xsmall da_small db_small ga_small gb_small s_small 0 pair_small
itail_small s_small 0 20u
vsense_a_small drain da_small 0
vsense_b_small drain db_small 0
bga_small ga_small 0 v = vcm + 0.5 * v(diff)
bgb_small gb_small 0 v = vcm - 0.5 * v(diff)

* PAIR_MEDIUM, 40 UA TAIL
xmedium da_medium db_medium ga_medium gb_medium s_medium 0 pair_medium
itail_medium s_medium 0 40u
vsense_a_medium drain da_medium 0
vsense_b_medium drain db_medium 0
bga_medium ga_medium 0 v = vcm + 0.5 * v(diff)
bgb_medium gb_medium 0 v = vcm - 0.5 * v(diff)

.control
dc vdiff -50m 50m 50u
let error_small = i(vsense_a_small) - i(vsense_b_small)
let error_medium = i(vsense_a_medium) - i(vsense_b_medium)
meas dc crossing_small find v(diff) when error_small = 0
meas dc crossing_medium find v(diff) when error_medium = 0
let offset_small = crossing_small * 1e6
let offset_medium = crossing_medium * 1e6
echo "offset_small_uv = $&offset_small"
echo "offset_medium_uv = $&offset_medium"
.endc
.end
