* LATCH starts 0.5 ns before the P1 pair is off in the first period
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in latch_f1=2n
.ends clock_phases
