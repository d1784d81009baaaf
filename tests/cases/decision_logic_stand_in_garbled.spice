* CPLUS_STATE has lost its value, so ngspice drops it and the plus latch holds nothing
* Each case sets dl_ready (1 sets a latch only while its ready is high, 0
* from P1's fall on), dl_break (1 turns a switch on only once the others
* are below dl_sense of VDD, 0 at once), dl_swap (1 swaps D1 and D0), the
* levels of a control (dl_on, dl_off) and of its complement (dl_on_b,
* dl_off_b) as fractions of VDD, and dl_r, which drives the bench's load.
.subckt decision_logic HIGH HIGHB HIGH_READY LOW LOWB LOW_READY P1 P2 D1 D0 PLUS PLUSB MINUS MINUSB ZERO ZEROB
+ VDD VSS
* LATCHES
BPLUS_NEXT plus_next VSS V = (v(P1,VSS) > 0.5*v(VDD,VSS)) ? 0 :
+ ((v(HIGH,VSS) > 0.5*v(VDD,VSS) && v(HIGHB,VSS) < 0.5*v(VDD,VSS)
+ && (v(HIGH_READY,VSS) > 0.5*v(VDD,VSS) || {dl_ready} < 0.5)) || v(plus_state,VSS) > 0.5 ? 1 : 0)
RPLUS_STATE plus_next plus_state 1k
CPLUS_STATE plus_state VSS
BMINUS_NEXT minus_next VSS V = (v(P1,VSS) > 0.5*v(VDD,VSS)) ? 0 :
+ ((v(LOWB,VSS) > 0.5*v(VDD,VSS) && v(LOW,VSS) < 0.5*v(VDD,VSS)
+ && (v(LOW_READY,VSS) > 0.5*v(VDD,VSS) || {dl_ready} < 0.5)) || v(minus_state,VSS) > 0.5 ? 1 : 0)
RMINUS_STATE minus_next minus_state 1k
CMINUS_STATE minus_state VSS 10f

* DECODE
BPLUS_CODE plus_code VSS V = (v(plus_state,VSS) > 0.5 && v(minus_state,VSS) < 0.5) ? 1 : 0
BMINUS_CODE minus_code VSS V = (v(minus_state,VSS) > 0.5 && v(plus_state,VSS) < 0.5) ? 1 : 0
BZERO_CODE zero_code VSS V = (v(plus_code,VSS) < 0.5 && v(minus_code,VSS) < 0.5) ? 1 : 0

* SWITCHES THAT CONDUCT
BPLUS_BUSY plus_busy VSS V = (v(PLUS,VSS) > {dl_sense}*v(VDD,VSS) || v(PLUSB,VSS) < (1 - {dl_sense})*v(VDD,VSS)) ? 1 : 0
BMINUS_BUSY minus_busy VSS V = (v(MINUS,VSS) > {dl_sense}*v(VDD,VSS) || v(MINUSB,VSS) < (1 - {dl_sense})*v(VDD,VSS)) ? 1 : 0
BZERO_BUSY zero_busy VSS V = (v(ZERO,VSS) > {dl_sense}*v(VDD,VSS) || v(ZEROB,VSS) < (1 - {dl_sense})*v(VDD,VSS)) ? 1 : 0

* CONTROLS
BPLUS_ON plus_on VSS V = (v(P2,VSS) > 0.5*v(VDD,VSS) && v(plus_code,VSS) > 0.5
+ && ({dl_break} < 0.5 || (v(zero_busy,VSS) < 0.5 && v(minus_busy,VSS) < 0.5))) ? 1 : 0
BMINUS_ON minus_on VSS V = (v(P2,VSS) > 0.5*v(VDD,VSS) && v(minus_code,VSS) > 0.5
+ && ({dl_break} < 0.5 || (v(zero_busy,VSS) < 0.5 && v(plus_busy,VSS) < 0.5))) ? 1 : 0
BZERO_ON zero_on VSS V = (v(P2,VSS) > 0.5*v(VDD,VSS) && v(zero_code,VSS) > 0.5
+ && ({dl_break} < 0.5 || (v(plus_busy,VSS) < 0.5 && v(minus_busy,VSS) < 0.5))) ? 1 : 0

* OUTPUTS
BPLUS_DRIVE plus_drive VSS V = v(VDD,VSS)*(v(plus_on,VSS) > 0.5 ? {dl_on} : {dl_off})
BPLUSB_DRIVE plusb_drive VSS V = v(VDD,VSS)*(v(plus_on,VSS) > 0.5 ? {dl_on_b} : {dl_off_b})
BMINUS_DRIVE minus_drive VSS V = v(VDD,VSS)*(v(minus_on,VSS) > 0.5 ? {dl_on} : {dl_off})
BMINUSB_DRIVE minusb_drive VSS V = v(VDD,VSS)*(v(minus_on,VSS) > 0.5 ? {dl_on_b} : {dl_off_b})
BZERO_DRIVE zero_drive VSS V = v(VDD,VSS)*(v(zero_on,VSS) > 0.5 ? {dl_on} : {dl_off})
BZEROB_DRIVE zerob_drive VSS V = v(VDD,VSS)*(v(zero_on,VSS) > 0.5 ? {dl_on_b} : {dl_off_b})
RPLUS plus_drive PLUS {dl_r}
RPLUSB plusb_drive PLUSB {dl_r}
RMINUS minus_drive MINUS {dl_r}
RMINUSB minusb_drive MINUSB {dl_r}
RZERO zero_drive ZERO {dl_r}
RZEROB zerob_drive ZEROB {dl_r}
BD1 d1_drive VSS V = v(VDD,VSS)*({dl_swap} < 0.5 ? v(plus_code,VSS) : v(zero_code,VSS))
BD0 d0_drive VSS V = v(VDD,VSS)*({dl_swap} < 0.5 ? v(zero_code,VSS) : v(plus_code,VSS))
RD1 d1_drive D1 1k
RD0 d0_drive D0 1k

* SUPPLY
RSUPPLY VDD VSS 33k
.ends decision_logic
