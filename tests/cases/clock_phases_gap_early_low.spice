* P2 to P1E gap of 1.49 ns in the first period, P1 at 2 ns
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p1eb_r1=2.49n p1e_r1=2.59n
.ends clock_phases
