* the switches case with its switches noisy, so each is counted twice: its own noise and the bench's 4kT Ron
.include mdac_loop_stand_in.spice
.include mdac_noise_ota.spice
.param stage_c_feedback = {c_feedback} stage_c_sample = {c_sample} stage_c_parasitic = 0.3p stage_c_plate = 0.2p
.param stage_r_flip = 100 stage_r_zero = 100 stage_switch_noisy = 1 stage_c_load = 1.5p stage_upper_sense = 1
.param stage_noise_r = 10k stage_ota_g = 0.5m
