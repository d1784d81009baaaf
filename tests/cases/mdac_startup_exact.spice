* 1 V above VCM at the end of the ramp with a 200 ns time constant
.include mdac_startup_stand_in.spice
.param stage_cm_start = 1 stage_cm_from = 200n stage_cm_tau = 200n
.param stage_cm_bump = 0 stage_cm_bump_at = 0 stage_cm_bump_width = 1n
