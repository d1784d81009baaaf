* the latches take the pair from P1's fall on, before ready
.include decision_logic_stand_in.spice
.param dl_ready = 0 dl_break = 1 dl_swap = 0 dl_sense = 0.05 dl_r = 400
.param dl_on = 1 dl_off = 0 dl_on_b = 0 dl_off_b = 1
