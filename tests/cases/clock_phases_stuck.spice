* P2 held low, so it never rises after CLK falls
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB amplify P2B LATCH VDD VSS clock_phases_stand_in
RAMPLIFY amplify VSS 1k
VP2 P2 VSS 0
.ends clock_phases
