* P2 rises 0.28 ns before P2B falls
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p2_f1=4.22n p2_f2=4.22n
.ends clock_phases
