* P1EB rises 0.27 ns before P1E falls
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p1eb_f1=0.23n p1eb_f2=0.23n
.ends clock_phases
