pair_dc: systematic input offset of the common-centroid pairs

* Both pairs see one differential gate sweep. The input offset is the
* differential voltage at which the two drain currents of a pair are equal,
* read by linear interpolation between sweep points 50 uV apart.

.param vcm = 0.7
.param vcm_pmos = 0.3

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

* PAIR_LARGE, PMOS, 20 UA TAIL FROM VDD, INPUTS AT THE DETECTOR'S LEVEL
xlarge da_large db_large ga_large gb_large s_large vdd 0 pair_large
itail_large vdd s_large 20u
vsense_a_large da_large low 0
vsense_b_large db_large low 0
vlow low 0 0.1
bga_large ga_large 0 v = vcm_pmos + 0.5 * v(diff)
bgb_large gb_large 0 v = vcm_pmos - 0.5 * v(diff)

.control
dc vdiff -50m 50m 50u
let error_small = i(vsense_a_small) - i(vsense_b_small)
let error_medium = i(vsense_a_medium) - i(vsense_b_medium)
let error_large = i(vsense_a_large) - i(vsense_b_large)
meas dc crossing_small find v(diff) when error_small = 0
meas dc crossing_medium find v(diff) when error_medium = 0
meas dc crossing_large find v(diff) when error_large = 0
let offset_small = crossing_small * 1e6
let offset_medium = crossing_medium * 1e6
let offset_large = crossing_large * 1e6
echo "offset_small_uv = $&offset_small"
echo "offset_medium_uv = $&offset_medium"
echo "offset_large_uv = $&offset_large"
.endc
.end
