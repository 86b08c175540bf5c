* control: full scale after 0.5 ms powered down and after the shortest power-down, with the control drawn

.include leaves.spice
.include fixture.spice

* Sequence
*   0 to 40 us        code 63, reference for both cases
*   case 1            off 40 us to 540 us, woken at code 63
*   case 2            off 600 us to 610 us (250 clocks), woken at code 63
* The cases of the wake bench that start after a black line or wake at code 0
* are left to it, so that this bench stays short.
.param ncase=2 short_case=2
.param ten1=540u tgroup1=550u tobs1=584.72u tref1=30u tref1_end=38u
.param ten2=610u tgroup2=620u tobs2=654.72u tref2=30u tref2_end=38u

* Enable through 1 kohm with 5 ns edges
ven enable 0 pwl(0 {vddl} 40u {vddl} 40.005u 0 540u 0 540.005u {vddl}
+ 600u {vddl} 600.005u 0 610u 0 610.005u {vddl})
ren enable en 1k

* Code 63 throughout
vcode code 0 {vdd}
rcode0 code d0 1k
rcode1 code d1 1k
rcode2 code d2 1k
rcode3 code d3 1k
rcode4 code d4 1k
rcode5 code d5 1k

* Pixel selected throughout, so the line has its load
vscan scan 0 0
vscand scand 0 0

* The same step limit and tolerances as the wake bench
.options trtol=1 reltol=1e-4
.control
save i(vdac)
tran 0.2u 655u 0 0.1u
let i_data = i(vdac)
set wr_singlescale
set wr_vecnames
wrdata wake1.dat i_data
wrdata wake2.dat i_data
.endc
.end
