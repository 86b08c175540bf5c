* Emedac column channel: reference and array, control, data-line precharge

* DUMP is the return of the steered-off current. It is tied to VDD at the
* macro edge and kept as a pin of its own, so that the benches can probe it.
.subckt emedac_channel VDD VDDL VSS VB1 EN D0 D1 D2 D3 D4 D5 DATA DUMP SCAND_N
xdac VDD VSS VB1 D0 D1 D2 D3 D4 D5 DATA DUMP Q2D VCAS VBN VBNA VBNT NOD1 emedac_dac
xcontrol VDD VDDL VSS EN Q2D VCAS VBN VBNA VBNT NOD1 emedac_control
xprecharge VDD DATA SCAND_N VSS emedac_precharge
.ends emedac_channel
