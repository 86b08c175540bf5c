* inl: held OLED current over 64 codes in the order 0, 63, 1, 62, ...

.include fixture.spice

* Line timing: 868 clocks of 40 ns, SCAN_N rises at 30 us and SCAND_N at 31 us
* A code-63 line from tlead comes before the scan, so that code 0 is a black
* programmed after a bright line and not the operating point with N1 at VDD.
.param tline=34.72u tlead=2u t0=36.72u tedge=5n nlines=64
.param tread=32u tread_end=34.5u

* Code of line n, interleaved so that every large step is followed by a small one
.func line_of(t) {floor((t - t0)/tline)}
.func code_of(n) {n < 0 ? 63 : ((n - 2*floor(n/2)) > 0.5 ? 63 - floor(n/2) : floor(n/2))}
.func bit_of(c, b) {floor(c/pow(2, b)) - 2*floor(c/pow(2, b + 1))}
.func level(t, b) {vdd*(bit_of(code_of(line_of(t) - 1), b) + (bit_of(code_of(line_of(t)), b) - bit_of(code_of(line_of(t) - 1), b))*min(1, (t - t0 - line_of(t)*tline)/tedge))}

* Code inputs with 5 ns edges through 1 kohm
bcode0 code0 0 v={level(time, 0)}
bcode1 code1 0 v={level(time, 1)}
bcode2 code2 0 v={level(time, 2)}
bcode3 code3 0 v={level(time, 3)}
bcode4 code4 0 v={level(time, 4)}
bcode5 code5 0 v={level(time, 5)}
rcode0 code0 d0 1k
rcode1 code1 d1 1k
rcode2 code2 d2 1k
rcode3 code3 d3 1k
rcode4 code4 d4 1k
rcode5 code5 d5 1k

* Enable held high
ven enable 0 {vddl}
ren enable en 1k

* Strobes, every line from the leading one
* They start low, so that N1 is not left floating at the operating point.
vscan scan 0 pulse(0 {vdd} {tlead + 30u} {tedge} {tedge} {tline - 30u - tedge} {tline})
vscand scand 0 pulse(0 {vdd} {tlead + 31u} {tedge} {tedge} {tline - 31u - tedge} {tline})

.options method=gear reltol=1e-4
.control
save i(vlight)
tran 0.2u 2258.82u
let i_oled = i(vlight)
set wr_singlescale
set wr_vecnames
wrdata inl.dat i_oled
.endc
.end
