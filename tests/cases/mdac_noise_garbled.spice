* the ideal case with a noise resistor line that has lost its value
.include mdac_loop_stand_in.spice
.include mdac_noise_ota_garbled.spice
.param stage_c_feedback = {c_feedback} stage_c_sample = {c_sample} stage_c_parasitic = 0.3p stage_c_plate = 0.2p
.param stage_r_flip = 1m stage_r_zero = 1m stage_switch_noisy = 0 stage_c_load = 1.5p stage_upper_sense = 1
.param stage_noise_r = 10k stage_ota_g = 0.5m
