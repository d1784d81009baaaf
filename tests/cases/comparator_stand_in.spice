* comparator stand-in of ideal elements. The gates follow the network's
* law, -0.72 (input - VCM) - 0.18 (reference - VCM), and come out as
* ports, so that the testbenches find them as the comparator's nets GP and
* GN. The decision is held when LATCH rises: OUT = 1 when INP - INN lies
* above (REFB - REFA)/4 plus the input offset OFFSET. OUT settles through
* an RC of OUTPUT_DELAY from the rise of LATCH, and READY rises when LATCH
* through an RC of READY_DELAY passes 70 % of VDD, 1.2 READY_DELAY after
* the middle of LATCH's edge give or take the edge.
.subckt comparator_stand_in INP INN REFA REFB VCM P1 P1B P2 P2B LATCH OUT OUTB READY VDD VSS GP GN
+ params: offset=0 output_delay=0.1n ready_delay=1n

BGP GP VSS V = v(VCM) - 0.72*(v(INP) - v(VCM)) - 0.18*(v(REFA) - v(VCM))
BGN GN VSS V = v(VCM) - 0.72*(v(INN) - v(VCM)) - 0.18*(v(REFB) - v(VCM))
BDIFF diff VSS V = v(GN) - v(GP) - 0.72*offset

* held while LATCH is high
SHOLD diff held VDD LATCH hold
CHOLD held VSS 1p
BNEW new VSS V = v(VDD)*(0.5 + 0.5*tanh(v(held)/1e-7))

* output loaded while LATCH is high, kept while it is low
SLOAD new loaded LATCH VSS hold
RLOAD loaded q {output_delay/1p}
CLOAD q VSS 1p
BOUT out_source VSS V = v(q)
BOUTB outb_source VSS V = v(VDD) - v(q)
ROUT out_source OUT 1
ROUTB outb_source OUTB 1

RREADY LATCH late {ready_delay/1p}
CREADY late VSS 1p
BREADY READY VSS V = v(VDD)*(0.5 + 0.5*tanh((v(late) - 0.7*v(VDD))/0.01))

.model hold sw vt=1.65 vh=0.1 ron=1 roff=1e12
.ends comparator_stand_in
