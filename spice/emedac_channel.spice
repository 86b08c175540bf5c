* Emedac column channel: matched core, steering, control, data-line precharge

* DUMP is the return of the steered-off current. It is tied to VDD at the
* macro edge and kept as a pin of its own, so that the benches can probe it.
.subckt emedac_channel VDD VDDL VSS VB1 EN D0 D1 D2 D3 D4 D5 DATA DUMP SCAND_N
xdac VDD VSS VB1 NOD1 Q2D VBN VBNA VBNT TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 emedac_dac
xsteer VDD VSS D0 D1 D2 D3 D4 D5 DATA DUMP VCAS VCASD VBN TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 emedac_steer
xcontrol VDD VDDL VSS EN Q2D VCASD VCAS VBN VBNA VBNT NOD1 emedac_control
xprecharge VDD DATA SCAND_N VSS D0 D1 D2 D3 D4 D5 VBN VCAS emedac_precharge
.ends emedac_channel
