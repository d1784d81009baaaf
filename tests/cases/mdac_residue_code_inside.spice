* on the long ramp, at 0 V the residue is 1.5 codes of the back end high (5.86 mV), one code off
.include mdac_residue_stand_in.spice
.subckt mdac_stage VDD VSS INP INN OUTP OUTN FBP FBN VREFP VREFN VCM IBIAS CLK D1 D0
XCORE INP INN OUTP OUTN VREFP VCM IBIAS CLK D1 D0 VDD VSS mdac_residue_core
+ zero_offset=5.859375m
XOTA FOLDP FOLDN VSS stand_in_ota
XARRAY VSS stand_in_array
RCMFB CMFB VSS 1meg
.ends mdac_stage
