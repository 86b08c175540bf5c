* pixel: OLED current programmed and held, at codes 1, 16 and 63

.include fixture.spice

* Six lines from 2 us: code 63, then 1, 16 and 63, then black and 1 again.
* A pixel left at VDD since power-up is not a fair start for code 1, because
* Cstg keeps N1 near VDD and 100 nA takes longer than a line to pull it down.
* The code-63 line first sets N1 low, as any programmed earlier line does, and
* the last two lines check code 1 after a programmed black line.
.param tline=34.72u t0=2u tedge=5n
vbit0 bit0 0 pwl(0 0 2u 0 2.005u {vdd} 71.44u {vdd} 71.445u 0 106.16u 0 106.165u {vdd}
+ 140.88u {vdd} 140.885u 0 175.6u 0 175.605u {vdd})
vbit4 bit4 0 pwl(0 0 2u 0 2.005u {vdd} 36.72u {vdd} 36.725u 0 71.44u 0 71.445u {vdd}
+ 140.88u {vdd} 140.885u 0)
vrest rest 0 pwl(0 0 2u 0 2.005u {vdd} 36.72u {vdd} 36.725u 0 106.16u 0 106.165u {vdd}
+ 140.88u {vdd} 140.885u 0)
rcode0 bit0 d0 1k
rcode1 rest d1 1k
rcode2 rest d2 1k
rcode3 rest d3 1k
rcode4 bit4 d4 1k
rcode5 rest d5 1k
ven enable 0 {vddl}
ren enable en 1k
* Strobes, every line, low from the start so that N1 is not left floating at the
* operating point
vscan scan 0 pulse(0 {vdd} {t0 + 30u} {tedge} {tedge} {tline - 30u - tedge} {tline})
vscand scand 0 pulse(0 {vdd} {t0 + 31u} {tedge} {tedge} {tline - 31u - tedge} {tline})

* Programmed: just before SCAN_N rises. Held: after SCAND_N rises.
.control
save i(vcathode)
tran 0.2u 210.4u
meas tran programmed1 avg i(vcathode) from=65.22u to=66.62u
meas tran held1 avg i(vcathode) from=68.72u to=71.22u
meas tran programmed16 avg i(vcathode) from=99.94u to=101.34u
meas tran held16 avg i(vcathode) from=103.44u to=105.94u
meas tran programmed63 avg i(vcathode) from=134.66u to=136.06u
meas tran held63 avg i(vcathode) from=138.16u to=140.66u
meas tran held0 avg i(vcathode) from=172.88u to=175.38u
meas tran held1_after_black avg i(vcathode) from=207.6u to=210.1u
let sampling_error_pct = 100*abs(held1/programmed1 - 1)
echo "sampling_error_pct = $&sampling_error_pct"
let sampling_error_pct = 100*abs(held16/programmed16 - 1)
echo "sampling_error_pct = $&sampling_error_pct"
let sampling_error_pct = 100*abs(held63/programmed63 - 1)
echo "sampling_error_pct = $&sampling_error_pct"
let code1_after_black_lsb = abs(held1_after_black - held1)/((held63 - held0)/63)
echo "code1_after_black_lsb = $&code1_after_black_lsb"
.endc
.end
