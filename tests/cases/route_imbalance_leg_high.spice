* route_m3 legs of 52.1 fF each, just above the whole free fringe over 149.86 um
.subckt route_short P1 P2 N1 N2 VSS
RP P1 P2 35m
RN N1 N2 35m
CP1 P1 VSS 2.5f
CP2 P2 VSS 2.5f
CN1 N1 VSS 2.5f
CN2 N2 VSS 2.5f
CPN P1 N2 0.469f
.ends route_short
.subckt route_long P1 P2 N1 N2 VSS
RP P1 P2 35m
RN N1 N2 35m
CP1 P1 VSS 33.5f
CP2 P2 VSS 33.5f
CN1 N1 VSS 33.5f
CN2 N2 VSS 33.5f
CPN P2 N1 0.8f
.ends route_long
.subckt route_m3 P1 P2 N1 N2 VSS
RP P1 P2 28m
RN N1 N2 28m
CP1 P1 VSS 21.81f
CP2 P2 VSS 21.81f
CN1 N1 VSS 21.81f
CN2 N2 VSS 21.81f
CPN1 P1 N1 4.24f
CPN2 P2 N2 4.24f
.ends route_m3
