* P2 at 5.25 ns after CLK in the first period and 4.75 ns in the second
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p2b_f1=5n p2_f1=5.1n
.ends clock_phases
