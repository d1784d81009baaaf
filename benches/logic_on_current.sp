* inverter_x1: NMOS on-current and own output capacitance, for the hand delay
* The kit's nfet_g5v0d10v5 of 1/0.5 um is read at VGS = VDS = VDD, and so
* is the same device inside the cell, which must carry the same current.
* A second copy of the cell is held as at the 50 % point of a falling
* output (A at VDD, Y at VDD/2), where 1 V of AC on Y reads the
* capacitance to Y and from Y to A.

.param vsupply = {vdd}

VDD vdd 0 {vsupply}

* KIT DEVICE
VGATE gate 0 {vsupply}
VDRAIN drain 0 {vsupply}
XON drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5

* CELL, OUTPUT HIGH
X1 gate high vdd 0 inverter_x1
VHIGH high 0 {vsupply}

* CELL, OUTPUT AT VDD/2
VINPUT input 0 {vsupply}
X2 input middle vdd 0 inverter_x1
VMIDDLE middle 0 {vsupply / 2} AC 1

.options itl1=100 itl2=50 gminsteps=10 srcsteps=10

.control
set num_threads=1
op
let on_current_ua = -1e6 * i(vdrain)
let cell_current_ua = -1e6 * i(vhigh)
let cell_current_error_pct = 100 * (cell_current_ua / on_current_ua - 1)
echo "on_current_ua = $&on_current_ua"
echo "cell_current_ua = $&cell_current_ua"
echo "cell_current_error_pct = $&cell_current_error_pct"

* OWN CAPACITANCE
* The capacitance from Y to A counts twice, because input and output swing
* in opposite directions.
ac lin 1 1meg 1meg
let output_ff = 1e15 * abs(imag(i(vmiddle))) / (2 * pi * 1e6)
let coupling_ff = 1e15 * abs(imag(i(vinput))) / (2 * pi * 1e6)
let own_ff = output_ff + coupling_ff
echo "output_ff = $&output_ff"
echo "coupling_ff = $&coupling_ff"
echo "own_ff = $&own_ff"
.endc
.end
