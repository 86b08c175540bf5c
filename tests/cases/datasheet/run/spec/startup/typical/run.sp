* startup testbench as run
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.param tramp=5u tobs=600u tref=60u tref_end=100u
.param ten_late=50u toff_early=45u ten_early=200u
.end
