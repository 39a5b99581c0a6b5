* mismatch parameters with the threshold coefficient cut off
.param sg13g2_lv_nmos_delvto_mm  =
.param sg13g2_lv_nmos_factuo_mm  = 0.005
