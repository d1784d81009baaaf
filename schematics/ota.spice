.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B CMFB_OUT CMFB_IN

* SIGNAL PATH
XPAIR FOLDN FOLDP INP INN TAIL VSS ota_pair
XTAIL TAILREF TAIL VSS ota_tail
XFOLD VBP VCP OUTP OUTN TAILREF VCN FOLDP FOLDN MIDTAIL MIDSTACK VDD ota_fold
XSINK CMFB_IN VCN OUTP OUTN VSS ota_sink

* BIAS
* IBIAS feeds a diode whose outputs set the folding sources and the PMOS
* cascode stack. The fold mirror then feeds the tail and the NMOS stack, so
* the network has no state without current and needs no start-up circuit.
XBIAS IBIAS VBP VCP VSS ota_bias
XSTACKN VCN VCN VCN VSS ota_stack_n
XSTACKP VCP VCP VCP VDD ota_stack_p

* CMFB
* Cr holds VCM less the sink reference (the IBIAS node) during P2 and is put
* across Cc during P1, while the outputs are shorted by the stage.
XSENSE CMFB_OUT OUTP OUTN VSS ota_cmfb_sense
XREFRESHP RPT RPB VSS ota_cmfb_refresh
XREFRESHN RNT RNB VSS ota_cmfb_refresh
XSWITCHP1 OUTP RPB P1 P1B VDD VSS ota_cmfb_switch
XSWITCHP2 VCM RPB P2 P2B VDD VSS ota_cmfb_switch
XSWITCHP3 CMFB_OUT RPT P1 P1B VDD VSS ota_cmfb_switch
XSWITCHP4 IBIAS RPT P2 P2B VDD VSS ota_cmfb_switch
XSWITCHN1 OUTN RNB P1 P1B VDD VSS ota_cmfb_switch
XSWITCHN2 VCM RNB P2 P2B VDD VSS ota_cmfb_switch
XSWITCHN3 CMFB_OUT RNT P1 P1B VDD VSS ota_cmfb_switch
XSWITCHN4 IBIAS RNT P2 P2B VDD VSS ota_cmfb_switch
.ends ota
