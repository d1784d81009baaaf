* third harmonic 30 dB below the fundamental: (c/4) / (1 - 3c/4) = 10^(-30/20) for c = -0.115532
.include mdac_stand_in.spice
.param stand_in_cubic = -0.115532
