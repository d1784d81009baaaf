* logic family stand-in of ideal cells, nand2_x1 drawn as an AND
* Each output is driven through its own resistor by a source that switches
* within 50 mV of VDD/2 on its inputs. Into the testbench's 100 fF the
* delay is R C ln 2 after the input crossing, 277.259 ps, 138.629 ps and
* 69.315 ps for the three drives, and twice that through the latch.

.subckt inverter_x1 A Y VDD VSS
BY drive VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(A,VSS) - v(VDD,VSS)/2) / 0.02))
RY drive Y 4k
.ends inverter_x1

.subckt inverter_x2 A Y VDD VSS
BY drive VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(A,VSS) - v(VDD,VSS)/2) / 0.02))
RY drive Y 2k
.ends inverter_x2

.subckt inverter_x4 A Y VDD VSS
BY drive VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(A,VSS) - v(VDD,VSS)/2) / 0.02))
RY drive Y 1k
.ends inverter_x4

* AND in place of NAND2
.subckt nand2_x1 A B Y VDD VSS
BY drive VSS V = v(VDD,VSS) * 0.5 * (1 + tanh((v(A,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 + tanh((v(B,VSS) - v(VDD,VSS)/2) / 0.02))
RY drive Y 4k
.ends nand2_x1

.subckt nand2_x2 A B Y VDD VSS
BY drive VSS V = v(VDD,VSS) * (1 - 0.5 * (1 + tanh((v(A,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 + tanh((v(B,VSS) - v(VDD,VSS)/2) / 0.02)))
RY drive Y 2k
.ends nand2_x2

.subckt nand2_x4 A B Y VDD VSS
BY drive VSS V = v(VDD,VSS) * (1 - 0.5 * (1 + tanh((v(A,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 + tanh((v(B,VSS) - v(VDD,VSS)/2) / 0.02)))
RY drive Y 1k
.ends nand2_x4

.subckt nor2_x1 A B Y VDD VSS
BY drive VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(A,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 - tanh((v(B,VSS) - v(VDD,VSS)/2) / 0.02))
RY drive Y 4k
.ends nor2_x1

.subckt nor2_x2 A B Y VDD VSS
BY drive VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(A,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 - tanh((v(B,VSS) - v(VDD,VSS)/2) / 0.02))
RY drive Y 2k
.ends nor2_x2

.subckt nor2_x4 A B Y VDD VSS
BY drive VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(A,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 - tanh((v(B,VSS) - v(VDD,VSS)/2) / 0.02))
RY drive Y 1k
.ends nor2_x4

.subckt sr_latch_x1 S R Q QB VDD VSS
BQ drive_q VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(R,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 - tanh((v(QB,VSS) - v(VDD,VSS)/2) / 0.02))
RQ drive_q Q 4k
BQB drive_qb VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(S,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 - tanh((v(Q,VSS) - v(VDD,VSS)/2) / 0.02))
RQB drive_qb QB 4k
.ends sr_latch_x1

.subckt sr_latch_x2 S R Q QB VDD VSS
BQ drive_q VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(R,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 - tanh((v(QB,VSS) - v(VDD,VSS)/2) / 0.02))
RQ drive_q Q 2k
BQB drive_qb VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(S,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 - tanh((v(Q,VSS) - v(VDD,VSS)/2) / 0.02))
RQB drive_qb QB 2k
.ends sr_latch_x2

.subckt sr_latch_x4 S R Q QB VDD VSS
BQ drive_q VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(R,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 - tanh((v(QB,VSS) - v(VDD,VSS)/2) / 0.02))
RQ drive_q Q 1k
BQB drive_qb VSS V = v(VDD,VSS) * 0.5 * (1 - tanh((v(S,VSS) - v(VDD,VSS)/2) / 0.02)) * 0.5 * (1 - tanh((v(Q,VSS) - v(VDD,VSS)/2) / 0.02))
RQB drive_qb QB 1k
.ends sr_latch_x4
