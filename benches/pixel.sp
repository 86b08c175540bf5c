* pixel: OLED current programmed and held, at codes 1, 16 and 63, and code 1 after power-up

.include fixture.spice

* Eight lines from 2 us: code 1, a line of code 63 for another row, then 63, 1,
* 16 and 63, then black and 1 again.
* The first line starts from N1 at VDD, where Cstg leaves it after power-up,
* because the pixel has been unselected since the operating point. Its OLED
* also starts at the cathode voltage, so at code 1 the anode and P1's inner
* nodes take tens of microseconds to charge, and its held current is read in
* the next line, which programs another row.
* The code-63 line sets N1 low before the code-1 line that serves as the
* reference, as any programmed earlier line does, and the last two lines check
* code 1 after a programmed black line.
.ic v(xpixel.n1)={vdd}
vbit0 bit0 0 pwl(0 0 2u 0 2.005u {vdd} 140.88u {vdd} 140.885u 0 175.6u 0 175.605u {vdd}
+ 210.32u {vdd} 210.325u 0 245.04u 0 245.045u {vdd})
vbit4 bit4 0 pwl(0 0 36.72u 0 36.725u {vdd} 106.16u {vdd} 106.165u 0 140.88u 0 140.885u {vdd}
+ 210.32u {vdd} 210.325u 0)
vrest rest 0 pwl(0 0 36.72u 0 36.725u {vdd} 106.16u {vdd} 106.165u 0 175.6u 0 175.605u {vdd}
+ 210.32u {vdd} 210.325u 0)
rcode0 bit0 d0 1k
rcode1 rest d1 1k
rcode2 rest d2 1k
rcode3 rest d3 1k
rcode4 bit4 d4 1k
rcode5 rest d5 1k
ven enable 0 {vddl}
ren enable en 1k

* Strobes, high until the first line and through the second, and otherwise low
* for 30 and 31 us of each line
vscan scan 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 32u 0 32.005u {vdd}
+ 71.44u {vdd} 71.445u 0 101.44u 0 101.445u {vdd} 106.16u {vdd} 106.165u 0 136.16u 0 136.165u {vdd}
+ 140.88u {vdd} 140.885u 0 170.88u 0 170.885u {vdd} 175.6u {vdd} 175.605u 0 205.6u 0 205.605u {vdd}
+ 210.32u {vdd} 210.325u 0 240.32u 0 240.325u {vdd} 245.04u {vdd} 245.045u 0 275.04u 0 275.045u {vdd})
vscand scand 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 33u 0 33.005u {vdd}
+ 71.44u {vdd} 71.445u 0 102.44u 0 102.445u {vdd} 106.16u {vdd} 106.165u 0 137.16u 0 137.165u {vdd}
+ 140.88u {vdd} 140.885u 0 171.88u 0 171.885u {vdd} 175.6u {vdd} 175.605u 0 206.6u 0 206.605u {vdd}
+ 210.32u {vdd} 210.325u 0 241.32u 0 241.325u {vdd} 245.04u {vdd} 245.045u 0 276.04u 0 276.045u {vdd})

* Programmed: just before SCAN_N rises. Held: after SCAND_N rises.
* The step is held to 0.1 us and the truncation error to trtol=1, because at the
* fast corner ngspice stopped with "timestep too small" just after the first
* code edge without them.
.options trtol=1
.control
save i(vcathode) v(line)
tran 0.2u 279.6u 0 0.1u
meas tran held1_after_powerup avg i(vcathode) from=68.72u to=71.22u
meas tran programmed1 avg i(vcathode) from=134.66u to=136.06u
meas tran held1 avg i(vcathode) from=138.16u to=140.66u
meas tran programmed16 avg i(vcathode) from=169.38u to=170.78u
meas tran held16 avg i(vcathode) from=172.88u to=175.38u
meas tran programmed63 avg i(vcathode) from=204.1u to=205.5u
meas tran data63 avg v(line) from=204.1u to=205.5u
meas tran held63 avg i(vcathode) from=207.6u to=210.1u
meas tran held0 avg i(vcathode) from=242.32u to=244.82u
meas tran held1_after_black avg i(vcathode) from=277.04u to=279.54u
let sampling_error_pct = 100*abs(held1/programmed1 - 1)
echo "sampling_error_pct = $&sampling_error_pct"
let sampling_error_pct = 100*abs(held16/programmed16 - 1)
echo "sampling_error_pct = $&sampling_error_pct"
let sampling_error_pct = 100*abs(held63/programmed63 - 1)
echo "sampling_error_pct = $&sampling_error_pct"
let lsb = (held63 - held0)/63
let code1_after_black_lsb = abs(held1_after_black - held1)/lsb
echo "code1_after_black_lsb = $&code1_after_black_lsb"
let code1_after_powerup_lsb = abs(held1_after_powerup - held1)/lsb
echo "code1_after_powerup_lsb = $&code1_after_powerup_lsb"
echo "data63_v = $&data63"
.endc
.end
