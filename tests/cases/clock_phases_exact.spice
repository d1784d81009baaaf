* the stand-in's own timing: gaps 2 ns, lead 1 ns, no overlap, P2 at 4.75 ns
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in
.ends clock_phases
