* P2 to P1 gap of 1.49 ns in the second period, 2 ns in the first
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p1b_r2=2.49n p1_r2=2.59n
.ends clock_phases
