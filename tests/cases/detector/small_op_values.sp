small_op_values: operating point of every device that the hand calculations use

vsupply vdd 0 {vdd}
rsource1 rfin1 0 50
rsource2 rfin2 0 50
rsource3 rfin3 0 50
rsource4 rfin4 0 50
xdut rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd 0 detector_quad

* BARE PARTS AT THE CELL'S SIZES
vterminal terminal 0 1m
xtermination terminal 0 0 rppd w={rt_width} l={rt_length}
vfeed_bias feed_low 0 0.17
vfeed feed_high feed_low 1m
xfeed feed_high feed_low 0 rhigh w={rhigh_width} l={rg_length}
vcoupling coupling 0 dc 0 ac 1
xcoupling coupling 0 cap_cmim w={cc_side} l={cc_side}

.control
op
let supply = -i(vsupply)
echo "supply_a = $&supply"
let rt = 1m / -i(vterminal)
let rg = 1m / -i(vfeed)
echo "rt_ohm = $&rt"
echo "rg_ohm = $&rg"

* DEVICES
foreach device mb mcb ms sink_ms mn mc1 mc2 mc3 mc4 mcr1 mcr2 mcr3 mcr4 m1_1 m1_2 m1_3 m1_4 m1r_1 m1r_2 m1r_3 m1r_4 sf1 sf2 sf3 sf4 sfr1 sfr2 sfr3 sfr4 sink1 sink2 sink3 sink4 sinkr1 sinkr2 sinkr3 sinkr4
  foreach quantity ids gm gmb gds cgg cgsol cgdol
    let value = @n.xdut.x{$device}.nsg13_lv_nmos[{$quantity}]
    echo "{$device}_{$quantity} = $&value"
  end
end

* LOADS
foreach index 1 2 3 4
  let rl = (v(vdd) - v(xdut.l{$index})) / @n.xdut.xm1_{$index}.nsg13_lv_nmos[ids]
  let rlr = (v(vdd) - v(xdut.lr{$index})) / @n.xdut.xm1r_{$index}.nsg13_lv_nmos[ids]
  echo "rl{$index}_ohm = $&rl"
  echo "rlr{$index}_ohm = $&rlr"
end

ac lin 1 5g 5g
let cc = mag(i(vcoupling)) / (2 * pi * 5g)
echo "cc_f = $&cc"
.endc
.end
