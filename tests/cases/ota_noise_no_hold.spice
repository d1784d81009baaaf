* the ideal stand-in whose output common mode does not follow CMFB_IN
.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B CMFB_OUT CMFB_IN
RNOISE INP GATE 10k
GP VSS OUTP GATE INN 0.5m
GN OUTN VSS GATE INN 0.5m
ICMP VSS OUTP 1u
ICMN VSS OUTN 1u
RCMFB CMFB_IN VSS 1meg
RBIAS IBIAS VSS 100k
ISUPPLY VDD VSS 0.9m
VFOLDP FOLDP VSS 0
VFOLDN FOLDN VSS 0
.ends ota
