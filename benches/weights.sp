* weights: data-line current with each bit alone, and the pixel's ratio at code 63

.include fixture.spice

* Segments of 20 us from 2 us: codes 0, 1, 2, 4, 8, 16 and 32, then a code-63
* line whose strobes rise at 30 us and 31 us into it. The pixel stays selected
* through the segments, so the line carries its load at every code.
.param tseg=20u t0=2u tedge=5n tline=34.72u
.param t63=142u

* Bit k is high in segment k + 1 alone, and every bit in the code-63 line.
* Every bit is also high until t0, because at code 0 the selected pixel leaves
* N1, N2 and the line to leakage, and the operating point of 42 of 100 mismatch
* seeds ended in NaN there.
.func seg_start(k) {t0 + (k + 1)*tseg}
vbit0 bit0 0 pwl(0 {vdd} {t0} {vdd} {t0 + tedge} 0 {seg_start(0)} 0 {seg_start(0) + tedge} {vdd} {seg_start(1)} {vdd} {seg_start(1) + tedge} 0 {t63} 0 {t63 + tedge} {vdd})
vbit1 bit1 0 pwl(0 {vdd} {t0} {vdd} {t0 + tedge} 0 {seg_start(1)} 0 {seg_start(1) + tedge} {vdd} {seg_start(2)} {vdd} {seg_start(2) + tedge} 0 {t63} 0 {t63 + tedge} {vdd})
vbit2 bit2 0 pwl(0 {vdd} {t0} {vdd} {t0 + tedge} 0 {seg_start(2)} 0 {seg_start(2) + tedge} {vdd} {seg_start(3)} {vdd} {seg_start(3) + tedge} 0 {t63} 0 {t63 + tedge} {vdd})
vbit3 bit3 0 pwl(0 {vdd} {t0} {vdd} {t0 + tedge} 0 {seg_start(3)} 0 {seg_start(3) + tedge} {vdd} {seg_start(4)} {vdd} {seg_start(4) + tedge} 0 {t63} 0 {t63 + tedge} {vdd})
vbit4 bit4 0 pwl(0 {vdd} {t0} {vdd} {t0 + tedge} 0 {seg_start(4)} 0 {seg_start(4) + tedge} {vdd} {seg_start(5)} {vdd} {seg_start(5) + tedge} 0 {t63} 0 {t63 + tedge} {vdd})
vbit5 bit5 0 pwl(0 {vdd} {t0} {vdd} {t0 + tedge} 0 {seg_start(5)} 0 {seg_start(5) + tedge} {vdd} {t63} {vdd} {t63 + tedge} {vdd})
rcode0 bit0 d0 1k
rcode1 bit1 d1 1k
rcode2 bit2 d2 1k
rcode3 bit3 d3 1k
rcode4 bit4 d4 1k
rcode5 bit5 d5 1k
ven enable 0 {vddl}
ren enable en 1k

* Strobes low until the code-63 line samples
vscan scan 0 pwl(0 0 {t63 + 30u} 0 {t63 + 30u + tedge} {vdd})
vscand scand 0 pwl(0 0 {t63 + 31u} 0 {t63 + 31u + tedge} {vdd})

* The step is held to 0.1 us and the truncation error to trtol=1, as in the wake
* deck. Without them 5 of 100 mismatch samples stopped with "timestep too small"
* at the OLED diode, 5 ns after a bit edge.
.options trtol=1
.control
save i(vdac) i(vpixel_data) i(vlight)
tran 0.2u 177u 0 0.1u
meas tran code0 avg i(vdac) from=17u to=22u
meas tran bit0 avg i(vdac) from=37u to=42u
meas tran bit1 avg i(vdac) from=57u to=62u
meas tran bit2 avg i(vdac) from=77u to=82u
meas tran bit3 avg i(vdac) from=97u to=102u
meas tran bit4 avg i(vdac) from=117u to=122u
meas tran bit5 avg i(vdac) from=137u to=142u
meas tran programmed63 avg i(vpixel_data) from=170u to=171.9u
meas tran held63 avg i(vlight) from=174u to=176.5u
let code0_na = code0*1e9
let bit0_na = bit0*1e9
let bit1_na = bit1*1e9
let bit2_na = bit2*1e9
let bit3_na = bit3*1e9
let bit4_na = bit4*1e9
let bit5_na = bit5*1e9
let pixel_ratio = programmed63/held63
echo "code0_na = $&code0_na"
echo "bit0_na = $&bit0_na"
echo "bit1_na = $&bit1_na"
echo "bit2_na = $&bit2_na"
echo "bit3_na = $&bit3_na"
echo "bit4_na = $&bit4_na"
echo "bit5_na = $&bit5_na"
echo "pixel_ratio = $&pixel_ratio"
.endc
.end
