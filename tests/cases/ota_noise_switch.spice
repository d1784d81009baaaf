* the ideal stand-in, at 0.05 mS a side, with an on switch between its noise
* resistor and the transconductor: a BSIM4 NMOS of the simulator's default
* model, body on its source, no drain-source voltage and about 9 kohm. Its
* gate capacitance sets a pole near 4 GHz, far above the loop's 3 MHz.
.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B CMFB_OUT CMFB_IN
RNOISE INP GATE 10k
MSWITCH GATE VDD SWITCHED SWITCHED switch w=0.2u l=1u
GP VSS OUTP SWITCHED INN 0.05m
GN OUTN VSS SWITCHED INN 0.05m
GCMP VSS OUTP CMFB_IN VCM 0.1m
GCMN VSS OUTN CMFB_IN VCM 0.1m
RBIAS IBIAS VSS 100k
ISUPPLY VDD VSS 0.9m
VFOLDP FOLDP VSS 0
VFOLDN FOLDN VSS 0
.model switch nmos level=54
.ends ota
