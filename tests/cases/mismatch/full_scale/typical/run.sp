* run at tt, 3.3 V, 27 C
.option seed=1 method=gear gmin=1e-13
.temp 27
