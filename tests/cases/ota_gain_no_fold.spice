* the exact stand-in without the folding nodes that the bench loads
.include ota_stand_in_no_fold.spice
.param ota_gm = 2m ota_r_fold = 1k ota_c_fold = 85.4f
.param ota_r_out = 5meg ota_c_out = 0.1p ota_g_bridge = 0 ota_g_slope = 20n
.param ota_g_sense = 100u ota_r_sense = 10k ota_c_sense = 30f ota_c_gate = 30f
.param ota_g_sink = 0.2m ota_v_cmfb = 1.1 ota_i_sink = 0
.param ota_i_supply = 0.99m ota_i_supply_slope = 0
