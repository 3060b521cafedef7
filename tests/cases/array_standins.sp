* Stand-in arrays for the resistor_dc and capacitor_ac benches: ideal
* elements of known values, so the figures they print are known exactly.
.subckt resistor_array_small a1 a2 b1 b2 vss
ra a1 a2 {small_a}
rb b1 b2 {small_b}
.ends
.subckt resistor_array_medium a1 a2 b1 b2 vss
ra a1 a2 {medium_a}
rb b1 b2 {medium_b}
.ends
.subckt resistor_array_large t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss
r1 t0 t1 {segment1}
r2 t1 t2 {segment2}
r3 t2 t3 {segment3}
r4 t3 t4 {segment4}
r5 t4 t5 {segment5}
r6 t5 t6 {segment6}
r7 t6 t7 {segment7}
r8 t7 t8 {segment8}
r9 t8 t9 {segment9}
r10 t9 t10 {segment10}
r11 t10 t11 {segment11}
r12 t11 t12 {segment12}
r13 t12 t13 {segment13}
r14 t13 t14 {segment14}
r15 t14 t15 {segment15}
r16 t15 t16 {segment16}
.ends
.subckt capacitor_array_small ta tb bot vss
ca ta bot {small_ca}
cb tb bot {small_cb}
cab ta tb {small_cab}
.ends
.subckt capacitor_array_medium ta tb bot vss
ca ta bot {medium_ca}
cb tb bot {medium_cb}
cab ta tb {medium_cab}
.ends
.subckt capacitor_array_large ta tb bot vss
ca ta bot {large_ca}
cb tb bot {large_cb}
cab ta tb {large_cab}
.ends
