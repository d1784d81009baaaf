* P2 and P2B both high for 0.19 ns in both periods
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p2b_r1=0.31n p2b_r2=0.31n
.ends clock_phases
