* mirror_p_fold is missing
.subckt mirror_n_fold REF BIAS OUT1 OUT2 VSS
RREF REF VSS 1k
IOUT1 OUT1 VSS 340u
IOUT2 OUT2 VSS 340u
.ends mirror_n_fold
.subckt mirror_n_small REF BIAS OUT1 OUT2 VSS
RREF REF VSS 10k
IOUT1 OUT1 VSS 20u
IOUT2 OUT2 VSS 40u
.ends mirror_n_small
.subckt mirror_n_three REF BIAS OUT1 OUT2 OUT3 VSS
RREF REF VSS 10k
IOUT1 OUT1 VSS 10u
IOUT2 OUT2 VSS 10u
IOUT3 OUT3 VSS 10u
.ends mirror_n_three
.subckt mirror_p_small REF BIAS OUT1 OUT2 VDD
RREF VDD REF 10k
IOUT1 VDD OUT1 20u
IOUT2 VDD OUT2 40u
.ends mirror_p_small
.subckt mirror_p_three REF BIAS OUT1 OUT2 OUT3 VDD
RREF VDD REF 10k
IOUT1 VDD OUT1 10u
IOUT2 VDD OUT2 10u
IOUT3 VDD OUT3 10u
.ends mirror_p_three
.subckt mirror_p_taps REF BIAS OUT1 OUT2 TAP1 TAP2 VDD
RREF VDD REF 1k
RTAP1 VDD TAP1 1k
RTAP2 VDD TAP2 1k
IOUT1 VDD OUT1 100u
IOUT2 VDD OUT2 100u
.ends mirror_p_taps
.subckt mirror_n_sink REF BIAS OUT1 OUT2 VSS
IOUT1 OUT1 VSS 100u
IOUT2 OUT2 VSS 100u
.ends mirror_n_sink
.subckt mirror_n_long REF BIAS OUT1 OUT2 VSS
RREF REF VSS 10k
IOUT1 OUT1 VSS 10u
IOUT2 OUT2 VSS 10u
.ends mirror_n_long
