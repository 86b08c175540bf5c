* emedac_dac, extracted by Magic
.subckt emedac_dac VDD VSS
.ends
