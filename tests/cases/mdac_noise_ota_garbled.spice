* the noise stand-in of the ota with its RNOISE line garbled
.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B CMFB_OUT CMFB_IN
RNOISE INP GATE
GP VSS OUTP GATE INN {stage_ota_g}
GN OUTN VSS GATE INN {stage_ota_g}
ROUTP OUTP VCM 1e15 noisy=0
ROUTN OUTN VCM 1e15 noisy=0
GCMP VSS OUTP CMFB_IN VCM 0.1m
GCMN VSS OUTN CMFB_IN VCM 0.1m
RBIAS IBIAS VSS 100k noisy=0
ISUPPLY VDD VSS 0.9m
VFOLDP FOLDP VSS 0
VFOLDN FOLDN VSS 0
.ends ota
