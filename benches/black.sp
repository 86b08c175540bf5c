* black: OLED light at code 0 in a steady black frame, and in the first black frame after white

.include fixture.spice

* A steady black frame follows a black frame, so the anode is already low.
* The operating point is that state: code 0 with the pixel selected, so the
* black pull-up holds DATA and N1 at VDD and the anode sits where the OLED
* carries P1's leakage. The line ends at 30 and 31 us, and the light is
* averaged over the last millisecond of the 16.7 ms frame.
* The second run starts from a white line (code 63 at the operating point)
* and turns black 0.1 us in, and its light is averaged over the whole frame,
* for the datasheet.
.param white=0
vcode code 0 pwl(0 {vdd*white} 0.1u {vdd*white} 0.105u 0)
rcode0 code d0 1k
rcode1 code d1 1k
rcode2 code d2 1k
rcode3 code d3 1k
rcode4 code d4 1k
rcode5 code d5 1k
ven enable 0 {vddl}
ren enable en 1k
vscan scan 0 pwl(0 0 30u 0 30.005u {vdd})
vscand scand 0 pwl(0 0 31u 0 31.005u {vdd})

* gmin sits across the OLED too and would pass 0.1 to 0.15 pA at the 1.1 to
* 1.5 V it sees in black, so this deck lowers it. Its floor is printed with
* the figure.
.options gmin=1e-15
.control
save i(vlight) v(anode) v(light)
tran 10u 16.7m
meas tran steady avg i(vlight) from=15.7m to=16.7m
let oled = v(anode) - v(light)
meas tran oled_v avg oled from=15.7m to=16.7m
let light_pa = steady*1e12
let floor_pa = 1e-15*oled_v*1e12
echo "light_pa = $&light_pa"
echo "floor_pa = $&floor_pa"

alterparam white=1
reset
tran 10u 16.7m
meas tran first_frame avg i(vlight) from=0 to=16.7m
let first_frame_pa = first_frame*1e12
echo "first_frame_pa = $&first_frame_pa"
.endc
.end
