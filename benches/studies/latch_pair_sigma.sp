latch_pair_sigma: input offset of a 1 um x 0.13 um NMOS pair, the latch of a StrongARM

* One mismatch sample a run (set the seed with -D seed=N on the command line
* of run_latch_pair_sigma.sh). The offset is the gate difference at which the
* drain currents are equal, with the pair biased as a latch starts to regenerate.

.lib cornerMOSlv.lib mos_tt_mismatch
.param vcm = 0.6
.temp 27

vdrain drain 0 0.6
vdiff diff 0 0
itail s 0 20u
xa da ga s 0 sg13_lv_nmos w=1u l=0.13u ng=1
xb db gb s 0 sg13_lv_nmos w=1u l=0.13u ng=1
vsense_a drain da 0
vsense_b drain db 0
bga ga 0 v = vcm + 0.5 * v(diff)
bgb gb 0 v = vcm - 0.5 * v(diff)

.control
dc vdiff -100m 100m 100u
let error = i(vsense_a) - i(vsense_b)
meas dc crossing find v(diff) when error = 0
let offset = crossing * 1e3
echo "offset_mv = $&offset"
quit
.endc
.end
