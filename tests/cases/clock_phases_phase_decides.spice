* P1, P1E and P2 decide their pairs' changes on the five edges where the
* exact case has the complement, and P1B starts P1 off: gaps 1.7 ns (P1 to
* P2), 3.2, 1.9 and 1.8 ns, lead 0.95 ns, overlap 0.15 ns
.include clock_phases_stand_in.spice
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
XSTAND CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases_stand_in
+ p1_f1=2.25n p1_f2=2.25n p2_f1=4.35n p2_f2=4.35n p1e_f1=0.75n p1e_f2=0.75n
+ p2_r1=0.7n p2_r2=0.7n p1e_r1=2.9n p1e_r2=2.9n
.ends clock_phases
