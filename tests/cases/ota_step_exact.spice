* one pole, 4.557 ns closed, 0.324 mV at 40.21 ns
.include ota_stand_in.spice
.param ota_gm = 1.5m ota_r_fold = 1 ota_c_fold = 85.4f
.param ota_r_out = 5meg ota_c_out = 0.1p ota_g_bridge = 0 ota_g_slope = 0
.param ota_g_sense = 100u ota_r_sense = 10k ota_c_sense = 30f ota_c_gate = 30f
.param ota_g_sink = 0.2m ota_v_cmfb = 1.1 ota_i_sink = 0
.param ota_i_supply = 0.99m ota_i_supply_slope = 0
