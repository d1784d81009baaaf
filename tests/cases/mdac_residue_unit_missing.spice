* the stage's array has lost its last unit
.include mdac_residue_stand_in.spice
.subckt stand_in_array_short VSS
XC1 TOP1 VSS stand_in_unit
XC2 TOP2 VSS stand_in_unit
XC3 TOP3 VSS stand_in_unit
XC4 TOP4 VSS stand_in_unit
XC5 TOP5 VSS stand_in_unit
XC6 TOP6 VSS stand_in_unit
XC7 TOP7 VSS stand_in_unit
XC8 TOP8 VSS stand_in_unit
XC9 TOP9 VSS stand_in_unit
XC10 TOP10 VSS stand_in_unit
XC11 TOP11 VSS stand_in_unit
XC12 TOP12 VSS stand_in_unit
XC13 TOP13 VSS stand_in_unit
XC14 TOP14 VSS stand_in_unit
XC15 TOP15 VSS stand_in_unit
XC16 TOP16 VSS stand_in_unit
XC17 TOP17 VSS stand_in_unit
XC18 TOP18 VSS stand_in_unit
XC19 TOP19 VSS stand_in_unit
XC20 TOP20 VSS stand_in_unit
XC21 TOP21 VSS stand_in_unit
XC22 TOP22 VSS stand_in_unit
XC23 TOP23 VSS stand_in_unit
XC24 TOP24 VSS stand_in_unit
XC25 TOP25 VSS stand_in_unit
XC26 TOP26 VSS stand_in_unit
XC27 TOP27 VSS stand_in_unit
XC28 TOP28 VSS stand_in_unit
XC29 TOP29 VSS stand_in_unit
XC30 TOP30 VSS stand_in_unit
XC31 TOP31 VSS stand_in_unit
XC32 TOP32 VSS stand_in_unit
XC33 TOP33 VSS stand_in_unit
XC34 TOP34 VSS stand_in_unit
XC35 TOP35 VSS stand_in_unit
XC36 TOP36 VSS stand_in_unit
XC37 TOP37 VSS stand_in_unit
XC38 TOP38 VSS stand_in_unit
XC39 TOP39 VSS stand_in_unit
XC40 TOP40 VSS stand_in_unit
XC41 TOP41 VSS stand_in_unit
XC42 TOP42 VSS stand_in_unit
XC43 TOP43 VSS stand_in_unit
XC44 TOP44 VSS stand_in_unit
XC45 TOP45 VSS stand_in_unit
XC46 TOP46 VSS stand_in_unit
XC47 TOP47 VSS stand_in_unit
XC48 TOP48 VSS stand_in_unit
XC49 TOP49 VSS stand_in_unit
XC50 TOP50 VSS stand_in_unit
XC51 TOP51 VSS stand_in_unit
XC52 TOP52 VSS stand_in_unit
XC53 TOP53 VSS stand_in_unit
XC54 TOP54 VSS stand_in_unit
XC55 TOP55 VSS stand_in_unit
XC56 TOP56 VSS stand_in_unit
XC57 TOP57 VSS stand_in_unit
XC58 TOP58 VSS stand_in_unit
XC59 TOP59 VSS stand_in_unit
.ends stand_in_array_short
.subckt mdac_stage VDD VSS INP INN OUTP OUTN FBP FBN VREFP VREFN VCM IBIAS CLK D1 D0
XCORE INP INN OUTP OUTN VREFP VCM IBIAS CLK D1 D0 VDD VSS mdac_residue_core
XOTA FOLDP FOLDN VSS stand_in_ota
XARRAY VSS stand_in_array_short
RCMFB CMFB VSS 1meg
.ends mdac_stage
