* the exact case on the stand-in with its BOUTN line garbled
.include mdac_startup_stand_in_garbled.spice
.param stage_cm_start = 1 stage_cm_from = 200n stage_cm_tau = 200n
.param stage_cm_bump = 0 stage_cm_bump_at = 0 stage_cm_bump_width = 1n
