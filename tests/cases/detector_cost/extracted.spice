* quad_piece, two pieces each of VDD, VSS and OUT1 as Magic writes them
.subckt quad_piece OUT1 REF1 VDD VSS
X0 VDD__a1 g OUT1__b1 VSS__t1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 VDD__a1 g OUT1__b2 VSS__t2 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 REF1 VDD VSS__t2 rhigh l=43.7u w=0.5u b=0 postsim=1
X3 g REF1 cap_cmim l=26u w=26u
R0 VDD VDD__a1 0.5
R1 VSS VSS__t1 2.1
R2 VSS VSS__t2 1.7
R3 VSS__t1 VSS__t2 3.3
R4 OUT1 OUT1__b1 0.9
R5 OUT1__b1 OUT1__b2 0.4
Rfloat0 g 0 1e15
C0 OUT1__b1 REF1 1e-15
C1 OUT1__b2 VSS__t1 2e-15
C2 g VSS 3e-15
.ends quad_piece
