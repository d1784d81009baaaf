* the next step of the 17 samples above 58 dB, 58.786 dB
.include mdac_stand_in.spice
.param stand_in_cubic = -0.0038
