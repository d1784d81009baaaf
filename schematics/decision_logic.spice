.subckt decision_logic HIGH HIGHB HIGH_READY LOW LOWB LOW_READY P1 P2 D1 D0 PLUS PLUSB MINUS MINUSB ZERO ZEROB VDD VSS

* SET
* A latch is set only by a whole pair (HIGH = 1 and HIGHB = 0, or LOWB = 1
* and LOW = 0) while its ready is high. The comparator changes its pair on
* the ready edge. The NOR sees the pair at once and ready only after the
* NAND, so the old decision can't pulse the set input.
XPLUS_READY HIGH HIGH_READY PLUS_READY_B VDD VSS nand2_x1
XPLUS_SET HIGHB PLUS_READY_B PLUS_SET VDD VSS nor2_x2
XMINUS_READY LOWB LOW_READY MINUS_READY_B VDD VSS nand2_x1
XMINUS_SET LOW MINUS_READY_B MINUS_SET VDD VSS nor2_x2

* LATCHES, CLEARED IN P1
XPLUS_LATCH PLUS_SET P1 PLUS_Q PLUS_QB VDD VSS sr_latch_x2
XMINUS_LATCH MINUS_SET P1 MINUS_Q MINUS_QB VDD VSS sr_latch_x2

* DECODE
* Each code takes its own latch's Q with the other latch's QB. When both
* latches are set together (a bubble), QB falls before Q rises, so neither
* code pulses.
XPLUS_CODE PLUS_Q MINUS_QB PLUS_CODE_B VDD VSS nand2_x2
XMINUS_CODE MINUS_Q PLUS_QB MINUS_CODE_B VDD VSS nand2_x2
XDECIDED PLUS_CODE_B MINUS_CODE_B DECIDED VDD VSS nand2_x4
XD1 PLUS_CODE_B D1 VDD VSS inverter_x1
XD0 DECIDED D0 VDD VSS inverter_x1

* BREAK BEFORE MAKE
* A control turns on in P2 only while the other two are low. The control
* itself is sensed, because its complement leads it by one stage.
XPLUS_FREE ZERO MINUS PLUS_FREE VDD VSS nor2_x2
XMINUS_FREE ZERO PLUS MINUS_FREE VDD VSS nor2_x2
XZERO_FREE PLUS MINUS ZERO_FREE VDD VSS nor2_x2
XPLUS_HOLD P2 PLUS_FREE PLUS_HOLD VDD VSS nand2_x2
XMINUS_HOLD P2 MINUS_FREE MINUS_HOLD VDD VSS nand2_x2
XZERO_HOLD P2 ZERO_FREE ZERO_HOLD VDD VSS nand2_x2
XPLUS_ENABLE PLUS_CODE_B PLUS_HOLD PLUS_ON VDD VSS nor2_x4
XMINUS_ENABLE MINUS_CODE_B MINUS_HOLD MINUS_ON VDD VSS nor2_x4
XZERO_ENABLE DECIDED ZERO_HOLD ZERO_ON VDD VSS nor2_x4

* DRIVERS
XPLUS_PRE PLUS_ON PLUS_OFF VDD VSS inverter_x4
XPLUS_OUT1 PLUS_OFF PLUS VDD VSS inverter_x4
XPLUS_OUT2 PLUS_OFF PLUS VDD VSS inverter_x4
XPLUS_OUT3 PLUS_OFF PLUS VDD VSS inverter_x4
XPLUS_OUT4 PLUS_OFF PLUS VDD VSS inverter_x4
XPLUSB_OUT1 PLUS_ON PLUSB VDD VSS inverter_x4
XPLUSB_OUT2 PLUS_ON PLUSB VDD VSS inverter_x4
XPLUSB_OUT3 PLUS_ON PLUSB VDD VSS inverter_x4
XMINUS_PRE MINUS_ON MINUS_OFF VDD VSS inverter_x4
XMINUS_OUT1 MINUS_OFF MINUS VDD VSS inverter_x4
XMINUS_OUT2 MINUS_OFF MINUS VDD VSS inverter_x4
XMINUS_OUT3 MINUS_OFF MINUS VDD VSS inverter_x4
XMINUS_OUT4 MINUS_OFF MINUS VDD VSS inverter_x4
XMINUSB_OUT1 MINUS_ON MINUSB VDD VSS inverter_x4
XMINUSB_OUT2 MINUS_ON MINUSB VDD VSS inverter_x4
XMINUSB_OUT3 MINUS_ON MINUSB VDD VSS inverter_x4
XZERO_PRE ZERO_ON ZERO_OFF VDD VSS inverter_x4
XZERO_OUT1 ZERO_OFF ZERO VDD VSS inverter_x4
XZERO_OUT2 ZERO_OFF ZERO VDD VSS inverter_x4
XZERO_OUT3 ZERO_OFF ZERO VDD VSS inverter_x4
XZERO_OUT4 ZERO_OFF ZERO VDD VSS inverter_x4
XZEROB_OUT1 ZERO_ON ZEROB VDD VSS inverter_x4
XZEROB_OUT2 ZERO_ON ZEROB VDD VSS inverter_x4
XZEROB_OUT3 ZERO_ON ZEROB VDD VSS inverter_x4
.ends decision_logic
