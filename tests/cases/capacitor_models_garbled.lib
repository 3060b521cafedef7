* two units with different area sigmas: which one holds is not known
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
.param cap_carea_mm='agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))'
