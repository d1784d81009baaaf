* D0 sits at half VDD when D = 0
.include mdac_residue_stand_in.spice
.subckt mdac_stage VDD VSS INP INN OUTP OUTN FBP FBN VREFP VREFN VCM IBIAS CLK D1 D0
XCORE INP INN OUTP OUTN VREFP VCM IBIAS CLK D1 D0 VDD VSS mdac_residue_core
+ code_scale=0.5
XOTA FOLDP FOLDN VSS stand_in_ota
XARRAY VSS stand_in_array
RCMFB CMFB VSS 1meg
.ends mdac_stage
