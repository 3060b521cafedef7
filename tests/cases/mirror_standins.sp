* Stand-in mirrors for the mirror_dc bench: a resistor as the diode and
* F sources as the outputs, so the output errors are known exactly.
.subckt mirror_small iref iout1 vss
vref iref x 0
rdiode x vss 50k
f1 iout1 vss vref {small_gain}
.ends
.subckt mirror_medium iref iout1 vss
vref iref x 0
rdiode x vss 50k
f1 iout1 vss vref {2 * medium_gain}
.ends
.subckt mirror_large iref iout1 iout2 iout3 iout4 vss
vref iref x 0
rdiode x vss 50k
f1 iout1 vss vref {gain1}
f2 iout2 vss vref {gain2}
f3 iout3 vss vref {gain3}
f4 iout4 vss vref {gain4}
.ends
