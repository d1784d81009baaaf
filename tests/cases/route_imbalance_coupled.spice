* large coupling between the legs and unequal legs to VSS in route_short and route_m3
.subckt route_short P1 P2 N1 N2 VSS
RP P1 P2 35m
RN N1 N2 35m
CP1 P1 VSS 6.25f
CP2 P2 VSS 6.25f
CN1 N1 VSS 3.75f
CN2 N2 VSS 3.75f
CPN P1 N2 990f
.ends route_short
.subckt route_long P1 P2 N1 N2 VSS
RP P1 P2 35m
RN N1 N2 35m
CP1 P1 VSS 33.5f
CP2 P2 VSS 34.0434f
CN1 N1 VSS 33.5f
CN2 N2 VSS 33.3566f
CPN P2 N1 0.8f
.ends route_long
.subckt route_m3 P1 P2 N1 N2 VSS
RP P1 P2 28m
RN N1 N2 28m
CP1 P1 VSS 5f
CP2 P2 VSS 5f
CN1 N1 VSS 15f
CN2 N2 VSS 15f
CPN1 P1 N1 2.49p
CPN2 P2 N2 2.49p
.ends route_m3
