* settle testbench as run
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.param tfs=30u tfs_end=31.9u tstep=36.72u tobs=66.72u tfinal=65.72u tfinal_end=66.62u
.end
