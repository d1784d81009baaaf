* ideal stage, 1.2 mA from VDD
.include mdac_stand_in.spice
