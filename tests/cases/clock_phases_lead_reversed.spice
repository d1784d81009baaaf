* P1E falls 0.4 ns after P1, a lead of -0.9 ns
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p1e_f1=2.4n p1eb_f1=2.5n p1e_f2=2.4n p1eb_f2=2.5n
.ends clock_phases
