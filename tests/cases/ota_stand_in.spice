* ideal-element stand-in of the ota, sized by the including case's parameters
.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B CMFB_OUT CMFB_IN

* INPUT PAIR AND FOLDING NODES
GPAIRP VSS FOLDP INP INN {ota_gm/2}
GPAIRN VSS FOLDN INN INP {ota_gm/2}
RFOLDP FOLDP VSS {ota_r_fold}
RFOLDN FOLDN VSS {ota_r_fold}
CFOLDP FOLDP VSS {ota_c_fold}
CFOLDN FOLDN VSS {ota_c_fold}

* CASCODES
GCASCODEP VSS OUTP FOLDP VSS {1/ota_r_fold}
GCASCODEN VSS OUTN FOLDN VSS {1/ota_r_fold}

* OUTPUTS
* The bridge carries no common-mode current. Its conductance moves with the
* output difference by ota_g_slope per volt, so the two swing ends differ.
ROUTP OUTP VCM {ota_r_out}
ROUTN OUTN VCM {ota_r_out}
COUTP OUTP VSS {ota_c_out}
COUTN OUTN VSS {ota_c_out}
BBRIDGE OUTP OUTN I = v(OUTP, OUTN)*({ota_g_bridge} + {ota_g_slope}*v(OUTP, OUTN)/2)

* COMMON-MODE SENSE AND SINKS
GSENSEP VSS CMFB_OUT OUTP VCM {ota_g_sense/2}
GSENSEN VSS CMFB_OUT OUTN VCM {ota_g_sense/2}
RSENSE CMFB_OUT VSS {ota_r_sense}
CSENSE CMFB_OUT VSS {ota_c_sense}
CGATE CMFB_IN VSS {ota_c_gate}
BSINKP OUTP VSS I = {ota_g_sink}*(v(CMFB_IN) - {ota_v_cmfb}) + {ota_i_sink}
BSINKN OUTN VSS I = {ota_g_sink}*(v(CMFB_IN) - {ota_v_cmfb}) + {ota_i_sink}

* BIAS AND SUPPLY
RBIAS IBIAS VSS 100k
BSUPPLY VDD VSS I = {ota_i_supply} + {ota_i_supply_slope}*v(OUTP, OUTN)
.ends ota
