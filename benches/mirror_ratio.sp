* mirror ratio, every output of every mirror cell over its output range
* The reference current comes from an ideal source and the cascode bias
* sits 0.4 V inside the reference node, which keeps the bottom devices
* at about 0.4 V of drain-source voltage. One source walks every output
* across its range at once: 0.8 V to 2.5 V for NMOS, 2.2 V to 0.8 V below
* VDD for PMOS. Each output's current is read by its own 0 V source.

.param vsupply = {vdd}

VDD vdd 0 {vsupply}
VSWEEP walk 0 0
BN outn 0 V = 0.8 + 1.7 * v(walk)
BP outp 0 V = v(vdd) - 2.2 + 1.4 * v(walk)

* MIRROR_N_FOLD
X1 ref1 bias1 o11 o12 0 mirror_n_fold
I1 vdd ref1 0.00034
B1 bias1 0 V = v(ref1) + 0.4
V11 outn o11 0
V12 outn o12 0

* MIRROR_N_SMALL
X2 ref2 bias2 o21 o22 0 mirror_n_small
I2 vdd ref2 2e-05
B2 bias2 0 V = v(ref2) + 0.4
V21 outn o21 0
V22 outn o22 0

* MIRROR_N_THREE
X3 ref3 bias3 o31 o32 o33 0 mirror_n_three
I3 vdd ref3 1e-05
B3 bias3 0 V = v(ref3) + 0.4
V31 outn o31 0
V32 outn o32 0
V33 outn o33 0

* MIRROR_P_FOLD
X4 ref4 bias4 o41 o42 vdd mirror_p_fold
I4 ref4 0 0.0001
B4 bias4 0 V = v(ref4) - 0.4
V41 o41 outp 0
V42 o42 outp 0

* MIRROR_P_SMALL
X5 ref5 bias5 o51 o52 vdd mirror_p_small
I5 ref5 0 2e-05
B5 bias5 0 V = v(ref5) - 0.4
V51 o51 outp 0
V52 o52 outp 0

* MIRROR_P_THREE
X6 ref6 bias6 o61 o62 o63 vdd mirror_p_three
I6 ref6 0 1e-05
B6 bias6 0 V = v(ref6) - 0.4
V61 o61 outp 0
V62 o62 outp 0
V63 o63 outp 0

.control
dc VSWEEP 0 1 0.02

* WORST ERROR OF EACH OUTPUT, SIGN KEPT
let error = 100 * (i(v11) / (1 * 0.00034) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_fold output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v12) / (1 * 0.00034) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_fold output OUT2 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v21) / (1 * 2e-05) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_small output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v22) / (2 * 2e-05) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_small output OUT2 ratio 2 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v31) / (1 * 1e-05) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_three output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v32) / (1 * 1e-05) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_three output OUT2 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v33) / (1 * 1e-05) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_three output OUT3 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v41) / (1 * 0.0001) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_fold output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v42) / (1 * 0.0001) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_fold output OUT2 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v51) / (1 * 2e-05) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_small output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v52) / (2 * 2e-05) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_small output OUT2 ratio 2 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v61) / (1 * 1e-05) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_three output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v62) / (1 * 1e-05) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_three output OUT2 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v63) / (1 * 1e-05) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_three output OUT3 ratio 1 worst $&worst % from $&low % to $&high %"
.endc
.end
