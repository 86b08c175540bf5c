* Leaf schematics, for the configurations with one drawn block

* signoff drops the copy of every cell that it supplies itself.
.include ../build/xschem/emedac_dac.spice
.include ../build/xschem/emedac_steer.spice
.include ../build/xschem/emedac_control.spice
.include ../build/xschem/emedac_precharge.spice
.include ../build/xschem/emedac_pixel.spice
