.subckt comparator INP INN REFA REFB VCM P1 P1B P2 P2B LATCH OUT OUTB READY VDD VSS

* THRESHOLD NETWORK
* Four units to the input and one to the reference on each side, each side
* its own common-centroid array of the same part
XNETP GP BIP BRP VSS comparator_network
XNETN GN BIN BRN VSS comparator_network

* SAMPLING
* The gates are held at VCM in P1 while the bottom plates follow the input
* and the reference. The bottom plates open six gates after the gates, so
* the gates' charge is fixed first.
XHOLDP VCM GP P1 P1B VDD VSS comparator_sample
XHOLDN VCM GN P1 P1B VDD VSS comparator_sample
XSAMPLEIP INP BIP SAMPLE SAMPLEB VDD VSS comparator_sample
XSAMPLERP REFA BRP SAMPLE SAMPLEB VDD VSS comparator_sample
XSAMPLEIN INN BIN SAMPLE SAMPLEB VDD VSS comparator_sample
XSAMPLERN REFB BRN SAMPLE SAMPLEB VDD VSS comparator_sample
XSAMPLE1 P1 sample_1 VDD VSS inverter_x1
XSAMPLE2 sample_1 sample_2 VDD VSS inverter_x1
XSAMPLE3 sample_2 sample_3 VDD VSS inverter_x1
XSAMPLE4 sample_3 sample_4 VDD VSS inverter_x1
XSAMPLE5 sample_4 SAMPLEB VDD VSS inverter_x2
XSAMPLE6 SAMPLEB SAMPLE VDD VSS inverter_x2

* COMPARISON
* Once the bottom plates are open, each is shorted to its counterpart of
* the other side. Both gates then move with the shared plates alike, and
* their difference is their sampled charges' difference alone, whatever
* the plates settle to. The sampling switches' injection ends on the shared
* plates and so reaches both gates alike. The short opens as P1 rises, five
* gates before the plates are sampled again. Each pair of plates is shorted
* by two switches of opposite sense, so that both plates carry the same
* dummies, and the input pairs' switches are four times the reference
* pairs', as their plates are, so that both settle alike.
XSHORTI BIP BIN CLEAR CLEARB VDD VSS comparator_short_input
XSHORTIB BIN BIP CLEAR CLEARB VDD VSS comparator_short_input
XSHORTR BRP BRN CLEAR CLEARB VDD VSS comparator_short_reference
XSHORTRB BRN BRP CLEAR CLEARB VDD VSS comparator_short_reference
XCLEAR P1 SAMPLE CLEAR VDD VSS nor2_x2
XCLEARB CLEAR CLEARB VDD VSS inverter_x2

* INPUT STAGE
* The gates have settled when LATCH rises. Until the tail opens, the tail
* node is held at VDD with both drains, so the pair is off and its gate
* charge does not depend on where the gates were before.
XSTARTB LATCH STARTB VDD VSS inverter_x2
XSTART STARTB START VDD VSS inverter_x4
XPAIR DP DN GN GP TAIL VSS comparator_pair
XTAIL VSS TAIL START VSS VSS comparator_tail
XRESETT VDD TAIL VDD START VDD comparator_reset
XRESETP VDD DP VDD START VDD comparator_reset
XRESETN VDD DN VDD START VDD comparator_reset

* LATCH STAGE
XDRIVE LP LN DP DN VSS VSS comparator_drive
XLATCHN LP LN LN LP VSS VSS comparator_latch_n
XLATCHP LP LN LN LP LTAIL VDD comparator_latch_p
XLATCHTAIL VDD LTAIL VDD STARTB VDD comparator_latch_tail

* DECISION HOLD AND READY
XSETB LP SETB VDD VSS inverter_x1
XSET SETB SET VDD VSS inverter_x2
XRESETB LN RESETB VDD VSS inverter_x1
XRESET RESETB RESET VDD VSS inverter_x2
XHOLD SET RESET OUT OUTB VDD VSS sr_latch_x2
XSET_SEEN SET OUT SET_SEEN_B VDD VSS nand2_x1
XRESET_SEEN RESET OUTB RESET_SEEN_B VDD VSS nand2_x1
XREADY SET_SEEN_B RESET_SEEN_B READY VDD VSS nand2_x2
.ends comparator
