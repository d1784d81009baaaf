* mirror ratio, every output of every mirror cell over its output range
* The reference current comes from an ideal source and the cascode bias
* sits 0.4 V inside the reference node, which keeps the bottom devices
* at about 0.4 V of drain-source voltage. One source walks every output
* across its range at once: 0.8 V to 2.5 V for NMOS, 2.2 V to 0.8 V below
* VDD for PMOS. Each output's current and the current into REF are read by
* their own 0 V sources, and each output is taken against the reference
* current read there, so a reference that is lost reads as such. The
* operating point search is bounded, so a broken netlist fails in seconds.

.param vsupply = {vdd}

VDD vdd 0 {vsupply}
VSWEEP walk 0 0
BN outn 0 V = 0.8 + 1.7 * v(walk)
BP outp 0 V = v(vdd) - 2.2 + 1.4 * v(walk)

* MIRROR_N_FOLD
X1 ref1 bias1 o11 o12 0 mirror_n_fold
I1 vdd sense1 0.00034
VR1 sense1 ref1 0
B1 bias1 0 V = v(ref1) + 0.4
V11 outn o11 0
V12 outn o12 0

* MIRROR_N_SMALL
X2 ref2 bias2 o21 o22 0 mirror_n_small
I2 vdd sense2 2e-05
VR2 sense2 ref2 0
B2 bias2 0 V = v(ref2) + 0.4
V21 outn o21 0
V22 outn o22 0

* MIRROR_N_THREE
X3 ref3 bias3 o31 o32 o33 0 mirror_n_three
I3 vdd sense3 1e-05
VR3 sense3 ref3 0
B3 bias3 0 V = v(ref3) + 0.4
V31 outn o31 0
V32 outn o32 0
V33 outn o33 0

* MIRROR_P_FOLD
X4 ref4 bias4 o41 o42 vdd mirror_p_fold
I4 sense4 0 0.0001
VR4 ref4 sense4 0
B4 bias4 0 V = v(ref4) - 0.4
V41 o41 outp 0
V42 o42 outp 0

* MIRROR_P_SMALL
X5 ref5 bias5 o51 o52 vdd mirror_p_small
I5 sense5 0 2e-05
VR5 ref5 sense5 0
B5 bias5 0 V = v(ref5) - 0.4
V51 o51 outp 0
V52 o52 outp 0

* MIRROR_P_THREE
X6 ref6 bias6 o61 o62 o63 vdd mirror_p_three
I6 sense6 0 1e-05
VR6 ref6 sense6 0
B6 bias6 0 V = v(ref6) - 0.4
V61 o61 outp 0
V62 o62 outp 0
V63 o63 outp 0

* MIRROR_P_TAPS, taps left open
X7 ref7 bias7 o71 o72 tap71 tap72 vdd mirror_p_taps
I7 sense7 0 0.0001
VR7 ref7 sense7 0
B7 bias7 0 V = v(ref7) - 0.4
V71 o71 outp 0
V72 o72 outp 0

* MIRROR_N_SINK
* The cell has no reference device, so REF is fed from kit devices of the
* unit's size (8 fingers of 10/2 um): a bottom device with its gate on REF
* and a cascode on BIAS whose drain is REF, as in the drawn references. A
* lone diode would hold its drain at VGS, about 1 V against 0.3 V on the
* bottom row, and read the outputs 3 % to 5 % low.
X8 ref8 bias8 o81 o82 0 mirror_n_sink
I8 vdd sense8 0.0001
VR8 sense8 ref8 0
XK8 kit8 ref8 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 m=8
XKC8 ref8 bias8 kit8 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 m=8
B8 bias8 0 V = v(ref8) + 0.4
V81 outn o81 0
V82 outn o82 0

* MIRROR_N_LONG
X9 ref9 bias9 o91 o92 0 mirror_n_long
I9 vdd sense9 1e-05
VR9 sense9 ref9 0
B9 bias9 0 V = v(ref9) + 0.4
V91 outn o91 0
V92 outn o92 0

.options itl1=100 itl2=50 gminsteps=10 srcsteps=10

.control
set num_threads=1
dc VSWEEP 0 1 0.02

* REFERENCE CURRENT OF EACH MIRROR, SIGN KEPT
let error = 100 * (i(vr1) / 0.00034 - 1)
let worst = vecmax(abs(error))
if vecmax(error) < worst
  let worst = -worst
end
echo "reference_error_pct = $&worst"
let read = i(vr1)[0]
echo "cell mirror_n_fold reference 0.00034 A read $&read A"
let error = 100 * (i(vr2) / 2e-05 - 1)
let worst = vecmax(abs(error))
if vecmax(error) < worst
  let worst = -worst
end
echo "reference_error_pct = $&worst"
let read = i(vr2)[0]
echo "cell mirror_n_small reference 2e-05 A read $&read A"
let error = 100 * (i(vr3) / 1e-05 - 1)
let worst = vecmax(abs(error))
if vecmax(error) < worst
  let worst = -worst
end
echo "reference_error_pct = $&worst"
let read = i(vr3)[0]
echo "cell mirror_n_three reference 1e-05 A read $&read A"
let error = 100 * (i(vr4) / 0.0001 - 1)
let worst = vecmax(abs(error))
if vecmax(error) < worst
  let worst = -worst
end
echo "reference_error_pct = $&worst"
let read = i(vr4)[0]
echo "cell mirror_p_fold reference 0.0001 A read $&read A"
let error = 100 * (i(vr5) / 2e-05 - 1)
let worst = vecmax(abs(error))
if vecmax(error) < worst
  let worst = -worst
end
echo "reference_error_pct = $&worst"
let read = i(vr5)[0]
echo "cell mirror_p_small reference 2e-05 A read $&read A"
let error = 100 * (i(vr6) / 1e-05 - 1)
let worst = vecmax(abs(error))
if vecmax(error) < worst
  let worst = -worst
end
echo "reference_error_pct = $&worst"
let read = i(vr6)[0]
echo "cell mirror_p_three reference 1e-05 A read $&read A"
let error = 100 * (i(vr7) / 0.0001 - 1)
let worst = vecmax(abs(error))
if vecmax(error) < worst
  let worst = -worst
end
echo "reference_error_pct = $&worst"
let read = i(vr7)[0]
echo "cell mirror_p_taps reference 0.0001 A read $&read A"
let error = 100 * (i(vr8) / 0.0001 - 1)
let worst = vecmax(abs(error))
if vecmax(error) < worst
  let worst = -worst
end
echo "reference_error_pct = $&worst"
let read = i(vr8)[0]
echo "cell mirror_n_sink reference 0.0001 A read $&read A"
let error = 100 * (i(vr9) / 1e-05 - 1)
let worst = vecmax(abs(error))
if vecmax(error) < worst
  let worst = -worst
end
echo "reference_error_pct = $&worst"
let read = i(vr9)[0]
echo "cell mirror_n_long reference 1e-05 A read $&read A"

* WORST ERROR OF EACH OUTPUT, SIGN KEPT
let error = 100 * (i(v11) / (1 * i(vr1)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_fold output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v12) / (1 * i(vr1)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_fold output OUT2 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v21) / (1 * i(vr2)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_small output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v22) / (2 * i(vr2)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_small output OUT2 ratio 2 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v31) / (1 * i(vr3)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_three output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v32) / (1 * i(vr3)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_three output OUT2 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v33) / (1 * i(vr3)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_three output OUT3 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v41) / (1 * i(vr4)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_fold output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v42) / (1 * i(vr4)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_fold output OUT2 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v51) / (1 * i(vr5)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_small output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v52) / (2 * i(vr5)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_small output OUT2 ratio 2 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v61) / (1 * i(vr6)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_three output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v62) / (1 * i(vr6)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_three output OUT2 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v63) / (1 * i(vr6)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_three output OUT3 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v71) / (1 * i(vr7)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_taps output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v72) / (1 * i(vr7)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_p_taps output OUT2 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v81) / (1 * i(vr8)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_sink output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v82) / (1 * i(vr8)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_sink output OUT2 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v91) / (1 * i(vr9)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_long output OUT1 ratio 1 worst $&worst % from $&low % to $&high %"
let error = 100 * (i(v92) / (1 * i(vr9)) - 1)
let high = vecmax(error)
let low = vecmin(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
echo "ratio_error_pct = $&worst"
echo "cell mirror_n_long output OUT2 ratio 1 worst $&worst % from $&low % to $&high %"
.endc
.end
