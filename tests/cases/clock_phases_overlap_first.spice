* P1E and P1EB both high for 0.21 ns in the first period, P2 and P2B for 0.1 ns in the second
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p1eb_r1=3.31n p2b_r2=0.4n
.ends clock_phases
