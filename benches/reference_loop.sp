* reference_loop: phase margin of the reference's servo with eight channels on VB1

.include group_cores.spice

* Loop broken between the VB1 line and the replica's sense pin
* Voltage and current are injected in turn, and the loop gain follows from both
* runs (Middlebrook's general result), so the loading on either side of the break
* stays in place. The DC point is that of the closed loop, since vbreak and
* ibreak are zero at DC.
.param inject_v=1 inject_i=0
vbreak vb1 vb1s dc 0 ac {inject_v}
ibreak 0 vb1s dc 0 ac {inject_i}

.control
ac dec 20 1 10meg
let voltage_gain = -v(vb1)/v(vb1s)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 20 1 10meg
let current_gain = -i(vbreak)/(1 + i(vbreak))
let loop = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0
meas ac unity_deg find loop_deg at=unity_hz
meas ac dc_gain_db find loop_db at=1
meas ac dc_deg find loop_deg at=1
let phase_margin_deg = 180 + unity_deg
let unity_khz = unity_hz/1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_khz = $&unity_khz"
echo "dc_gain_db = $&dc_gain_db"
echo "dc_phase_deg = $&dc_deg"
.endc
.end
