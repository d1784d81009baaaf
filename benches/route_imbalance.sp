* route imbalance, capacitance of each leg of every route cell to ground
* One instance per leg: both ends of the leg are driven with 1 V AC, every
* other net of the cell sits at AC ground, and the source current gives the
* leg's capacitance to everything around it. Ports are P1 P2 N1 N2 VSS.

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

echo "cell route_short leg P capacitance $&c11 fF"
echo "cell route_short leg N capacitance $&c12 fF"
echo "imbalance_pct = $&e1"
echo "cell route_long leg P capacitance $&c21 fF"
echo "cell route_long leg N capacitance $&c22 fF"
echo "imbalance_pct = $&e2"
echo "cell route_m3 leg P capacitance $&c31 fF"
echo "cell route_m3 leg N capacitance $&c32 fF"
echo "imbalance_pct = $&e3"
.endc
.end
