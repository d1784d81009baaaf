* clock_phases stand-in for the comparator decision testbench: ideal
* 0.5 ns ramps centred at the clock generator's delays at ss_hot after each
* edge of the testbench's CLK, which falls at 5 ns and every 50 ns after
* and rises 25 ns after each fall. CLK itself is not read.
.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS
.param ramp = 0.5n
VP1 P1 VSS pulse(3.3 0 {7.76n - ramp/2} {ramp} {ramp} {28.21n - ramp} 50n)
VP1B P1B VSS pulse(0 3.3 {8.04n - ramp/2} {ramp} {ramp} {26.54n - ramp} 50n)
VP1E P1E VSS pulse(3.3 0 {5.9n - ramp/2} {ramp} {ramp} {28.89n - ramp} 50n)
VP1EB P1EB VSS pulse(0 3.3 {6.22n - ramp/2} {ramp} {ramp} {28.27n - ramp} 50n)
VP2 P2 VSS pulse(0 3.3 {11.79n - ramp/2} {ramp} {ramp} {19.02n - ramp} 50n)
VP2B P2B VSS pulse(3.3 0 {11.51n - ramp/2} {ramp} {ramp} {19.59n - ramp} 50n)
VLATCH LATCH VSS pulse(0 3.3 {9.32n - ramp/2} {ramp} {ramp} {21.42n - ramp} 50n)
.ends clock_phases
