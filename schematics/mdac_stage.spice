.subckt mdac_stage VDD VSS INP INN OUTP OUTN FBP FBN VREFP VREFN VCM IBIAS CLK D1 D0

* CLOCK PHASES
XCLOCK CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases

* CAPACITOR ARRAY
XARRAY SUMP SUMN BSP BFP BSN BFN VSS stage_array

* SAMPLING
* Both plates of each side follow the input through their own half-size
* input switch. The top plates are let go on P1E, ahead of the input
* switches, so the sampled charge does not take up their injection.
XSAMPLECSP INP BSP P1 P1B VDD VSS stage_input_switch
XSAMPLECFP INP BFP P1 P1B VDD VSS stage_input_switch
XSAMPLECSN INN BSN P1 P1B VDD VSS stage_input_switch
XSAMPLECFN INN BFN P1 P1B VDD VSS stage_input_switch
XTOPP VCM SUMP P1E P1EB VDD VSS stage_reset_switch
XTOPN VCM SUMN P1E P1EB VDD VSS stage_reset_switch

* FLIP AROUND
XFLIPP FBP BFP P2 P2B VDD VSS switch_cmos_w40
XFLIPN FBN BFN P2 P2B VDD VSS switch_cmos_w40

* SUB-DAC
* ZERO joins the Cs plates through two switches of opposite sense, so both
* plates carry the same dummies.
XPLUSP VREFP BSP PLUS PLUSB VDD VSS switch_cmos_w40
XPLUSN VREFN BSN PLUS PLUSB VDD VSS switch_cmos_w40
XMINUSP VREFN BSP MINUS MINUSB VDD VSS switch_cmos_w40
XMINUSN VREFP BSN MINUS MINUSB VDD VSS switch_cmos_w40
XZEROP BSN BSP ZERO ZEROB VDD VSS switch_cmos_w40
XZERON BSP BSN ZERO ZEROB VDD VSS switch_cmos_w40

* OTA
* SUMP carries Cf from OUTP in P2, so it goes to the inverting input.
XOTA VDD VSS SUMN SUMP OUTP OUTN IBIAS VCM P1 P1B P2 P2B CMFB CMFB ota

* OUTPUT SHORT
* Closed through P1 and released on P1E, so every P2 starts from zero
* differential output whatever the OTA held before.
XSHORT OUTP OUTN P1E P1EB VDD VSS stage_reset_switch

* COMPARATORS
* The upper one takes VREFN on its positive side, the lower one VREFP.
XHIGH INP INN VREFN VREFP VCM P1 P1B P2 P2B LATCH HIGH HIGHB HIGH_READY VDD VSS comparator
XLOW INP INN VREFP VREFN VCM P1 P1B P2 P2B LATCH LOW LOWB LOW_READY VDD VSS comparator

* DECISION LOGIC
XDECIDE HIGH HIGHB HIGH_READY LOW LOWB LOW_READY P1 P2 D1 D0 PLUS PLUSB MINUS MINUSB ZERO ZEROB VDD VSS decision_logic
.ends mdac_stage
