* Operating point hints of the bandgap and the reference, instances xbandgap and
* xreference on vb1 and iref
* The bandgap's loop has a zero-current solution, and its amplifier needs every
* one of its nodes within a few tens of mV, or gmin stepping fails at slow_cold
* with two or more channels on VB1.
.nodeset v(vb1)={vdd - 0.29} v(xreference.err)={vdd - 1.35} v(xreference.nod1r)={vdd - 1.08}
.nodeset v(xreference.vbnr)=0.79 v(xreference.sum)=1.61
.nodeset v(iref)={vdd - 0.87} v(xbandgap.load)={vdd - 0.9} v(xbandgap.pbias)={vdd - 0.87}
.nodeset v(xbandgap.a)=0.7 v(xbandgap.b)=0.7 v(xbandgap.gate)=1.8 v(xbandgap.q2_e)=0.62
.nodeset v(xbandgap.kick)=0.66 v(xbandgap.stack)=0.65 v(xbandgap.nbias)=0.68 v(xbandgap.tail)=0.1
