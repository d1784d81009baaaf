* transconductor stand-in of the ota for the noise cases: stage_ota_g on each output behind a noise resistor of stage_noise_r in series with INP, no output resistance, a common-mode current set by CMFB_IN and a fixed draw from VDD
.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B CMFB_OUT CMFB_IN
RNOISE INP GATE {stage_noise_r}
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
