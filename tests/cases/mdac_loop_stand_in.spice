* ideal-element stand-in of mdac_stage and stage_load around an ota stand-in, sized by the including case's parameters
.subckt mdac_stage VDD VSS INP INN OUTP OUTN FBP FBN VREFP VREFN VCM IBIAS CLK D1 D0

* FLIP-AROUND NETWORK
* The flip and zero switches are resistors, noiseless unless the case
* sets stage_switch_noisy.
RFLIPP FBP BFP {stage_r_flip} noisy={stage_switch_noisy}
RFLIPN FBN BFN {stage_r_flip} noisy={stage_switch_noisy}
CFP BFP SUMP {stage_c_feedback}
CFN BFN SUMN {stage_c_feedback}
CSP BSP SUMP {stage_c_sample}
CSN BSN SUMN {stage_c_sample}
CPP SUMP VSS {stage_c_parasitic}
CPN SUMN VSS {stage_c_parasitic}
CPLATEP BFP VSS {stage_c_plate}
CPLATEN BFN VSS {stage_c_plate}
RZERO BSP BSN {stage_r_zero} noisy={stage_switch_noisy}

* OTA
XOTA VDD VSS SUMN SUMP OUTP OUTN IBIAS VCM VSS VDD VDD VSS CMFB CMFB ota

* DECISION
* Unheld, the comparator nets read an upper decision alone, D = +1. The
* latches follow the logic's rule: the upper one is set by HIGH with its
* ready, the lower one by LOWB with its ready, and both or neither set
* decode as D = 0. stage_upper_sense = -1 reads HIGH inverted.
RHIGH HIGH VDD 1meg noisy=0
RHIGHB HIGHB VSS 1meg noisy=0
RHIGHREADY HIGH_READY VDD 1meg noisy=0
RLOW LOW VDD 1meg noisy=0
RLOWB LOWB VSS 1meg noisy=0
RLOWREADY LOW_READY VDD 1meg noisy=0
BPLUS PLUS_Q VSS V = u({stage_upper_sense}*(v(HIGH) - v(VDD)/2))*u(v(HIGH_READY) - v(VDD)/2)
BMINUS MINUS_Q VSS V = u(v(LOWB) - v(VDD)/2)*u(v(LOW_READY) - v(VDD)/2)
BD1 D1 VSS V = v(VDD)*v(PLUS_Q)*(1 - v(MINUS_Q))
BD0 D0 VSS V = v(VDD)*(1 - (v(PLUS_Q) - v(MINUS_Q))**2)
.ends mdac_stage

* the next stage in its sampling phase, a capacitor on each output
.subckt stage_load INP INN VCM CLK VDD VSS
CLOADP INP VSS {stage_c_load}
CLOADN INN VSS {stage_c_load}
.ends stage_load
