* a stand-in named otherwise, so the testbench finds no ota
.subckt ota_other VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B CMFB_OUT CMFB_IN
RNOISE INP GATE 10k
GP VSS OUTP GATE INN 0.5m
GN OUTN VSS GATE INN 0.5m
.ends ota_other
