* above 1.0 V the stage decides 0 where +1 is due
.include mdac_residue_stand_in.spice
.subckt mdac_stage VDD VSS INP INN OUTP OUTN FBP FBN VREFP VREFN VCM IBIAS CLK D1 D0
XCORE INP INN OUTP OUTN VREFP VCM IBIAS CLK D1 D0 VDD VSS mdac_residue_core
+ wrong_above=1.0
XOTA FOLDP FOLDN VSS stand_in_ota
XARRAY VSS stand_in_array
RCMFB CMFB VSS 1meg
.ends mdac_stage
