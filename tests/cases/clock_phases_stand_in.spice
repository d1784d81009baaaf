* clock_phases stand-in: each output is an ideal 0.5 ns ramp that starts
* its own time after a clock edge begins (f1 and f2 after the falls at 5 ns
* and 105 ns, r1 and r2 after the rises at 55 ns and 155 ns). The defaults
* give gaps of 2 ns (3.5 ns from P1E to P2), a lead of 1 ns, complements
* crossing half VDD 0.1 ns apart in the safe order, and P2 at 4.75 ns.
.subckt clock_phases_stand_in CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
+ params: ramp=0.5n
+ p1_f1=2n p1_r1=3.1n p1_f2=2n p1_r2=3.1n
+ p1b_f1=2.1n p1b_r1=3n p1b_f2=2.1n p1b_r2=3n
+ p1e_f1=0.5n p1e_r1=3.1n p1e_f2=0.5n p1e_r2=3.1n
+ p1eb_f1=0.6n p1eb_r1=3n p1eb_f2=0.6n p1eb_r2=3n
+ p2_f1=4.6n p2_r1=0.5n p2_f2=4.6n p2_r2=0.5n
+ p2b_f1=4.5n p2b_r1=0.6n p2b_f2=4.5n p2b_r2=0.6n
+ latch_f1=3n latch_r1=0.5n latch_f2=3n latch_r2=0.5n

VP1 P1 VSS pwl(0 {supply}
+ {5n + p1_f1} {supply} {5n + p1_f1 + ramp} 0
+ {55n + p1_r1} 0 {55n + p1_r1 + ramp} {supply}
+ {105n + p1_f2} {supply} {105n + p1_f2 + ramp} 0
+ {155n + p1_r2} 0 {155n + p1_r2 + ramp} {supply})
VP1B P1B VSS pwl(0 0
+ {5n + p1b_f1} 0 {5n + p1b_f1 + ramp} {supply}
+ {55n + p1b_r1} {supply} {55n + p1b_r1 + ramp} 0
+ {105n + p1b_f2} 0 {105n + p1b_f2 + ramp} {supply}
+ {155n + p1b_r2} {supply} {155n + p1b_r2 + ramp} 0)
VP1E P1E VSS pwl(0 {supply}
+ {5n + p1e_f1} {supply} {5n + p1e_f1 + ramp} 0
+ {55n + p1e_r1} 0 {55n + p1e_r1 + ramp} {supply}
+ {105n + p1e_f2} {supply} {105n + p1e_f2 + ramp} 0
+ {155n + p1e_r2} 0 {155n + p1e_r2 + ramp} {supply})
VP1EB P1EB VSS pwl(0 0
+ {5n + p1eb_f1} 0 {5n + p1eb_f1 + ramp} {supply}
+ {55n + p1eb_r1} {supply} {55n + p1eb_r1 + ramp} 0
+ {105n + p1eb_f2} 0 {105n + p1eb_f2 + ramp} {supply}
+ {155n + p1eb_r2} {supply} {155n + p1eb_r2 + ramp} 0)
VP2 P2 VSS pwl(0 0
+ {5n + p2_f1} 0 {5n + p2_f1 + ramp} {supply}
+ {55n + p2_r1} {supply} {55n + p2_r1 + ramp} 0
+ {105n + p2_f2} 0 {105n + p2_f2 + ramp} {supply}
+ {155n + p2_r2} {supply} {155n + p2_r2 + ramp} 0)
VP2B P2B VSS pwl(0 {supply}
+ {5n + p2b_f1} {supply} {5n + p2b_f1 + ramp} 0
+ {55n + p2b_r1} 0 {55n + p2b_r1 + ramp} {supply}
+ {105n + p2b_f2} {supply} {105n + p2b_f2 + ramp} 0
+ {155n + p2b_r2} 0 {155n + p2b_r2 + ramp} {supply})
VLATCH LATCH VSS pwl(0 0
+ {5n + latch_f1} 0 {5n + latch_f1 + ramp} {supply}
+ {55n + latch_r1} {supply} {55n + latch_r1 + ramp} 0
+ {105n + latch_f2} 0 {105n + latch_f2 + ramp} {supply}
+ {155n + latch_r2} {supply} {155n + latch_r2 + ramp} 0)
.ends clock_phases_stand_in
