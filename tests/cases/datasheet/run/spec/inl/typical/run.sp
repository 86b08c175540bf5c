* inl testbench as run
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.param tline=34.72u t0=36.72u nlines=64 tread=32u tread_end=34.5u
.end
