* CASE SETTINGS
* A case file read after this one sets its own values, and ngspice keeps
* the last value given.
.param stand_in_gain_error = 0
.param stand_in_cubic = 0
.param stand_in_supply = 1.2m
.param stand_in_bias_ohm = 100k
.param stand_in_code_level = 1
.param stand_in_load = 1
.param stand_in_clear_ohm = 1e15

.subckt mdac_stage VDD VSS INP INN OUTP OUTN FBP FBN VREFP VREFN VCM IBIAS CLK D1 D0

* TRACK AND HOLD
* Tracks while CLK is high and holds from the middle of its fall
SINP INP HOLDP CLK VSS stand_in_track
SINN INN HOLDN CLK VSS stand_in_track
CHOLDP HOLDP VSS 10f
CHOLDN HOLDN VSS 10f

* SAMPLED INPUT
* The cubic term reaches the comparators and the residue alike. It is
* written as a product because ngspice raises the magnitude of a negative
* base with ** and pow.
BINPUT INPUT VSS V = v(HOLDP) - v(HOLDN)
BSAMPLED SAMPLED VSS V = v(INPUT) + {stand_in_cubic} * v(INPUT) * v(INPUT) * v(INPUT)

* COMPARATORS AND RESIDUE
BREFERENCE REFERENCE VSS V = v(VREFP) - v(VREFN)
BDECISION DECISION VSS V = (v(SAMPLED) >= v(REFERENCE) / 4) - (v(SAMPLED) < -v(REFERENCE) / 4)
BRESIDUE RESIDUE VSS V = (2 * v(SAMPLED) - v(DECISION) * v(REFERENCE)) * (1 - {stand_in_gain_error})

* OUTPUT
* Takes the residue while CLK is low and keeps it through P1, so the output
* never moves while the next stage samples or opens its switches
SOUT RESIDUE HELD VSS CLK stand_in_output
CHELD HELD VSS 10f
BOUTP OUTP VSS V = v(VCM) + v(HELD) / 2
BOUTN OUTN VSS V = v(VCM) - v(HELD) / 2
RFBP FBP OUTP 1
RFBN FBN OUTN 1

* CODE
* D1 D0 = 10, 01, 00 for D = +1, 0, -1
BD1 D1 VSS V = v(VDD) * (v(DECISION) > 0.5)
BD0 D0 VSS V = v(VDD) * {stand_in_code_level} * (abs(v(DECISION)) < 0.5)

* SUPPLY AND BIAS
ISUPPLY VDD VSS {stand_in_supply}
RBIAS IBIAS VSS {stand_in_bias_ohm}
CCMFB CMFB VSS 1p
.ends mdac_stage

* Samples while its own CLK is high, then floats and keeps that sample. Its
* top plates stay on VCM, because floating ones leave ngspice a singular
* matrix under Gear. The wiring makes up the sizing's load per output, and
* a case can clear the plates while CLK is low.
.subckt stage_load INP INN VCM CLK VDD VSS
SCSP INP BSP CLK VSS stand_in_load_switch
SCFP INP BFP CLK VSS stand_in_load_switch
SCSN INN BSN CLK VSS stand_in_load_switch
SCFN INN BFN CLK VSS stand_in_load_switch
RTOPP VCM SUMP 1
RTOPN VCM SUMN 1
CCSP BSP SUMP {stand_in_load * c_sample}
CCFP BFP SUMP {stand_in_load * c_feedback}
CCSN BSN SUMN {stand_in_load * c_sample}
CCFN BFN SUMN {stand_in_load * c_feedback}
CWIREP INP VSS {stand_in_load * (c_load - c_sample - c_feedback)}
CWIREN INN VSS {stand_in_load * (c_load - c_sample - c_feedback)}
SCLEARSP BSP SUMP VSS CLK stand_in_clear
SCLEARFP BFP SUMP VSS CLK stand_in_clear
SCLEARSN BSN SUMN VSS CLK stand_in_clear
SCLEARFN BFN SUMN VSS CLK stand_in_clear
.ends stage_load

* SWITCHES
* The load's 1 kohm keeps its charge step over many time points, so the
* bench's charge integral stays within 2 % of C dV.
.model stand_in_track sw vt=1.65 vh=0 ron=1 roff=1e15
.model stand_in_output sw vt=-1.65 vh=0 ron=1 roff=1e15
.model stand_in_load_switch sw vt=1.65 vh=0 ron=1k roff=1e15
.model stand_in_clear sw vt=-1.65 vh=0 ron={stand_in_clear_ohm} roff=1e15
