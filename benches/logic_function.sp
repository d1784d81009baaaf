* logic family: function and delay of every cell over every input combination
* The three drive strengths of a function share its inputs, which step
* through their states in 10 ns slots. Each output is loaded with 100 fF,
* about the CK gate of the largest switch (switch_cmos_w40) with its wire.
* benches/logic_function.py reads the waveforms from the run folder.

.param vsupply = {vdd}
.param load = 100f
.param slot = 10n
.param edge = 0.1n

VDD vdd 0 {vsupply}

* INPUTS
* inverter A: 0 1 0 1
VINVERTER_A inverter_a 0 PWL(0 0
+ {1*slot} 0 {1*slot + edge} {vsupply}
+ {2*slot} {vsupply} {2*slot + edge} 0
+ {3*slot} 0 {3*slot + edge} {vsupply})

* NAND2 and NOR2 A B: 00 10 11 01 00 11 00
VNAND2_A nand2_a 0 PWL(0 0
+ {1*slot} 0 {1*slot + edge} {vsupply}
+ {3*slot} {vsupply} {3*slot + edge} 0
+ {5*slot} 0 {5*slot + edge} {vsupply}
+ {6*slot} {vsupply} {6*slot + edge} 0)
VNAND2_B nand2_b 0 PWL(0 0
+ {2*slot} 0 {2*slot + edge} {vsupply}
+ {4*slot} {vsupply} {4*slot + edge} 0
+ {5*slot} 0 {5*slot + edge} {vsupply}
+ {6*slot} {vsupply} {6*slot + edge} 0)
VNOR2_A nor2_a 0 PWL(0 0
+ {1*slot} 0 {1*slot + edge} {vsupply}
+ {3*slot} {vsupply} {3*slot + edge} 0
+ {5*slot} 0 {5*slot + edge} {vsupply}
+ {6*slot} {vsupply} {6*slot + edge} 0)
VNOR2_B nor2_b 0 PWL(0 0
+ {2*slot} 0 {2*slot + edge} {vsupply}
+ {4*slot} {vsupply} {4*slot + edge} 0
+ {5*slot} 0 {5*slot + edge} {vsupply}
+ {6*slot} {vsupply} {6*slot + edge} 0)

* SR latch S R: reset, set, hold, reset, hold, set, hold
VLATCH_S latch_s 0 PWL(0 0
+ {1*slot} 0 {1*slot + edge} {vsupply}
+ {2*slot} {vsupply} {2*slot + edge} 0
+ {5*slot} 0 {5*slot + edge} {vsupply}
+ {6*slot} {vsupply} {6*slot + edge} 0)
VLATCH_R latch_r 0 PWL(0 {vsupply}
+ {1*slot} {vsupply} {1*slot + edge} 0
+ {3*slot} 0 {3*slot + edge} {vsupply}
+ {4*slot} {vsupply} {4*slot + edge} 0)

* INVERTERS
XINVERTER_X1 inverter_a inverter_x1_y vdd 0 inverter_x1
XINVERTER_X2 inverter_a inverter_x2_y vdd 0 inverter_x2
XINVERTER_X4 inverter_a inverter_x4_y vdd 0 inverter_x4

* NAND2
XNAND2_X1 nand2_a nand2_b nand2_x1_y vdd 0 nand2_x1
XNAND2_X2 nand2_a nand2_b nand2_x2_y vdd 0 nand2_x2
XNAND2_X4 nand2_a nand2_b nand2_x4_y vdd 0 nand2_x4

* NOR2
XNOR2_X1 nor2_a nor2_b nor2_x1_y vdd 0 nor2_x1
XNOR2_X2 nor2_a nor2_b nor2_x2_y vdd 0 nor2_x2
XNOR2_X4 nor2_a nor2_b nor2_x4_y vdd 0 nor2_x4

* SR LATCHES
XSR_LATCH_X1 latch_s latch_r sr_latch_x1_q sr_latch_x1_qb vdd 0 sr_latch_x1
XSR_LATCH_X2 latch_s latch_r sr_latch_x2_q sr_latch_x2_qb vdd 0 sr_latch_x2
XSR_LATCH_X4 latch_s latch_r sr_latch_x4_q sr_latch_x4_qb vdd 0 sr_latch_x4

* LOADS
VY_INVERTER_X1 inverter_x1_y load_inverter_x1_y 0 AC 1
CY_INVERTER_X1 load_inverter_x1_y 0 {load}
VY_INVERTER_X2 inverter_x2_y load_inverter_x2_y 0 AC 1
CY_INVERTER_X2 load_inverter_x2_y 0 {load}
VY_INVERTER_X4 inverter_x4_y load_inverter_x4_y 0 AC 1
CY_INVERTER_X4 load_inverter_x4_y 0 {load}
VY_NAND2_X1 nand2_x1_y load_nand2_x1_y 0 AC 1
CY_NAND2_X1 load_nand2_x1_y 0 {load}
VY_NAND2_X2 nand2_x2_y load_nand2_x2_y 0 AC 1
CY_NAND2_X2 load_nand2_x2_y 0 {load}
VY_NAND2_X4 nand2_x4_y load_nand2_x4_y 0 AC 1
CY_NAND2_X4 load_nand2_x4_y 0 {load}
VY_NOR2_X1 nor2_x1_y load_nor2_x1_y 0 AC 1
CY_NOR2_X1 load_nor2_x1_y 0 {load}
VY_NOR2_X2 nor2_x2_y load_nor2_x2_y 0 AC 1
CY_NOR2_X2 load_nor2_x2_y 0 {load}
VY_NOR2_X4 nor2_x4_y load_nor2_x4_y 0 AC 1
CY_NOR2_X4 load_nor2_x4_y 0 {load}
VQ_SR_LATCH_X1 sr_latch_x1_q load_sr_latch_x1_q 0 AC 1
CQ_SR_LATCH_X1 load_sr_latch_x1_q 0 {load}
VQB_SR_LATCH_X1 sr_latch_x1_qb load_sr_latch_x1_qb 0 AC 1
CQB_SR_LATCH_X1 load_sr_latch_x1_qb 0 {load}
VQ_SR_LATCH_X2 sr_latch_x2_q load_sr_latch_x2_q 0 AC 1
CQ_SR_LATCH_X2 load_sr_latch_x2_q 0 {load}
VQB_SR_LATCH_X2 sr_latch_x2_qb load_sr_latch_x2_qb 0 AC 1
CQB_SR_LATCH_X2 load_sr_latch_x2_qb 0 {load}
VQ_SR_LATCH_X4 sr_latch_x4_q load_sr_latch_x4_q 0 AC 1
CQ_SR_LATCH_X4 load_sr_latch_x4_q 0 {load}
VQB_SR_LATCH_X4 sr_latch_x4_qb load_sr_latch_x4_qb 0 AC 1
CQB_SR_LATCH_X4 load_sr_latch_x4_qb 0 {load}

.options itl1=100 itl2=50 gminsteps=10 srcsteps=10 itl4=50

.control
set num_threads=1
* ngspice falls back to a transient operating point when gmin and source
* stepping fail, which these options do not bound. It is deselected.
optran 1 20 20 0 10u 0
tran 50p 70n 0 50p

* WAVEFORMS
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata logic_function.txt v(vdd) v(inverter_a) v(nand2_a) v(nand2_b) v(nor2_a) v(nor2_b) v(latch_s) v(latch_r) v(inverter_x1_y) v(inverter_x2_y) v(inverter_x4_y) v(nand2_x1_y) v(nand2_x2_y) v(nand2_x4_y) v(nor2_x1_y) v(nor2_x2_y) v(nor2_x4_y) v(sr_latch_x1_q) v(sr_latch_x1_qb) v(sr_latch_x2_q) v(sr_latch_x2_qb) v(sr_latch_x4_q) v(sr_latch_x4_qb)

* LOAD OF EVERY OUTPUT
* Each load's sense source carries 1 V of AC. At 1 kHz the load's
* reactance is about a million times the output resistance of any cell,
* so the current reads the load alone.
ac lin 1 1k 1k
foreach cell inverter_x1 inverter_x2 inverter_x4
  let load_ff = 1e15 * abs(imag(i(vy_{$cell}))) / (2 * pi * 1e3)
  echo "load_ff = $&load_ff"
  echo "cell $cell output Y load $&load_ff fF"
end
foreach cell nand2_x1 nand2_x2 nand2_x4
  let load_ff = 1e15 * abs(imag(i(vy_{$cell}))) / (2 * pi * 1e3)
  echo "load_ff = $&load_ff"
  echo "cell $cell output Y load $&load_ff fF"
end
foreach cell nor2_x1 nor2_x2 nor2_x4
  let load_ff = 1e15 * abs(imag(i(vy_{$cell}))) / (2 * pi * 1e3)
  echo "load_ff = $&load_ff"
  echo "cell $cell output Y load $&load_ff fF"
end
foreach cell sr_latch_x1 sr_latch_x2 sr_latch_x4
  let load_ff = 1e15 * abs(imag(i(vq_{$cell}))) / (2 * pi * 1e3)
  echo "load_ff = $&load_ff"
  echo "cell $cell output Q load $&load_ff fF"
end
foreach cell sr_latch_x1 sr_latch_x2 sr_latch_x4
  let load_ff = 1e15 * abs(imag(i(vqb_{$cell}))) / (2 * pi * 1e3)
  echo "load_ff = $&load_ff"
  echo "cell $cell output QB load $&load_ff fF"
end
.endc
.end
