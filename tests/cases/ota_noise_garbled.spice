* the ideal stand-in with its supply draw line cut short
.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B CMFB_OUT CMFB_IN
RNOISE INP GATE 10k
GP VSS OUTP GATE INN 0.5m
GN OUTN VSS GATE INN 0.5m
GCMP VSS OUTP CMFB_IN VCM 0.1m
GCMN VSS OUTN CMFB_IN VCM 0.1m
RBIAS IBIAS VSS 100k
ISUPPLY VDD VSS
VFOLDP FOLDP VSS 0
VFOLDN FOLDN VSS 0
.ends ota
