* the start-up stand-in with its BOUTN line garbled
.subckt mdac_stage VDD VSS INP INN OUTP OUTN FBP FBN VREFP VREFN VCM IBIAS CLK D1 D0
BOUTP OUTP VSS V = v(VCM) + {stage_cm_start}*exp(-max(time - {stage_cm_from}, 0)/{stage_cm_tau})
+ + {stage_cm_bump}*exp(-((time - {stage_cm_bump_at})/{stage_cm_bump_width})**2)
BOUTN OUTN VSS
RIBIAS IBIAS VSS 100k
RD1 D1 VSS 1meg
RD0 D0 VSS 1meg
.ends mdac_stage

.subckt stage_load INP INN VCM CLK VDD VSS
CLOADP INP VSS 1.5p
CLOADN INN VSS 1.5p
.ends stage_load
