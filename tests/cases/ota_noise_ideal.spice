* stand-in for the ota: a transconductor of g on each output behind a noise
* resistor in series with INP, an output resistance to VCM, a common-mode
* current set by CMFB_IN, and a fixed draw from VDD
.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B CMFB_OUT CMFB_IN
+ g=0.5m rout=1e15 draw=0.9m
RNOISE INP GATE 10k
GP VSS OUTP GATE INN {g}
GN OUTN VSS GATE INN {g}
ROUTP OUTP VCM {rout} noisy=0
ROUTN OUTN VCM {rout} noisy=0
GCMP VSS OUTP CMFB_IN VCM 0.1m
GCMN VSS OUTN CMFB_IN VCM 0.1m
RBIAS IBIAS VSS 100k
ISUPPLY VDD VSS {draw}
VFOLDP FOLDP VSS 0
VFOLDN FOLDN VSS 0
.ends ota
