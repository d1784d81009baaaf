* P2B falls 0.5 ns before the P1 pair is off, in both periods
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p2b_f1=2n p2_f1=2.1n p2b_f2=2n p2_f2=2.1n
.ends clock_phases
