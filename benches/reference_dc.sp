* reference_dc: full scale at every white level, after a supply step and over temperature

.include group_cores.spice
vsense vb1 vb1s 0

* Each point is its own operating point, and each file gets one row a point.

.control
set appendwrite
set wr_singlescale

* White levels 0 to 15 at the corner's supply and temperature
foreach level 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bits = $level
  let bit0 = bits - 2*floor(bits/2)
  let bit1 = floor(bits/2) - 2*floor(bits/4)
  let bit2 = floor(bits/4) - 2*floor(bits/8)
  let bit3 = floor(bits/8)
  alterparam w0 = $&bit0
  alterparam w1 = $&bit1
  alterparam w2 = $&bit2
  alterparam w3 = $&bit3
  reset
  op
  let level = $level
  let full_scale = i(vdata0)
  wrdata white.dat level full_scale
end

* Supply step at W = 10
alterparam w0 = 0
alterparam w1 = 1
alterparam w2 = 0
alterparam w3 = 1
foreach step 0 0.1
  alterparam supply_step = $step
  reset
  op
  let supply = v(vdd)
  let full_scale = i(vdata0)
  wrdata supply.dat supply full_scale
  if $step = 0
    let reference_ua = i(vreference)*1e6
    echo "reference_current_ua = $&reference_ua"
  end
end

* Temperature at W = 10, from 27 C
alterparam supply_step = 0
foreach celsius 27 0 70
  reset
  option temp = $celsius
  op
  let celsius = $celsius
  let full_scale = i(vdata0)
  wrdata temperature.dat celsius full_scale
end
.endc
.end
