* route imbalance, capacitance of each leg of every route cell to ground
* One instance per leg: both ends of the leg are driven with 1 V AC, every
* other net of the cell sits at AC ground, and the source current gives the
* leg's capacitance to everything around it. Ports are P1 P2 N1 N2 VSS.
* Each leg must also lie between two hand bounds per micron of its wire,
* from Magic's extraction rules for a 0.5 um wire between neighbours 0.5 um
* away over the plane: area and sidewall alone, and those with the whole
* free fringe of both edges. The figure is the share of that fringe it keeps.

* ROUTE_SHORT
X11 p11 p11 0 0 0 route_short
V11 p11 0 0 ac 1
X12 0 0 n12 n12 0 route_short
V12 n12 0 0 ac 1

* ROUTE_LONG
X21 p21 p21 0 0 0 route_long
V21 p21 0 0 ac 1
X22 0 0 n22 n22 0 route_long
V22 n22 0 0 ac 1

* ROUTE_M3
X31 p31 p31 0 0 0 route_m3
V31 p31 0 0 ac 1
X32 0 0 n32 n32 0 route_m3
V32 n32 0 0 ac 1

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* LEG CAPACITANCE IN FF
let c11 = 1e15 * abs(imag(i(v11))) / omega
let c12 = 1e15 * abs(imag(i(v12))) / omega
let c21 = 1e15 * abs(imag(i(v21))) / omega
let c22 = 1e15 * abs(imag(i(v22))) / omega
let c31 = 1e15 * abs(imag(i(v31))) / omega
let c32 = 1e15 * abs(imag(i(v32))) / omega

* P AGAINST N, AGAINST THEIR MEAN
let e1 = 100 * (c11 - c12) / ((c11 + c12) / 2)
let e2 = 100 * (c21 - c22) / ((c21 + c22) / 2)
let e3 = 100 * (c31 - c32) / ((c31 + c32) / 2)

* HAND BOUNDS IN AF/UM
let m2_low = 0.5 * 133.86 + 2 * 50 / (0.5 + 0.3)
let m2_span = 2 * 67.05
let m3_low = 0.5 * 86.19 + 2 * 74 / (0.5 + 0.4)
let m3_span = 2 * 69.85

* WIRE PER LEG IN UM, LINK EXCLUDED
let wire_short = 20 - 0.14
let wire_long = 250 - 0.14
let wire_m3 = 150 - 0.14

* FRINGE SHARE OF EACH LEG
let s11 = (1000 * c11 / wire_short - m2_low) / m2_span
let s12 = (1000 * c12 / wire_short - m2_low) / m2_span
let s21 = (1000 * c21 / wire_long - m2_low) / m2_span
let s22 = (1000 * c22 / wire_long - m2_low) / m2_span
let s31 = (1000 * c31 / wire_m3 - m3_low) / m3_span
let s32 = (1000 * c32 / wire_m3 - m3_low) / m3_span

echo "cell route_short leg P capacitance $&c11 fF"
echo "leg_fringe_share = $&s11"
echo "cell route_short leg N capacitance $&c12 fF"
echo "leg_fringe_share = $&s12"
echo "imbalance_pct = $&e1"
echo "cell route_long leg P capacitance $&c21 fF"
echo "leg_fringe_share = $&s21"
echo "cell route_long leg N capacitance $&c22 fF"
echo "leg_fringe_share = $&s22"
echo "imbalance_pct = $&e2"
echo "cell route_m3 leg P capacitance $&c31 fF"
echo "leg_fringe_share = $&s31"
echo "cell route_m3 leg N capacitance $&c32 fF"
echo "leg_fringe_share = $&s32"
echo "imbalance_pct = $&e3"
.endc
.end
