* pixel: OLED light programmed and held at codes 1, 2, 16 and 63, after black, power-up and a wake

.include fixture.spice

* Fourteen lines from 2 us
*   line  0   code 1 from N1 at VDD, the first line after power-up
*   line  1   code 63 for another row (strobes high)
*   line  2   code 63 for another row, where line 0 is read
*   line  3   code 63
*   line  4   code 1, the reference for every code-1 case
*   line  5   code 16
*   line  6   code 0, a black line
*   line  7   code 1 after the black line
*   line  8   code 2 from code 1, bit 1 rising 2 ns after bit 0 falls
*   line  9   code 63
*   line 10   code 2 after code 63, the reference for line 8
*   line 11   code 0 with EN low from 384.02 us, woken 10 us before line 12
*   line 12   code 1, the first line after the wake
*   line 13   code 1 for another row, where line 12 is read
* Line 0 starts from N1 at VDD, where Cstg leaves it after power-up, because
* the pixel has been unselected since the operating point. Its OLED starts
* dark, with the anode near the cathode, and 1 nA charges the anode's 20 fF
* by about 2 V, so at slow_cold the light reaches its level only about 80 us
* after the line starts. Line 0 is therefore read at the end of line 2. In
* line 11 the black pull-up writes N1 and DATA to VDD while the channel is
* powered down, and the anode sinks for a line, so line 12 is read in line 13.
* The anode is set near the cathode at the operating point as well, because
* with P1 off and the OLED dark ngspice found no operating point at typical.
.ic v(xpixel.n1)={vdd} v(anode)=-1.4
vbit0 bit0 0 pwl(0 0 2u 0 2.005u {vdd} 175.6u {vdd} 175.605u 0 245.04u 0 245.045u {vdd}
+ 279.76u {vdd} 279.765u 0 314.48u 0 314.485u {vdd} 349.2u {vdd} 349.205u 0 418.64u 0 418.645u {vdd})
vbit1 bit1 0 pwl(0 0 36.72u 0 36.725u {vdd} 140.88u {vdd} 140.885u 0 279.762u 0 279.767u {vdd}
+ 383.92u {vdd} 383.925u 0)
vbit4 bit4 0 pwl(0 0 36.72u 0 36.725u {vdd} 140.88u {vdd} 140.885u 0 175.6u 0 175.605u {vdd}
+ 210.32u {vdd} 210.325u 0 314.48u 0 314.485u {vdd} 349.2u {vdd} 349.205u 0)
vrest rest 0 pwl(0 0 36.72u 0 36.725u {vdd} 140.88u {vdd} 140.885u 0 314.48u 0 314.485u {vdd}
+ 349.2u {vdd} 349.205u 0)
rcode0 bit0 d0 1k
rcode1 bit1 d1 1k
rcode2 rest d2 1k
rcode3 rest d3 1k
rcode4 bit4 d4 1k
rcode5 rest d5 1k

* Enable off through line 11, 100 ns after its code edge, and on again 250
* clocks before line 12, as the sequencer raises it
ven enable 0 pwl(0 {vddl} 384.02u {vddl} 384.025u 0 408.64u 0 408.645u {vddl})
ren enable en 1k

* Strobes, high until the first line and through lines 1, 2 and 13, and
* otherwise low for 30 and 31 us of each line
vscan scan 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 32u 0 32.005u {vdd}
+ 106.16u {vdd} 106.165u 0 136.16u 0 136.165u {vdd} 140.88u {vdd} 140.885u 0 170.88u 0 170.885u {vdd}
+ 175.6u {vdd} 175.605u 0 205.6u 0 205.605u {vdd} 210.32u {vdd} 210.325u 0 240.32u 0 240.325u {vdd}
+ 245.04u {vdd} 245.045u 0 275.04u 0 275.045u {vdd} 279.76u {vdd} 279.765u 0 309.76u 0 309.765u {vdd}
+ 314.48u {vdd} 314.485u 0 344.48u 0 344.485u {vdd} 349.2u {vdd} 349.205u 0 379.2u 0 379.205u {vdd}
+ 383.92u {vdd} 383.925u 0 413.92u 0 413.925u {vdd} 418.64u {vdd} 418.645u 0 448.64u 0 448.645u {vdd})
vscand scand 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 33u 0 33.005u {vdd}
+ 106.16u {vdd} 106.165u 0 137.16u 0 137.165u {vdd} 140.88u {vdd} 140.885u 0 171.88u 0 171.885u {vdd}
+ 175.6u {vdd} 175.605u 0 206.6u 0 206.605u {vdd} 210.32u {vdd} 210.325u 0 241.32u 0 241.325u {vdd}
+ 245.04u {vdd} 245.045u 0 276.04u 0 276.045u {vdd} 279.76u {vdd} 279.765u 0 310.76u 0 310.765u {vdd}
+ 314.48u {vdd} 314.485u 0 345.48u 0 345.485u {vdd} 349.2u {vdd} 349.205u 0 380.2u 0 380.205u {vdd}
+ 383.92u {vdd} 383.925u 0 414.92u 0 414.925u {vdd} 418.64u {vdd} 418.645u 0 449.64u 0 449.645u {vdd})

* Programmed: just before SCAN_N rises. Held: after SCAND_N rises.
* The step is held to 0.1 us and the truncation error to trtol=1, because at the
* fast corner ngspice stopped with "timestep too small" just after the first
* code edge without them.
.options trtol=1
.control
save i(vlight) v(line)
tran 0.2u 487.9u 0 0.1u
meas tran held1_after_powerup avg i(vlight) from=103.44u to=105.94u
meas tran programmed63 avg i(vlight) from=134.66u to=136.06u
meas tran data63 avg v(line) from=134.66u to=136.06u
meas tran held63 avg i(vlight) from=138.16u to=140.66u
meas tran programmed1 avg i(vlight) from=169.38u to=170.78u
meas tran held1 avg i(vlight) from=172.88u to=175.38u
meas tran programmed16 avg i(vlight) from=204.1u to=205.5u
meas tran held16 avg i(vlight) from=207.6u to=210.1u
meas tran held0 avg i(vlight) from=242.32u to=244.82u
meas tran held1_after_black avg i(vlight) from=277.04u to=279.54u
meas tran held2_skewed avg i(vlight) from=311.76u to=314.26u
meas tran held2 avg i(vlight) from=381.2u to=383.7u
meas tran held1_after_wake avg i(vlight) from=485.36u to=487.86u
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
let code1_after_powerup_lsb = abs(held1_after_wake - held1)/lsb
echo "code1_after_powerup_lsb = $&code1_after_powerup_lsb"
let skewed_step_lsb = abs(held2_skewed - held2)/lsb
echo "skewed_step_lsb = $&skewed_step_lsb"
echo "data63_v = $&data63"
.endc
.end
