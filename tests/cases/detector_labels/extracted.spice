* detector_quad, extracted by Magic
.subckt detector_quad RFIN1 RFIN2 RFIN3 RFIN4 OUT1 OUT2 OUT3 OUT4 REF1 REF2 REF3 REF4 VDD VSS
X0 VDD__label8xt17 d1 OUT1__label6xt1 VSS sg13_lv_nmos w=2u l=1u
X1 d1__a_n2220_12466t4 g1 VSS VSS sg13_lv_nmos w=2u l=1u
Rw0 d1 d1__a_n2220_12466t4 12.5
Cw0 g1 VSS 1f
.ends
