* P2 pulses high for 2 ns in the middle of the first sampling phase
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB amplify P2B LATCH VDD VSS clock_phases_stand_in
VGLITCH glitch VSS pwl(0 0 80n 0 80.5n {supply} 82n {supply} 82.5n 0)
BP2 P2 VSS v = v(amplify) + v(glitch)
.ends clock_phases
