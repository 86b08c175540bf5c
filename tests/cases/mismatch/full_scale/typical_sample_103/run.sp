* run at tt, 3.3 V, 27 C
.option seed=103 method=gear gmin=1e-13
.temp 27
