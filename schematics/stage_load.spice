.subckt stage_load INP INN VCM CLK VDD VSS

* CLOCK PHASES
XCLOCK CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS clock_phases

* SAMPLING NETWORK
* The next stage's own input network with nothing of its amplify phase, so
* its plates float from one sampling phase to the next and still hold our
* previous residue when they close onto our outputs.
XARRAY SUMP SUMN BSP BFP BSN BFN VSS stage_array
XSAMPLECSP INP BSP P1 P1B VDD VSS stage_input_switch
XSAMPLECFP INP BFP P1 P1B VDD VSS stage_input_switch
XSAMPLECSN INN BSN P1 P1B VDD VSS stage_input_switch
XSAMPLECFN INN BFN P1 P1B VDD VSS stage_input_switch
XTOPP VCM SUMP P1E P1EB VDD VSS stage_reset_switch
XTOPN VCM SUMN P1E P1EB VDD VSS stage_reset_switch

* COMPARATOR INPUT NETWORKS
* The comparators' own sequence: gates held at VCM in P1, input plates on
* the input six gates longer, then shorted together until the next P1.
* The reference plates touch neither output and sit on VCM.
XSAMPLE1 P1 sample_1 VDD VSS inverter_x1
XSAMPLE2 sample_1 sample_2 VDD VSS inverter_x1
XSAMPLE3 sample_2 sample_3 VDD VSS inverter_x1
XSAMPLE4 sample_3 sample_4 VDD VSS inverter_x1
XSAMPLE5 sample_4 SAMPLEB VDD VSS inverter_x2
XSAMPLE6 SAMPLEB SAMPLE VDD VSS inverter_x2
XCLEAR P1 SAMPLE CLEAR VDD VSS nor2_x2
XCLEARB CLEAR CLEARB VDD VSS inverter_x2

XHIGHNETP HIGH_GP HIGH_BIP VCM VSS comparator_network
XHIGHNETN HIGH_GN HIGH_BIN VCM VSS comparator_network
XHIGHHOLDP VCM HIGH_GP P1 P1B VDD VSS comparator_sample
XHIGHHOLDN VCM HIGH_GN P1 P1B VDD VSS comparator_sample
XHIGHSAMPLEP INP HIGH_BIP SAMPLE SAMPLEB VDD VSS comparator_sample
XHIGHSAMPLEN INN HIGH_BIN SAMPLE SAMPLEB VDD VSS comparator_sample
XHIGHSHORT HIGH_BIP HIGH_BIN CLEAR CLEARB VDD VSS comparator_short_input
XHIGHSHORTB HIGH_BIN HIGH_BIP CLEAR CLEARB VDD VSS comparator_short_input

XLOWNETP LOW_GP LOW_BIP VCM VSS comparator_network
XLOWNETN LOW_GN LOW_BIN VCM VSS comparator_network
XLOWHOLDP VCM LOW_GP P1 P1B VDD VSS comparator_sample
XLOWHOLDN VCM LOW_GN P1 P1B VDD VSS comparator_sample
XLOWSAMPLEP INP LOW_BIP SAMPLE SAMPLEB VDD VSS comparator_sample
XLOWSAMPLEN INN LOW_BIN SAMPLE SAMPLEB VDD VSS comparator_sample
XLOWSHORT LOW_BIP LOW_BIN CLEAR CLEARB VDD VSS comparator_short_input
XLOWSHORTB LOW_BIN LOW_BIP CLEAR CLEARB VDD VSS comparator_short_input
.ends stage_load
