* P1B lags P1 by 0.3 ns on every edge, both high for 0.3 ns as P1 rises
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in p1b_f1=2.3n p1b_r1=3.4n p1b_f2=2.3n p1b_r2=3.4n
.ends clock_phases
