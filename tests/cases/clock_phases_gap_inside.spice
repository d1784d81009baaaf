* P1 to P2 gap of 1.51 ns in both periods
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p2b_f1=4.01n p2_f1=4.11n p2b_f2=4.01n p2_f2=4.11n
.ends clock_phases
