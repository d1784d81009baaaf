* differential pedestal of two input switches sampling 1 pF each
* Both switches track their DC inputs (VCM + 0.25 V and VCM - 0.25 V) and
* open at 20 ns, CK falling and CKB rising in 0.5 ns. The pedestal is the
* differential held voltage at 39.9 ns less the differential input. A 10 fC
* charge pushed into each held node from 45 ns on must then read back the
* sampling capacitor and the switch's own junctions, so a lost capacitor or
* a lost OUT net fails the run.

.param vsupply = {vdd}
.param vcm = 1.65
.param half_input = 0.25
.param edge = 0.5n
.param open = 20n
.param sample = 1p
.param kick = 45n

VDD vdd 0 {vsupply}
VCK ck 0 PWL(0 {vsupply} {open} {vsupply} {open + edge} 0)
VCKB ckb 0 PWL(0 0 {open} 0 {open + edge} {vsupply})

VINP inp 0 {vcm + half_input}
VINN inn 0 {vcm - half_input}

XP inp outp ck ckb vdd 0 switch_cmos_w40
CP outp 0 {sample}
XN inn outn ck ckb vdd 0 switch_cmos_w40
CN outn 0 {sample}

* 1 uA for 10 ns into each held node
IKP 0 outp PWL(0 0 {kick} 0 {kick + 0.1n} 1u {kick + 10n} 1u {kick + 10.1n} 0)
IKN 0 outn PWL(0 0 {kick} 0 {kick + 0.1n} 1u {kick + 10n} 1u {kick + 10.1n} 0)

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18
.options itl1=100 itl2=50 gminsteps=10 srcsteps=10

.control
set num_threads=1
tran 5p 60n 0 5p
meas tran held_p find v(outp) at=39.9n
meas tran held_n find v(outn) at=39.9n
meas tran input_p find v(inp) at=39.9n
meas tran input_n find v(inn) at=39.9n
meas tran kicked_p find v(outp) at=59.9n
meas tran kicked_n find v(outn) at=59.9n
let pedestal = 1000 * ((held_p - held_n) - (input_p - input_n))
let step_p = 1000 * (held_p - input_p)
let step_n = 1000 * (held_n - input_n)
let sample_p = 0.01 / (kicked_p - held_p)
let sample_n = 0.01 / (kicked_n - held_n)
echo "pedestal_mv = $&pedestal"
echo "held steps: positive side $&step_p mV, negative side $&step_n mV"
echo "sample_pf = $&sample_p"
echo "sample_pf = $&sample_n"
.endc
.end
