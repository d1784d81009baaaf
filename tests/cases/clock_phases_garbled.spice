* P1EB's source has lost its value
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E early_b P2 P2B LATCH VDD VSS clock_phases_stand_in
REARLY early_b VSS 1k
VP1EB P1EB VSS
.ends clock_phases
