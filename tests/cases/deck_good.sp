* INL testbench as written for a run
.param t0=5u tline = 34.72us
.PARAM TREAD={30u} tread_end = 34u nlines=64
.param supply=3.3V iref=100nA rload=1MEG vstep=10mV
.param late=1 late=2
.param late = 3
.param tend={t0 + 64*tline} ratio=2k5
.param quoted='7p' tail=1u
+ head=2n
* .param commented=1
.param inline=4u ; inline comment
.subckt cell a b
.param tline=1
r1 a b 1k
.ends
.control
.endc
.end
