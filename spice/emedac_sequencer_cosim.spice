* Enable sequencer of the channel, run in Icarus Verilog through d_cosim

.subckt emedac_sequencer_cosim rst_n sync en vddl vss

* Inputs sliced at half of VDDL
* A single threshold leaves no unknown band, because a clock passing through x
* would give the flops two rising edges.
ehalf half vss vddl vss 0.5
aslice [%vd(sync half) %vd(rst_n half)] [sync_d rst_n_d] slicer
.model slicer adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p

* 25 MHz clock
* The clock stays digital, because an analog clock source would force the solver
* to resolve every edge of the whole channel.
aclock 0 clk_d clock25
.model clock25 d_osc cntl_array=[-1 1] freq_array=[25meg 25meg]

* Sequencer logic (module emedac_sequencer_cosim)
alogic [sync_d rst_n_d clk_d] [en_n_d] sequencer
.model sequencer d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/emedac_sequencer_channel.vvp"]

* Output driver
* The logic gives en inverted (see the wrapper), and the source inverts it back
* and scales it to the vddl node, so en follows the supply of the bench instead
* of a parameter. The bridge itself must not invert, as it then steps at once
* instead of ramping.
adrive [en_n_d] [level] driver
.model driver dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=2n t_fall=2n
bdrive drive vss v=(1-v(level))*v(vddl,vss)
rdrive drive en 1k

.ends emedac_sequencer_cosim
