v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emedac DAC steering} 0 -240 0 0 0.8 0.8 {}
T {VCAS follower
MCA and MCB, 0.3u/20u in series, about 1.37 V above VBN at the LSB current
MF 4u/1u at about 50 nA from MB sits about 0.83 V below that, which keeps
the array drains about 0.2 V under VBN and Q2 at 0.6 V or more at slow_cold
A DATA step on the cascodes' overlap goes to VDD or VSS through MF and MB,
not through the diode into VBN} 300 190 0 0 0.3 0.3 {}
T {Drivers
strong PMOS, weak NMOS
the rising gate leads and the pair is never off together} 1840 -130 0 0 0.3 0.3 {}
T {Cascodes 1u/2u per unit of the bit, at the LSB current per unit
Steering switches 1u/0.5u in triode at full VDD drive, about 10 mV at 3.2 uA} 1840 340 0 0 0.3 0.3 {}
T {Bit 0} 2280 -50 0 0 0.5 0.5 {}
T {Bit 1} 3280 -50 0 0 0.5 0.5 {}
T {Bit 2} 4280 -50 0 0 0.5 0.5 {}
T {Bit 3} 5280 -50 0 0 0.5 0.5 {}
T {Bit 4} 6280 -50 0 0 0.5 0.5 {}
T {Bit 5} 7280 -50 0 0 0.5 0.5 {}
N 420 370 420 390 {}
N 360 420 380 420 {}
N 420 420 490 420 {}
N 420 450 420 470 {}
N 420 570 420 590 {}
N 360 620 380 620 {}
N 420 620 490 620 {}
N 420 650 420 670 {}
N 720 370 720 390 {}
N 660 420 680 420 {}
N 720 420 790 420 {}
N 720 450 720 470 {}
N 720 570 720 590 {}
N 660 620 680 620 {}
N 720 620 790 620 {}
N 720 650 720 670 {}
N 1960 10 1960 30 {}
N 1960 60 2030 60 {}
N 1960 230 1960 250 {}
N 1960 200 2030 200 {}
N 1960 90 1960 170 {}
N 1900 60 1920 60 {}
N 1900 60 1900 130 {}
N 1900 130 1900 200 {}
N 1900 200 1920 200 {}
N 1880 130 1900 130 {}
N 2260 10 2260 30 {}
N 2260 60 2330 60 {}
N 2260 230 2260 250 {}
N 2260 200 2330 200 {}
N 2260 90 2260 170 {}
N 2200 60 2220 60 {}
N 2200 60 2200 130 {}
N 2200 130 2200 200 {}
N 2200 200 2220 200 {}
N 2180 130 2200 130 {}
N 2560 10 2560 30 {}
N 2560 60 2630 60 {}
N 2560 230 2560 250 {}
N 2560 200 2630 200 {}
N 2560 90 2560 170 {}
N 2500 60 2520 60 {}
N 2500 60 2500 130 {}
N 2500 130 2500 200 {}
N 2500 200 2520 200 {}
N 2480 130 2500 130 {}
N 2020 430 2020 450 {}
N 1960 480 1980 480 {}
N 2020 480 2090 480 {}
N 2020 510 2020 550 {}
N 1960 580 1980 580 {}
N 2020 580 2090 580 {}
N 2420 430 2420 450 {}
N 2360 480 2380 480 {}
N 2420 480 2490 480 {}
N 2420 510 2420 550 {}
N 2360 580 2380 580 {}
N 2420 580 2490 580 {}
N 2020 610 2020 650 {}
N 2420 610 2420 650 {}
N 2020 650 2420 650 {}
N 2960 10 2960 30 {}
N 2960 60 3030 60 {}
N 2960 230 2960 250 {}
N 2960 200 3030 200 {}
N 2960 90 2960 170 {}
N 2900 60 2920 60 {}
N 2900 60 2900 130 {}
N 2900 130 2900 200 {}
N 2900 200 2920 200 {}
N 2880 130 2900 130 {}
N 3260 10 3260 30 {}
N 3260 60 3330 60 {}
N 3260 230 3260 250 {}
N 3260 200 3330 200 {}
N 3260 90 3260 170 {}
N 3200 60 3220 60 {}
N 3200 60 3200 130 {}
N 3200 130 3200 200 {}
N 3200 200 3220 200 {}
N 3180 130 3200 130 {}
N 3560 10 3560 30 {}
N 3560 60 3630 60 {}
N 3560 230 3560 250 {}
N 3560 200 3630 200 {}
N 3560 90 3560 170 {}
N 3500 60 3520 60 {}
N 3500 60 3500 130 {}
N 3500 130 3500 200 {}
N 3500 200 3520 200 {}
N 3480 130 3500 130 {}
N 3020 430 3020 450 {}
N 2960 480 2980 480 {}
N 3020 480 3090 480 {}
N 3020 510 3020 550 {}
N 2960 580 2980 580 {}
N 3020 580 3090 580 {}
N 3420 430 3420 450 {}
N 3360 480 3380 480 {}
N 3420 480 3490 480 {}
N 3420 510 3420 550 {}
N 3360 580 3380 580 {}
N 3420 580 3490 580 {}
N 3020 610 3020 650 {}
N 3420 610 3420 650 {}
N 3020 650 3420 650 {}
N 3960 10 3960 30 {}
N 3960 60 4030 60 {}
N 3960 230 3960 250 {}
N 3960 200 4030 200 {}
N 3960 90 3960 170 {}
N 3900 60 3920 60 {}
N 3900 60 3900 130 {}
N 3900 130 3900 200 {}
N 3900 200 3920 200 {}
N 3880 130 3900 130 {}
N 4260 10 4260 30 {}
N 4260 60 4330 60 {}
N 4260 230 4260 250 {}
N 4260 200 4330 200 {}
N 4260 90 4260 170 {}
N 4200 60 4220 60 {}
N 4200 60 4200 130 {}
N 4200 130 4200 200 {}
N 4200 200 4220 200 {}
N 4180 130 4200 130 {}
N 4560 10 4560 30 {}
N 4560 60 4630 60 {}
N 4560 230 4560 250 {}
N 4560 200 4630 200 {}
N 4560 90 4560 170 {}
N 4500 60 4520 60 {}
N 4500 60 4500 130 {}
N 4500 130 4500 200 {}
N 4500 200 4520 200 {}
N 4480 130 4500 130 {}
N 4020 430 4020 450 {}
N 3960 480 3980 480 {}
N 4020 480 4090 480 {}
N 4020 510 4020 550 {}
N 3960 580 3980 580 {}
N 4020 580 4090 580 {}
N 4420 430 4420 450 {}
N 4360 480 4380 480 {}
N 4420 480 4490 480 {}
N 4420 510 4420 550 {}
N 4360 580 4380 580 {}
N 4420 580 4490 580 {}
N 4020 610 4020 650 {}
N 4420 610 4420 650 {}
N 4020 650 4420 650 {}
N 4960 10 4960 30 {}
N 4960 60 5030 60 {}
N 4960 230 4960 250 {}
N 4960 200 5030 200 {}
N 4960 90 4960 170 {}
N 4900 60 4920 60 {}
N 4900 60 4900 130 {}
N 4900 130 4900 200 {}
N 4900 200 4920 200 {}
N 4880 130 4900 130 {}
N 5260 10 5260 30 {}
N 5260 60 5330 60 {}
N 5260 230 5260 250 {}
N 5260 200 5330 200 {}
N 5260 90 5260 170 {}
N 5200 60 5220 60 {}
N 5200 60 5200 130 {}
N 5200 130 5200 200 {}
N 5200 200 5220 200 {}
N 5180 130 5200 130 {}
N 5560 10 5560 30 {}
N 5560 60 5630 60 {}
N 5560 230 5560 250 {}
N 5560 200 5630 200 {}
N 5560 90 5560 170 {}
N 5500 60 5520 60 {}
N 5500 60 5500 130 {}
N 5500 130 5500 200 {}
N 5500 200 5520 200 {}
N 5480 130 5500 130 {}
N 5020 430 5020 450 {}
N 4960 480 4980 480 {}
N 5020 480 5090 480 {}
N 5020 510 5020 550 {}
N 4960 580 4980 580 {}
N 5020 580 5090 580 {}
N 5420 430 5420 450 {}
N 5360 480 5380 480 {}
N 5420 480 5490 480 {}
N 5420 510 5420 550 {}
N 5360 580 5380 580 {}
N 5420 580 5490 580 {}
N 5020 610 5020 650 {}
N 5420 610 5420 650 {}
N 5020 650 5420 650 {}
N 5960 10 5960 30 {}
N 5960 60 6030 60 {}
N 5960 230 5960 250 {}
N 5960 200 6030 200 {}
N 5960 90 5960 170 {}
N 5900 60 5920 60 {}
N 5900 60 5900 130 {}
N 5900 130 5900 200 {}
N 5900 200 5920 200 {}
N 5880 130 5900 130 {}
N 6260 10 6260 30 {}
N 6260 60 6330 60 {}
N 6260 230 6260 250 {}
N 6260 200 6330 200 {}
N 6260 90 6260 170 {}
N 6200 60 6220 60 {}
N 6200 60 6200 130 {}
N 6200 130 6200 200 {}
N 6200 200 6220 200 {}
N 6180 130 6200 130 {}
N 6560 10 6560 30 {}
N 6560 60 6630 60 {}
N 6560 230 6560 250 {}
N 6560 200 6630 200 {}
N 6560 90 6560 170 {}
N 6500 60 6520 60 {}
N 6500 60 6500 130 {}
N 6500 130 6500 200 {}
N 6500 200 6520 200 {}
N 6480 130 6500 130 {}
N 6020 430 6020 450 {}
N 5960 480 5980 480 {}
N 6020 480 6090 480 {}
N 6020 510 6020 550 {}
N 5960 580 5980 580 {}
N 6020 580 6090 580 {}
N 6420 430 6420 450 {}
N 6360 480 6380 480 {}
N 6420 480 6490 480 {}
N 6420 510 6420 550 {}
N 6360 580 6380 580 {}
N 6420 580 6490 580 {}
N 6020 610 6020 650 {}
N 6420 610 6420 650 {}
N 6020 650 6420 650 {}
N 6960 10 6960 30 {}
N 6960 60 7030 60 {}
N 6960 230 6960 250 {}
N 6960 200 7030 200 {}
N 6960 90 6960 170 {}
N 6900 60 6920 60 {}
N 6900 60 6900 130 {}
N 6900 130 6900 200 {}
N 6900 200 6920 200 {}
N 6880 130 6900 130 {}
N 7260 10 7260 30 {}
N 7260 60 7330 60 {}
N 7260 230 7260 250 {}
N 7260 200 7330 200 {}
N 7260 90 7260 170 {}
N 7200 60 7220 60 {}
N 7200 60 7200 130 {}
N 7200 130 7200 200 {}
N 7200 200 7220 200 {}
N 7180 130 7200 130 {}
N 7560 10 7560 30 {}
N 7560 60 7630 60 {}
N 7560 230 7560 250 {}
N 7560 200 7630 200 {}
N 7560 90 7560 170 {}
N 7500 60 7520 60 {}
N 7500 60 7500 130 {}
N 7500 130 7500 200 {}
N 7500 200 7520 200 {}
N 7480 130 7500 130 {}
N 7020 430 7020 450 {}
N 6960 480 6980 480 {}
N 7020 480 7090 480 {}
N 7020 510 7020 550 {}
N 6960 580 6980 580 {}
N 7020 580 7090 580 {}
N 7420 430 7420 450 {}
N 7360 480 7380 480 {}
N 7420 480 7490 480 {}
N 7420 510 7420 550 {}
N 7360 580 7380 580 {}
N 7420 580 7490 580 {}
N 7020 610 7020 650 {}
N 7420 610 7420 650 {}
N 7020 650 7420 650 {}
C {lab_pin.sym} 420 470 0 0 {name=l12 sig_type=std_logic lab=mc}
C {lab_pin.sym} 420 370 0 1 {name=l9 sig_type=std_logic lab=VCASD}
C {lab_pin.sym} 360 420 0 0 {name=l10 sig_type=std_logic lab=VCASD}
C {lab_pin.sym} 490 420 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 570 0 1 {name=l13 sig_type=std_logic lab=mc}
C {lab_pin.sym} 360 620 0 0 {name=l14 sig_type=std_logic lab=VCASD}
C {lab_pin.sym} 490 620 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 670 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 370 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 420 0 0 {name=l18 sig_type=std_logic lab=VCASD}
C {lab_pin.sym} 790 420 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 470 0 0 {name=l20 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 720 570 0 1 {name=l21 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 660 620 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 790 620 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 670 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 10 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2030 60 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 250 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2030 200 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 130 0 1 {name=l71 sig_type=std_logic lab=predrive0}
C {lab_pin.sym} 1880 130 0 0 {name=l72 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2260 10 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2330 60 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 250 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2330 200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 130 0 1 {name=l77 sig_type=std_logic lab=steer0}
C {lab_pin.sym} 2180 130 0 0 {name=l78 sig_type=std_logic lab=predrive0}
C {lab_pin.sym} 2560 10 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2630 60 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 250 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 200 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 130 0 1 {name=l83 sig_type=std_logic lab=steer0_b}
C {lab_pin.sym} 2480 130 0 0 {name=l84 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2020 430 0 1 {name=l85 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 1960 480 0 0 {name=l86 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2090 480 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 530 0 0 {name=l88 sig_type=std_logic lab=data_cascode0}
C {lab_pin.sym} 1960 580 0 0 {name=l89 sig_type=std_logic lab=steer0}
C {lab_pin.sym} 2090 580 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 430 0 1 {name=l91 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2360 480 0 0 {name=l92 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2490 480 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 530 0 0 {name=l94 sig_type=std_logic lab=dump_cascode0}
C {lab_pin.sym} 2360 580 0 0 {name=l95 sig_type=std_logic lab=steer0_b}
C {lab_pin.sym} 2490 580 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 650 0 1 {name=l97 sig_type=std_logic lab=TAIL0}
C {lab_pin.sym} 2960 10 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3030 60 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 250 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3030 200 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 130 0 1 {name=l106 sig_type=std_logic lab=predrive1}
C {lab_pin.sym} 2880 130 0 0 {name=l107 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3260 10 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3330 60 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3260 250 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3330 200 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 130 0 1 {name=l112 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 3180 130 0 0 {name=l113 sig_type=std_logic lab=predrive1}
C {lab_pin.sym} 3560 10 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3630 60 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3560 250 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 200 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3560 130 0 1 {name=l118 sig_type=std_logic lab=steer1_b}
C {lab_pin.sym} 3480 130 0 0 {name=l119 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3020 430 0 1 {name=l120 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 2960 480 0 0 {name=l121 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 3090 480 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 530 0 0 {name=l123 sig_type=std_logic lab=data_cascode1}
C {lab_pin.sym} 2960 580 0 0 {name=l124 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 3090 580 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 430 0 1 {name=l126 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 3360 480 0 0 {name=l127 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 3490 480 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 530 0 0 {name=l129 sig_type=std_logic lab=dump_cascode1}
C {lab_pin.sym} 3360 580 0 0 {name=l130 sig_type=std_logic lab=steer1_b}
C {lab_pin.sym} 3490 580 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 650 0 1 {name=l132 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 3960 10 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4030 60 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3960 250 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4030 200 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 130 0 1 {name=l145 sig_type=std_logic lab=predrive2}
C {lab_pin.sym} 3880 130 0 0 {name=l146 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4260 10 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4330 60 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4260 250 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4330 200 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4260 130 0 1 {name=l151 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 4180 130 0 0 {name=l152 sig_type=std_logic lab=predrive2}
C {lab_pin.sym} 4560 10 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4630 60 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4560 250 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4630 200 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4560 130 0 1 {name=l157 sig_type=std_logic lab=steer2_b}
C {lab_pin.sym} 4480 130 0 0 {name=l158 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4020 430 0 1 {name=l159 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 3960 480 0 0 {name=l160 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 4090 480 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 530 0 0 {name=l162 sig_type=std_logic lab=data_cascode2}
C {lab_pin.sym} 3960 580 0 0 {name=l163 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 4090 580 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 430 0 1 {name=l165 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 4360 480 0 0 {name=l166 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 4490 480 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 530 0 0 {name=l168 sig_type=std_logic lab=dump_cascode2}
C {lab_pin.sym} 4360 580 0 0 {name=l169 sig_type=std_logic lab=steer2_b}
C {lab_pin.sym} 4490 580 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 650 0 1 {name=l171 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 4960 10 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5030 60 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4960 250 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5030 200 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 130 0 1 {name=l192 sig_type=std_logic lab=predrive3}
C {lab_pin.sym} 4880 130 0 0 {name=l193 sig_type=std_logic lab=D3}
C {lab_pin.sym} 5260 10 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5330 60 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5260 250 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5330 200 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5260 130 0 1 {name=l198 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 5180 130 0 0 {name=l199 sig_type=std_logic lab=predrive3}
C {lab_pin.sym} 5560 10 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5630 60 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5560 250 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5630 200 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5560 130 0 1 {name=l204 sig_type=std_logic lab=steer3_b}
C {lab_pin.sym} 5480 130 0 0 {name=l205 sig_type=std_logic lab=D3}
C {lab_pin.sym} 5020 430 0 1 {name=l206 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 4960 480 0 0 {name=l207 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 5090 480 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5020 530 0 0 {name=l209 sig_type=std_logic lab=data_cascode3}
C {lab_pin.sym} 4960 580 0 0 {name=l210 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 5090 580 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 430 0 1 {name=l212 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 5360 480 0 0 {name=l213 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 5490 480 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 530 0 0 {name=l215 sig_type=std_logic lab=dump_cascode3}
C {lab_pin.sym} 5360 580 0 0 {name=l216 sig_type=std_logic lab=steer3_b}
C {lab_pin.sym} 5490 580 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 650 0 1 {name=l218 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 5960 10 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6030 60 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5960 250 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6030 200 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5960 130 0 1 {name=l255 sig_type=std_logic lab=predrive4}
C {lab_pin.sym} 5880 130 0 0 {name=l256 sig_type=std_logic lab=D4}
C {lab_pin.sym} 6260 10 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6330 60 0 1 {name=l258 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6260 250 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6330 200 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6260 130 0 1 {name=l261 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 6180 130 0 0 {name=l262 sig_type=std_logic lab=predrive4}
C {lab_pin.sym} 6560 10 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6630 60 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6560 250 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6630 200 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6560 130 0 1 {name=l267 sig_type=std_logic lab=steer4_b}
C {lab_pin.sym} 6480 130 0 0 {name=l268 sig_type=std_logic lab=D4}
C {lab_pin.sym} 6020 430 0 1 {name=l269 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 5960 480 0 0 {name=l270 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 6090 480 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 530 0 0 {name=l272 sig_type=std_logic lab=data_cascode4}
C {lab_pin.sym} 5960 580 0 0 {name=l273 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 6090 580 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6420 430 0 1 {name=l275 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 6360 480 0 0 {name=l276 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 6490 480 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6420 530 0 0 {name=l278 sig_type=std_logic lab=dump_cascode4}
C {lab_pin.sym} 6360 580 0 0 {name=l279 sig_type=std_logic lab=steer4_b}
C {lab_pin.sym} 6490 580 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6420 650 0 1 {name=l281 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6960 10 0 1 {name=l346 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7030 60 0 1 {name=l347 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6960 250 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7030 200 0 1 {name=l349 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6960 130 0 1 {name=l350 sig_type=std_logic lab=predrive5}
C {lab_pin.sym} 6880 130 0 0 {name=l351 sig_type=std_logic lab=D5}
C {lab_pin.sym} 7260 10 0 1 {name=l352 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7330 60 0 1 {name=l353 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7260 250 0 1 {name=l354 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7330 200 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 130 0 1 {name=l356 sig_type=std_logic lab=steer5}
C {lab_pin.sym} 7180 130 0 0 {name=l357 sig_type=std_logic lab=predrive5}
C {lab_pin.sym} 7560 10 0 1 {name=l358 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7630 60 0 1 {name=l359 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7560 250 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7630 200 0 1 {name=l361 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7560 130 0 1 {name=l362 sig_type=std_logic lab=steer5_b}
C {lab_pin.sym} 7480 130 0 0 {name=l363 sig_type=std_logic lab=D5}
C {lab_pin.sym} 7020 430 0 1 {name=l364 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 6960 480 0 0 {name=l365 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 7090 480 0 1 {name=l366 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 530 0 0 {name=l367 sig_type=std_logic lab=data_cascode5}
C {lab_pin.sym} 6960 580 0 0 {name=l368 sig_type=std_logic lab=steer5}
C {lab_pin.sym} 7090 580 0 1 {name=l369 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7420 430 0 1 {name=l370 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 7360 480 0 0 {name=l371 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 7490 480 0 1 {name=l372 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7420 530 0 0 {name=l373 sig_type=std_logic lab=dump_cascode5}
C {lab_pin.sym} 7360 580 0 0 {name=l374 sig_type=std_logic lab=steer5_b}
C {lab_pin.sym} 7490 580 0 1 {name=l375 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7420 650 0 1 {name=l376 sig_type=std_logic lab=TAIL5}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=MCA
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 620 0 0 {name=MCB
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 420 0 0 {name=MF
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 620 0 0 {name=MB
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 580 0 0 {name=SD0
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 580 0 0 {name=SB0
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 480 0 0 {name=CD0
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 480 0 0 {name=CB0
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 60 0 0 {name=I0p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 200 0 0 {name=I0n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 60 0 0 {name=J0p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 200 0 0 {name=J0n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 60 0 0 {name=K0p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 200 0 0 {name=K0n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 580 0 0 {name=SD1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 580 0 0 {name=SB1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 480 0 0 {name=CD1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 480 0 0 {name=CB1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 60 0 0 {name=I1p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 200 0 0 {name=I1n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 60 0 0 {name=J1p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 200 0 0 {name=J1n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 60 0 0 {name=K1p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 200 0 0 {name=K1n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 580 0 0 {name=SD2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 580 0 0 {name=SB2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 480 0 0 {name=CD2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 480 0 0 {name=CB2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4540 60 0 0 {name=I2p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4540 200 0 0 {name=I2n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 60 0 0 {name=J2p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4240 200 0 0 {name=J2n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 60 0 0 {name=K2p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 200 0 0 {name=K2n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 580 0 0 {name=SD3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 580 0 0 {name=SB3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 480 0 0 {name=CD3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 480 0 0 {name=CB3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 5540 60 0 0 {name=I3p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5540 200 0 0 {name=I3n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 5240 60 0 0 {name=J3p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5240 200 0 0 {name=J3n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4940 60 0 0 {name=K3p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4940 200 0 0 {name=K3n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 580 0 0 {name=SD4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 580 0 0 {name=SB4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 480 0 0 {name=CD4
l=2u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 480 0 0 {name=CB4
l=2u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 6540 60 0 0 {name=I4p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6540 200 0 0 {name=I4n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 6240 60 0 0 {name=J4p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 200 0 0 {name=J4n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 5940 60 0 0 {name=K4p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5940 200 0 0 {name=K4n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 580 0 0 {name=SD5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 580 0 0 {name=SB5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 480 0 0 {name=CD5
l=2u
w=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 480 0 0 {name=CB5
l=2u
w=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 7540 60 0 0 {name=I5p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7540 200 0 0 {name=I5n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 7240 60 0 0 {name=J5p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7240 200 0 0 {name=J5n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 6940 60 0 0 {name=K5p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6940 200 0 0 {name=K5n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 0 80 0 0 {name=p3 lab=D0 sim_pinnumber=3}
C {ipin.sym} 0 120 0 0 {name=p4 lab=D1 sim_pinnumber=4}
C {ipin.sym} 0 160 0 0 {name=p5 lab=D2 sim_pinnumber=5}
C {ipin.sym} 0 200 0 0 {name=p6 lab=D3 sim_pinnumber=6}
C {ipin.sym} 0 240 0 0 {name=p7 lab=D4 sim_pinnumber=7}
C {ipin.sym} 0 280 0 0 {name=p8 lab=D5 sim_pinnumber=8}
C {iopin.sym} 0 320 0 0 {name=p9 lab=DATA sim_pinnumber=9}
C {iopin.sym} 0 360 0 0 {name=p10 lab=DUMP sim_pinnumber=10}
C {iopin.sym} 0 400 0 0 {name=p11 lab=VCAS sim_pinnumber=11}
C {iopin.sym} 0 720 0 0 {name=p12 lab=VCASD sim_pinnumber=12}
C {iopin.sym} 0 440 0 0 {name=p13 lab=VBN sim_pinnumber=13}
C {iopin.sym} 0 480 0 0 {name=p14 lab=TAIL0 sim_pinnumber=14}
C {iopin.sym} 0 520 0 0 {name=p15 lab=TAIL1 sim_pinnumber=15}
C {iopin.sym} 0 560 0 0 {name=p16 lab=TAIL2 sim_pinnumber=16}
C {iopin.sym} 0 600 0 0 {name=p17 lab=TAIL3 sim_pinnumber=17}
C {iopin.sym} 0 640 0 0 {name=p18 lab=TAIL4 sim_pinnumber=18}
C {iopin.sym} 0 680 0 0 {name=p19 lab=TAIL5 sim_pinnumber=19}
