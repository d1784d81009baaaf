* ready rises about 0.36 ns after LATCH, while OUT takes 3 ns to settle
.include comparator_stand_in.spice
.subckt comparator INP INN REFA REFB VCM P1 P1B P2 P2B LATCH OUT OUTB READY VDD VSS
XSTAND INP INN REFA REFB VCM P1 P1B P2 P2B LATCH OUT OUTB READY VDD VSS GP GN comparator_stand_in
+ offset=0 output_delay=3n ready_delay=0.3n
.ends comparator
