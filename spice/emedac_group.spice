* Emedac group: eight channels on one VB1 line from the shared reference

.subckt emedac_group VDD VDDL VSS SCAND_N W0 W1 W2 W3
+ EN0 D0_0 D1_0 D2_0 D3_0 D4_0 D5_0 DATA0 DUMP0
+ EN1 D0_1 D1_1 D2_1 D3_1 D4_1 D5_1 DATA1 DUMP1
+ EN2 D0_2 D1_2 D2_2 D3_2 D4_2 D5_2 DATA2 DUMP2
+ EN3 D0_3 D1_3 D2_3 D3_3 D4_3 D5_3 DATA3 DUMP3
+ EN4 D0_4 D1_4 D2_4 D3_4 D4_4 D5_4 DATA4 DUMP4
+ EN5 D0_5 D1_5 D2_5 D3_5 D4_5 D5_5 DATA5 DUMP5
+ EN6 D0_6 D1_6 D2_6 D3_6 D4_6 D5_6 DATA6 DUMP6
+ EN7 D0_7 D1_7 D2_7 D3_7 D4_7 D5_7 DATA7 DUMP7

* Reference
* The replica senses VB1 on the line itself, so its sense pin VB1S is tied to VB1 here.
xbandgap VDD VSS IREF emedac_bandgap
xreference VDD VSS IREF VB1 VB1 W0 W1 W2 W3 emedac_reference

* Channels
xchannel0 VDD VDDL VSS VB1 EN0 D0_0 D1_0 D2_0 D3_0 D4_0 D5_0 DATA0 DUMP0 SCAND_N emedac_channel
xchannel1 VDD VDDL VSS VB1 EN1 D0_1 D1_1 D2_1 D3_1 D4_1 D5_1 DATA1 DUMP1 SCAND_N emedac_channel
xchannel2 VDD VDDL VSS VB1 EN2 D0_2 D1_2 D2_2 D3_2 D4_2 D5_2 DATA2 DUMP2 SCAND_N emedac_channel
xchannel3 VDD VDDL VSS VB1 EN3 D0_3 D1_3 D2_3 D3_3 D4_3 D5_3 DATA3 DUMP3 SCAND_N emedac_channel
xchannel4 VDD VDDL VSS VB1 EN4 D0_4 D1_4 D2_4 D3_4 D4_4 D5_4 DATA4 DUMP4 SCAND_N emedac_channel
xchannel5 VDD VDDL VSS VB1 EN5 D0_5 D1_5 D2_5 D3_5 D4_5 D5_5 DATA5 DUMP5 SCAND_N emedac_channel
xchannel6 VDD VDDL VSS VB1 EN6 D0_6 D1_6 D2_6 D3_6 D4_6 D5_6 DATA6 DUMP6 SCAND_N emedac_channel
xchannel7 VDD VDDL VSS VB1 EN7 D0_7 D1_7 D2_7 D3_7 D4_7 D5_7 DATA7 DUMP7 SCAND_N emedac_channel
.ends emedac_group
