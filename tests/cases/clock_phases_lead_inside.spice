* lead of 0.51 ns in both periods
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p1e_f1=0.99n p1eb_f1=1.09n p1e_f2=0.99n p1eb_f2=1.09n
.ends clock_phases
