# Crossings of the test corners
include = "tests/cases/crossings/limits.toml"

[[bench]]
name = "full_scale"
deck = "benches/full_scale.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"
post = "python3 -m measure.timing wake"

[[spec]]
name = "wake_short_off"
figure = "wake.short_off_wake_us"
max = 10
stretch = true

[[corner]]
name = "fast_wcs"
process = "ff"
vdd = 3.6
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddl = 1.32}

[[corner]]
name = "slow_hot_high"
process = "ss"
vdd = 3.6
temp = 70
params = {vddl = 1.32}
