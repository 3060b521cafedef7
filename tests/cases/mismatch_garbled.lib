* the nmos coefficient is not a number, and the pmos one is given twice
.param sg13g2_lv_nmos_delvto_mm  = 3.9m.v
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_delvto_mm  = 0.0023
