* 1.7 mV off at the last counted sample (+0.2625 V) and 1.2 mV at the others
.include mdac_residue_stand_in.spice
.subckt mdac_stage VDD VSS INP INN OUTP OUTN FBP FBN VREFP VREFN VCM IBIAS CLK D1 D0
XCORE INP INN OUTP OUTN VREFP VCM IBIAS CLK D1 D0 VDD VSS mdac_residue_core
+ offset=1.2m upper_offset=0.5m
XOTA FOLDP FOLDN VSS stand_in_ota
XARRAY VSS stand_in_array
RCMFB CMFB VSS 1meg
.ends mdac_stage
