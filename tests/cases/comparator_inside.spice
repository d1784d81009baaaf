* the input offset is 49.6 mV, just inside the 50 mV of the threshold rows
.include comparator_stand_in.spice
.subckt comparator INP INN REFA REFB VCM P1 P1B P2 P2B LATCH OUT OUTB READY VDD VSS
XSTAND INP INN REFA REFB VCM P1 P1B P2 P2B LATCH OUT OUTB READY VDD VSS GP GN comparator_stand_in
+ offset=49.6m output_delay=0.1n ready_delay=1n
.ends comparator
