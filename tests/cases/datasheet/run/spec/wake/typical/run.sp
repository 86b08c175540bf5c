* wake testbench as run
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.param ncase=4 short_case=3 black_case=4
.param ten1=100u tgroup1=110u tobs1=150u tref1=10u tref1_end=20u
.param ten2=200u tgroup2=210u tobs2=250u tref2=10u tref2_end=20u
.param ten3=300u tgroup3=310u tobs3=350u tref3=10u tref3_end=20u
.param ten4=400u tgroup4=410u tobs4=450u tref4=10u tref4_end=20u
.end
