capacitor_ac: ratio error of the capacitor arrays with their extracted wiring

* BOT is driven at 1 MHz from half the supply, while TA and TB are held there
* through sense sources, so each top plate's current reads its capacitance to
* BOT with the plates biased as in use. A second run drives TA alone, and the
* current into TB reads the coupling between the two top plates, which the
* first run cannot see.

vmiddle middle 0 {vdd / 2}

* CAPACITOR_ARRAY_SMALL, 2 X 2
xsmall ta_small tb_small bot_small 0 capacitor_array_small
vbot_small bot_small middle dc 0 ac 1
vta_small ta_small middle 0
vtb_small tb_small middle 0

* CAPACITOR_ARRAY_MEDIUM, 4 X 4
xmedium ta_medium tb_medium bot_medium 0 capacitor_array_medium
vbot_medium bot_medium middle dc 0 ac 1
vta_medium ta_medium middle 0
vtb_medium tb_medium middle 0

* CAPACITOR_ARRAY_LARGE, 6 X 6
xlarge ta_large tb_large bot_large 0 capacitor_array_large
vbot_large bot_large middle dc 0 ac 1
vta_large ta_large middle 0
vtb_large tb_large middle 0

.control
let frequency = 1e6
ac lin 1 1meg 1meg
let error_small = (mag(i(vta_small)) / mag(i(vtb_small)) - 1) * 100
let ca_small = mag(i(vta_small)) / (2 * pi * frequency) * 1e15
echo "error_small_pct = $&error_small"
echo "ca_small_ff = $&ca_small"
let error_medium = (mag(i(vta_medium)) / mag(i(vtb_medium)) - 1) * 100
let ca_medium = mag(i(vta_medium)) / (2 * pi * frequency) * 1e15
echo "error_medium_pct = $&error_medium"
echo "ca_medium_ff = $&ca_medium"
let error_large = (mag(i(vta_large)) / mag(i(vtb_large)) - 1) * 100
let ca_large = mag(i(vta_large)) / (2 * pi * frequency) * 1e15
echo "error_large_pct = $&error_large"
echo "ca_large_ff = $&ca_large"

alter @vbot_small[acmag] = 0
alter @vbot_medium[acmag] = 0
alter @vbot_large[acmag] = 0
alter @vta_small[acmag] = 1
alter @vta_medium[acmag] = 1
alter @vta_large[acmag] = 1
ac lin 1 1meg 1meg
let coupling_small = mag(i(vtb_small)) / (2 * pi * frequency) * 1e15
let coupling_medium = mag(i(vtb_medium)) / (2 * pi * frequency) * 1e15
let coupling_large = mag(i(vtb_large)) / (2 * pi * frequency) * 1e15
echo "coupling_small_ff = $&coupling_small"
echo "coupling_medium_ff = $&coupling_medium"
echo "coupling_large_ff = $&coupling_large"
.endc
.end
