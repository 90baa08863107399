* lna_stage1 block bench, stage supply current
.include spice/coil.sp
.option method=gear

* supply, the stage through its bond wire
vsup sup 0 {vdd}
lsup sup supl 0.5n $ bond wire, as in every project bench
rsup supl vdd 0.5 $ as lsup

* stage, pins wired as lna_core routes them
xs1 rfp rfn lbp lbn
+ cp bp 0 cp bp 0 cp bp 0 cp bp 0
+ cn bn 0 cn bn 0 cn bn 0 cn bn 0
+ outp casb cp outn casb cn bp bn casb vb1 vcas vtank vdd 0 lna_stage1

* 50-ohm source ports, idle
rinp rfp 0 50 $ port reference
rinn rfn 0 50 $ as rinp

* coils at the core edge
xlbp lbp bp 0 coil l=140p $ as in the top netlist
xlbn lbn bn 0 coil l=140p $ as xlbp
xlc1p outp vtank 0 coil l=16p $ as in the top netlist
xlc1n outn vtank 0 coil l=16p $ as xlc1p

* stage-2 input as the next stage loads the collectors
xcmp outp s2p cap_cmim w=21u l=21u $ Cm of lna_stage2
xcmn outn s2n cap_cmim w=21u l=21u $ as xcmp
xrb2p s2p vb1 0 rppd w=1u l=1.9u $ Rb2 of lna_stage2, its bias end on the decoupled vb1 as no current flows
xrb2n s2n vb1 0 rppd w=1u l=1.9u $ as xrb2p

* bias supply, apart from the stage so that vsup carries the stage alone
vbias bsup 0 {vdd}

* vb1 from a diode-connected reference, one emitter against four a side
xrset bsup vb1 0 rppd w=2u l=9.4u $ about 1.25 kohm, 0.75 mA at 1.8 V
xref vb1 refb 0 0 npn13G2 Nx=1 $ one emitter at the Q1 emitter density
xrrefb vb1 refb 0 rppd w=0.5u l=15.2u $ Rb1 times four, so its base drop matches Q1's
xcvb1 vb1 0 cap_cmim w=26u l=26u $ 1 pF, holds vb1 for the RF bases

* vcas at 0.9 vdd from an rppd divider
xrcas1 bsup vcas 0 rppd w=2u l=4.6u $ about 600 ohm
xrcas2 vcas 0 0 rppd w=1u l=20.8u $ about 5.4 kohm, 0.3 mA through the divider

.control
set num_threads=1
save i(vsup) v(vb1) v(vcas)
tran 10n 2u

* read the stage current at the end of the run
let last = length(time) - 1
let supply = -i(vsup)
let stage_ma = supply[last] * 1e3
let vb1_v = v(vb1)[last]
let vcas_v = v(vcas)[last]
echo "block: vb1 $&vb1_v V, vcas $&vcas_v V"
echo "stage1_current_ma = $&stage_ma"
.endc

.end
