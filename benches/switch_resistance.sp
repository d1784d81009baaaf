* switch on-resistance over the input range, every switch cell
* Each switch is closed (CK at VDD, CKB at 0) with its input held at a DC
* level from 1.15 V to 2.15 V. A 1 A AC current into OUT at 1 kHz reads
* the small-signal resistance as the AC voltage across the switch.

.param vsupply = {vdd}
.param level = 1.65

VDD vdd 0 {vsupply}
VCK ck 0 {vsupply}
VCKB ckb 0 0

X1 in1 out1 ck ckb vdd 0 switch_cmos_w4
VIN1 in1 0 {level}
IAC1 0 out1 DC 0 AC 1

X2 in2 out2 ck ckb 0 switch_nmos_w20
VIN2 in2 0 {level}
IAC2 0 out2 DC 0 AC 1

X3 in3 out3 ck ckb vdd 0 switch_cmos_w40
VIN3 in3 0 {level}
IAC3 0 out3 DC 0 AC 1

.control
set num_threads=1
foreach input 1.15 1.40 1.65 1.90 2.15
  alter vin1 dc = $input
  alter vin2 dc = $input
  alter vin3 dc = $input
  ac lin 1 1k 1k
  let index = 1
  foreach cell switch_cmos_w4 switch_nmos_w20 switch_cmos_w40
    let ron = mag(v(out$&index) - v(in$&index))
    echo "ron_ohm = $&ron"
    echo "cell $cell input $input V ron $&ron ohm"
    let index = index + 1
  end
end
.endc
.end
