* the exact case with a 30 mV bump 100 ns wide at the 12th read, which takes the common mode out of the window after the 10th
.include mdac_startup_stand_in.spice
.param stage_cm_start = 1 stage_cm_from = 200n stage_cm_tau = 200n
.param stage_cm_bump = 30m stage_cm_bump_at = 1.4001u stage_cm_bump_width = 100n
