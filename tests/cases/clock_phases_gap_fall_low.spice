* P1 to P2 gap of 1.49 ns in the first period, 2 ns in the second
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p2b_f1=3.99n p2_f1=4.09n
.ends clock_phases
