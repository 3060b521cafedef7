* threshold coefficients in the form of the kit's mismatch library
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
