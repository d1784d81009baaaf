* P1B rises 0.26 ns before P1 falls
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p1b_f1=1.74n p1b_f2=1.74n
.ends clock_phases
