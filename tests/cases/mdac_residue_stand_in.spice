* mdac_stage stand-in of ideal elements for the residue testbench. It reads
* the input 45 ns late through an ideal line, which puts every read of the
* testbench (45 ns and 50 ns after a sampling edge, with the level moving
* 10 ns after that edge) inside the level that was sampled. The decision
* comes from that level and the sizing's thresholds, and the residue is
* (1 + Cs/Cf) Vin - D Vref plus the error that a case asks for. D1 D0
* follow Table 4-1. The inner nets that the testbench reaches (cmfb,
* xota.foldp, xota.foldn and the 60 units of xarray) are there by name.
.subckt mdac_residue_core INP INN OUTP OUTN VREFP VCM IBIAS CLK D1 D0 VDD VSS
+ params: offset=0 zero_offset=0 low_offset=0 upper_offset=0 over_offset=0 wrong_above=10
+ reference_load=1e15 code_scale=1

EINPUT vid VSS INP INN 1
TLATE vid VSS held VSS Z0=50 TD=45n
RLATE held VSS 50
BDECISION decision VSS V = (v(held) >= threshold_high ? 1 : 0) - (v(held) < threshold_low ? 1 : 0)
+ - (v(held) > wrong_above ? 1 : 0)

BERROR offset_v VSS V = offset + (abs(v(held)) < 0.01 ? zero_offset : 0) + (v(held) < -1 ? low_offset : 0)
+ + (v(held) > 0.25 && v(held) < 0.3 ? upper_offset : 0) + (v(held) > 1.2 ? over_offset : 0)
BRESIDUE residue VSS V = (1 + c_sample/c_feedback)*v(held) - v(decision)*vref + v(offset_v)
BOUTP OUTP VSS V = v(VCM) + v(residue)/2
BOUTN OUTN VSS V = v(VCM) - v(residue)/2
BD1 D1 VSS V = v(VDD)*(v(decision) > 0.5 ? 1 : 0)
BD0 D0 VSS V = v(VDD)*code_scale*(abs(v(decision)) < 0.5 ? 1 : 0)

RBIAS IBIAS VSS 100k
RREFERENCE VREFP VSS {reference_load}
.ends mdac_residue_core

.subckt stand_in_unit A B
C1 A B {c_sample/8}
.ends stand_in_unit

.subckt stand_in_array VSS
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
XC60 TOP60 VSS stand_in_unit
.ends stand_in_array

.subckt stand_in_ota FOLDP FOLDN VSS
RFOLDP FOLDP VSS 1meg
RFOLDN FOLDN VSS 1meg
.ends stand_in_ota

* The next stage's load: its array, Cs + Cf on each input, and the plates
* that the testbench starts at a previous residue
.subckt stage_load INP INN VCM CLK VDD VSS
XARRAY VSS stand_in_array
CINP INP VSS {c_sample + c_feedback}
CINN INN VSS {c_sample + c_feedback}
CSUMP SUMP VSS 1p
CSUMN SUMN VSS 1p
CBSP BSP VSS 1p
CBFP BFP VSS 1p
CBSN BSN VSS 1p
CBFN BFN VSS 1p
.ends stage_load
