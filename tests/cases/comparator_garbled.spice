* a load on the gates that has lost its value
.include comparator_stand_in.spice
.subckt comparator INP INN REFA REFB VCM P1 P1B P2 P2B LATCH OUT OUTB READY VDD VSS
XSTAND INP INN REFA REFB VCM P1 P1B P2 P2B LATCH OUT OUTB READY VDD VSS GP GN comparator_stand_in
+ offset=0 output_delay=0.1n ready_delay=1n
CGATE GP
.ends comparator
