* the input offset is 12.3 mV, so each trip point lies 12.3 mV above its threshold
.include comparator_stand_in.spice
.subckt comparator INP INN REFA REFB VCM P1 P1B P2 P2B LATCH OUT OUTB READY VDD VSS
XSTAND INP INN REFA REFB VCM P1 P1B P2 P2B LATCH OUT OUTB READY VDD VSS GP GN comparator_stand_in
+ offset=12.3m output_delay=0.1n ready_delay=1n
.ends comparator
