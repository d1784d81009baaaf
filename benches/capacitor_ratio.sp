* capacitor ratio, every bank of every array against its first bank
* One instance per bank: the bank's bottom net is driven with 1 V AC, every
* other net sits at AC ground, and the current into the bank's top net gives
* the capacitance between its own plates, coupling included. One kit unit of
* each drawn size is measured the same way. Wiring can only add to a bank,
* so a bank below its unit count times the kit unit has lost an element.



* KIT UNITS
XU2 tu2 bu2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
VU2T tu2 0 0
VU2B bu2 0 0 ac 1
XU4 tu4 bu4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
VU4T tu4 0 0
VU4B bu4 0 0 ac 1
XU8 tu8 bu8 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
VU8T tu8 0 0
VU8B bu8 0 0 ac 1

* CAP_PAIR_SMALL
X11 t11 b11 0 0 cap_pair_small
V11T t11 0 0
V11B b11 0 0 ac 1
X12 t12 0 b12 0 cap_pair_small
V12T t12 0 0
V12B b12 0 0 ac 1

* CAP_BINARY
X21 t21 b21 0 0 0 0 cap_binary
V21T t21 0 0
V21B b21 0 0 ac 1
X22 t22 0 b22 0 0 0 cap_binary
V22T t22 0 0
V22B b22 0 0 ac 1
X23 t23 0 0 b23 0 0 cap_binary
V23T t23 0 0
V23B b23 0 0 ac 1
X24 t24 0 0 0 b24 0 cap_binary
V24T t24 0 0
V24B b24 0 0 ac 1

* CAP_STAGE, SUMP SUMN BSP BFP BSN BFN VSS
X31 t31 0 b31 0 0 0 0 cap_stage
V31T t31 0 0
V31B b31 0 0 ac 1
X32 t32 0 0 b32 0 0 0 cap_stage
V32T t32 0 0
V32B b32 0 0 ac 1
X33 0 t33 0 0 b33 0 0 cap_stage
V33T t33 0 0
V33B b33 0 0 ac 1
X34 0 t34 0 0 0 b34 0 cap_stage
V34T t34 0 0
V34B b34 0 0 ac 1

* CAP_PAIR_MINIMUM
X41 t41 b41 0 0 cap_pair_minimum
V41T t41 0 0
V41B b41 0 0 ac 1
X42 t42 0 b42 0 cap_pair_minimum
V42T t42 0 0
V42B b42 0 0 ac 1

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* BANK CAPACITANCE IN FF
let unit2 = 1e15 * abs(imag(i(vu2t))) / omega
let unit4 = 1e15 * abs(imag(i(vu4t))) / omega
let unit8 = 1e15 * abs(imag(i(vu8t))) / omega
let c11 = 1e15 * abs(imag(i(v11t))) / omega
let c12 = 1e15 * abs(imag(i(v12t))) / omega
let c21 = 1e15 * abs(imag(i(v21t))) / omega
let c22 = 1e15 * abs(imag(i(v22t))) / omega
let c23 = 1e15 * abs(imag(i(v23t))) / omega
let c24 = 1e15 * abs(imag(i(v24t))) / omega
let c31 = 1e15 * abs(imag(i(v31t))) / omega
let c32 = 1e15 * abs(imag(i(v32t))) / omega
let c33 = 1e15 * abs(imag(i(v33t))) / omega
let c34 = 1e15 * abs(imag(i(v34t))) / omega
let c41 = 1e15 * abs(imag(i(v41t))) / omega
let c42 = 1e15 * abs(imag(i(v42t))) / omega

* EACH BANK AGAINST THE FIRST, PER UNIT
let e12 = 100 * ((c12 / 4) / (c11 / 4) - 1)
let e22 = 100 * ((c22 / 4) / (c21 / 2) - 1)
let e23 = 100 * ((c23 / 8) / (c21 / 2) - 1)
let e24 = 100 * ((c24 / 16) / (c21 / 2) - 1)
let e32 = 100 * ((c32 / 8) / (c31 / 8) - 1)
let e33 = 100 * ((c33 / 8) / (c31 / 8) - 1)
let e34 = 100 * ((c34 / 8) / (c31 / 8) - 1)
let e42 = 100 * ((c42 / 4) / (c41 / 4) - 1)

* EACH BANK OVER ITS KIT UNITS
let x11 = 100 * (c11 / (4 * unit4) - 1)
let x12 = 100 * (c12 / (4 * unit4) - 1)
let x21 = 100 * (c21 / (2 * unit8) - 1)
let x22 = 100 * (c22 / (4 * unit8) - 1)
let x23 = 100 * (c23 / (8 * unit8) - 1)
let x24 = 100 * (c24 / (16 * unit8) - 1)
let x31 = 100 * (c31 / (8 * unit8) - 1)
let x32 = 100 * (c32 / (8 * unit8) - 1)
let x33 = 100 * (c33 / (8 * unit8) - 1)
let x34 = 100 * (c34 / (8 * unit8) - 1)
let x41 = 100 * (c41 / (4 * unit2) - 1)
let x42 = 100 * (c42 / (4 * unit2) - 1)

echo "kit unit 2 um $&unit2 fF, 4 um $&unit4 fF, 8 um $&unit8 fF"
echo "bank_excess_pct = $&x11"
echo "bank_excess_pct = $&x12"
echo "bank_excess_pct = $&x21"
echo "bank_excess_pct = $&x22"
echo "bank_excess_pct = $&x23"
echo "bank_excess_pct = $&x24"
echo "bank_excess_pct = $&x31"
echo "bank_excess_pct = $&x32"
echo "bank_excess_pct = $&x33"
echo "bank_excess_pct = $&x34"
echo "bank_excess_pct = $&x41"
echo "bank_excess_pct = $&x42"
echo "cell cap_pair_small bank A units 4 capacitance $&c11 fF"
echo "ratio_error_pct = $&e12"
echo "cell cap_pair_small bank B units 4 capacitance $&c12 fF"
echo "cell cap_binary bank C1 units 2 capacitance $&c21 fF"
echo "ratio_error_pct = $&e22"
echo "cell cap_binary bank C2 units 4 capacitance $&c22 fF"
echo "ratio_error_pct = $&e23"
echo "cell cap_binary bank C4 units 8 capacitance $&c23 fF"
echo "ratio_error_pct = $&e24"
echo "cell cap_binary bank C8 units 16 capacitance $&c24 fF"
echo "cell cap_stage bank CSP units 8 capacitance $&c31 fF"
echo "ratio_error_pct = $&e32"
echo "cell cap_stage bank CFP units 8 capacitance $&c32 fF"
echo "ratio_error_pct = $&e33"
echo "cell cap_stage bank CSN units 8 capacitance $&c33 fF"
echo "ratio_error_pct = $&e34"
echo "cell cap_stage bank CFN units 8 capacitance $&c34 fF"
echo "cell cap_pair_minimum bank A units 4 capacitance $&c41 fF"
echo "ratio_error_pct = $&e42"
echo "cell cap_pair_minimum bank B units 4 capacitance $&c42 fF"
.endc
.end
