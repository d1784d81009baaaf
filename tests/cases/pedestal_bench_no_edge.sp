* differential pedestal of two input switches sampling 1 pF each
* Both switches track their DC inputs (VCM + 0.25 V and VCM - 0.25 V) and
* open at 20 ns, CK falling and CKB rising in 0.5 ns. The pedestal is the
* differential held voltage at 40 ns less the differential input.

.param vsupply = {vdd}
.param vcm = 1.65
.param half_input = 0.25
.param edge =
.param open = 20n
.param sample = 1p

VDD vdd 0 {vsupply}
VCK ck 0 PWL(0 {vsupply} {open} {vsupply} {open + edge} 0)
VCKB ckb 0 PWL(0 0 {open} 0 {open + edge} {vsupply})

VINP inp 0 {vcm + half_input}
VINN inn 0 {vcm - half_input}

XP inp outp ck ckb vdd 0 switch_cmos_w40
CP outp 0 {sample}
XN inn outn ck ckb vdd 0 switch_cmos_w40
CN outn 0 {sample}

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18

.control
set num_threads=1
tran 5p 40n 0 5p
meas tran held_p find v(outp) at=39.9n
meas tran held_n find v(outn) at=39.9n
meas tran input_p find v(inp) at=39.9n
meas tran input_n find v(inn) at=39.9n
let pedestal = 1000 * ((held_p - held_n) - (input_p - input_n))
let step_p = 1000 * (held_p - input_p)
let step_n = 1000 * (held_n - input_n)
echo "pedestal_mv = $&pedestal"
echo "held steps: positive side $&step_p mV, negative side $&step_n mV"
.endc
.end
