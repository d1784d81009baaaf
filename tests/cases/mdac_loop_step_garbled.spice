* the exact case with the OTA's ROUTN line garbled
.include mdac_loop_stand_in.spice
.include ota_stand_in_garbled.spice
.param stage_c_feedback = {c_feedback} stage_c_sample = {c_sample} stage_c_parasitic = 0.3p stage_c_plate = 0.2p
.param stage_r_flip = 1 stage_r_zero = 1 stage_switch_noisy = 0 stage_c_load = 1.5p stage_upper_sense = 1
.param ota_gm = 2m ota_r_fold = 1k ota_c_fold = 85.4f
.param ota_r_out = 5meg ota_c_out = 0.1p ota_g_bridge = 0 ota_g_slope = 20n
.param ota_g_sense = 100u ota_r_sense = 10k ota_c_sense = 30f ota_c_gate = 30f
.param ota_g_sink = 0.2m ota_v_cmfb = 1.1 ota_i_sink = 0
.param ota_i_supply = 0.99m ota_i_supply_slope = 0
