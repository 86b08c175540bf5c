* startup testbench as written for a run
.param run_case=0
.param tramp=5u trise=10u
.param ten_late=65u toff_early=105u ten_early=505u
.param tobs=800u tref=60u tref_end=100u
.param supply_start={run_case == 3 ? 1 : 0}
