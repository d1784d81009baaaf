* lead of 0.49 ns in the first period, 1 ns in the second
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p1e_f1=1.01n p1eb_f1=1.11n
.ends clock_phases
