* the area sigma in the form of the kit's capacitor mismatch library
.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
.ends
