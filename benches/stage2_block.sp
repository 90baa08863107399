* stage2_block bench, lna_stage2 alone at its operating point
.include spice/coil.sp
.option method=gear

* stage supply through its bond wire; references on their own supply
vsup sup 0 {vdd}
lsup sup supl 0.5n $ bond wire
rsup supl vdd 0.5 $ as lsup
vref refsup 0 {vdd}

* vb2 reference, one Q3 emitter at a fifth of a side's current
* The reference base sees five times Rb2, so its Vbe drop matches that of the
* RF bases at any beta.
xrref refsup vb2 0 rppd w=2u l=8.8u $ about 1.15 kohm, 0.8 mA into the reference at 1.8 V
xqref vb2 refb 0 0 npn13G2 Nx=1 $ one emitter, a fifth of the five a side
xrrefb vb2 refb 0 rppd w=1u l=9.5u $ about 2.7 kohm, five times Rb2

* vcas at 0.9 of the supply
xrcastop refsup vcas 0 rppd w=2u l=4.6u $ 630 ohm, one tenth of the divider
xrcasbot vcas 0 0 rppd w=2u l=41.4u $ nine tenths, 0.29 mA in the divider

* stage as lna_core wires it, each route a plain wire
xdut inp inn b3p b3n
+ x3p b3p 0 x3p b3p 0 x3p b3p 0 x3p b3p 0 x3p b3p 0
+ x3n b3n 0 x3n b3n 0 x3n b3n 0 x3n b3n 0 x3n b3n 0
+ colp casb x3p coln casb x3n b3p b3n colp coln casb colp coln colp coln outp outn
+ vb2 vcas vtank vdd 0 lna_stage2

* output coils to vtank, 50-ohm ports
xlc2p colp vtank 0 coil l=50p $ Lc2 as in the top netlist, for its series resistance
xlc2n coln vtank 0 coil l=50p $ as xlc2p
rinp inp 0 50 $ port terminations
rinn inn 0 50 $ as rinp
routp outp 0 50 $ as rinp
routn outn 0 50 $ as rinp

.control
set num_threads=1
op
let stage_ma = -i(vsup)*1e3
let vb2_v = v(vb2)
let vcas_v = v(vcas)
let vce_q3_v = v(x3p)
echo "stage2_block: vb2 $&vb2_v V, vcas $&vcas_v V, Q3 collector $&vce_q3_v V"
echo "stage_ma = $&stage_ma"
.endc

.end
