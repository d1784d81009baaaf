* a cubic term that moves one code of the 17 samples, 57.614 dB
.include mdac_stand_in.spice
.param stand_in_cubic = -0.0044
