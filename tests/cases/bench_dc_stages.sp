* dc bench case, collector coils with known currents
* The currents i1p, i1n, i2p and i2n are parameters of the test. The test
* writes probed_core.sp and probed_bias.sp, which hold a resistor on every
* other node that the bench reads.
.subckt seriesmatchlna inp inn outp outn vdd vss trim0 trim1
xcore inp inn outp outn vdd vss trim0 trim1 stages_known
.ends seriesmatchlna

.subckt coil a b vss l=10p
lser a mid {l}
rser mid b 1
.ends coil

.subckt route1 a b
lser_vdd1_1 a b 1p
.ends route1

.subckt route2 a b
lser_vdd2_1 a b 1p
.ends route2

.subckt bias_known vdd vss
.include probed_bias.sp
.ends bias_known

.subckt stages_known inp inn outp outn vdd vss trim0 trim1
* supply routes to each stage's tank
xr1 vdd tank1 route1
xr2 vdd tank2 route2

* collector coils, each drawn on by a known current
xlc1p c1p tank1 vss coil
xlc1n c1n tank1 vss coil
xlc2p c2p tank2 vss coil
xlc2n c2n tank2 vss coil
i1p c1p vss dc {i1p}
i1n c1n vss dc {i1n}
i2p c2p vss dc {i2p}
i2n c2n vss dc {i2n}

xbias vdd vss bias_known
.include probed_core.sp
.ends stages_known
