* 1 V above VCM at the end of the ramp with a 662 ns time constant, within 10 mV from the 31st read
.include mdac_startup_stand_in.spice
.param stage_cm_start = 1 stage_cm_from = 200n stage_cm_tau = 662n
.param stage_cm_bump = 0 stage_cm_bump_at = 0 stage_cm_bump_width = 1n
