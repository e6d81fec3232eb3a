* sg13_lv model cards of the device voltage case, with VGB_MAX left off the PMOS RF card

.model sg13g2_lv_nmos_psp psp103va type = +1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6

.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6

.model sg13g2_lv_pmos_psp psp103va type = -1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6

.model sg13g2_lv_pmos_psp_rf pspnqs103va type = -1
+ VGS_MAX = 1.6 VGD_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
