* lna_bias reference and cascode bias
.subckt lna_bias vdd vss trim0 trim1 vcas vb1 vb1s vb2 vb2s

* mirror the PTAT current, one unit is 25 uA in an 8 um finger
xmirror mirror mirror vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 4 units for 0.1 mA, 1 um long so the copies hold within 4 % over their drain voltage
* xcopy's drain sits one low-density xqa Vbe above vss, so its vds reaches
* 1.30 V at 1.98 V and 85 C, against the 1.32 V limit.
xcopy diode mirror vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 4 units into xqa
xextra extra mirror vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 2 more units put 1.5 times the xqb current into xqa, trim1 removes them

* set the PTAT current, Vt ln(8 x 1.5) across xrptat
* The kit draws the HBT area mismatch once an instance, so xqa and xqb are
* 16 instances each. That holds the core current to about 1.4 % sigma.
xqa1 diode diode vss vss npn13G2 Nx=1 $ unit emitter, the 1 of 1:8
xqa2 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa3 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa4 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa5 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa6 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa7 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa8 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa9 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa10 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa11 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa12 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa13 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa14 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa15 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqa16 diode diode vss vss npn13G2 Nx=1 $ as xqa1
xqb1 mirror diode ptat vss npn13G2 Nx=8 $ 8 emitters against each xqa unit, interleaved with xqa common-centroid
xqb2 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb3 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb4 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb5 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb6 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb7 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb8 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb9 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb10 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb11 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb12 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb13 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb14 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb15 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xqb16 mirror diode ptat vss npn13G2 Nx=8 $ as xqb1
xrptat ptat vss vss rppd w=2u l=4.86u $ about 670 ohm for 0.1 mA, 2 um wide for matching

* Trim code (trim1 trim0), two's complement steps of about 8 %:
*   00  nominal
*   01  +8 %    xrtrim in parallel with xrptat
*   10  -16 %   xqa carries the xqb current, Vt ln(8) instead of Vt ln(12)
*   11  -9 %
* An NMOS switch can only pass the low end and a PMOS switch the high end,
* so the up step sits at the bottom of the core and the down step at the top.
xrtrim ptat tap vss rppd w=1u l=30.9u $ 12.5 times xrptat for +8 %, large against the switch resistance
xswitch0 tap trim0 vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ about 250 ohm on, 3 % of xrtrim, gate sees the full supply
xswitch1 diode trim1 extra vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ in the drain, where its 50 uA drop costs no accuracy

* start the core from a supply ramp
* xkick injects into the diode node until the copy of the core current in
* xsink overcomes the weak pull-up, at 5 to 15 % of the nominal current.
* Sensing the current rather than the xqa voltage keeps the kick on until the
* core regenerates quickly, instead of stalling near 0.6 V on nanoamperes.
xpullup kick vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel for 0.3 to 1 uA
xsense sense mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a quarter unit, about 6 uA
xsensed sense sense vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ HV for a 0.9 V drop, which keeps xsense below 1.32 V
xsink kick sense vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies xsensed, 6 uA against the pull-up
xkick mirror kick diode vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, its gate sits 0.8 V below its source once started

* stage 1 reference, 8 units of 0.75 mA for a ratio of 1/2
* Eight unit instances hold the reference's own area mismatch to 3.5 %, as
* for the eight Q1 instances it copies, so it carries twice a side's current.
* At 1.98 V and 85 C gate1 is only 0.15 to 0.25 V above coll1, so the cascode
* runs in soft saturation. coll1 still follows the Q1 collector within 10 mV
* and the stage current moves by under 1 %.
xsource1_1 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units each, 240 units for 6 mA
xsource1_2 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_3 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_4 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_5 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_6 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_7 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_8 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_9 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_10 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_11 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_12 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_13 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_14 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xsource1_15 gate1 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource1_1
xcascode1_1 gate1 vcas coll1 vss npn13G2 Nx=8 $ at about twice the Q2 density it holds coll1 about 20 mV below the Q1 collector, which the stage current hardly sees
xref1_1 coll1 base1 emit1_1 vss npn13G2 Nx=1 $ one emitter of Q1 at the same current density
xref1_2 coll1 base1 emit1_2 vss npn13G2 Nx=1 $ as xref1_1
xref1_3 coll1 base1 emit1_3 vss npn13G2 Nx=1 $ as xref1_1
xref1_4 coll1 base1 emit1_4 vss npn13G2 Nx=1 $ as xref1_1
xref1_5 coll1 base1 emit1_5 vss npn13G2 Nx=1 $ as xref1_1
xref1_6 coll1 base1 emit1_6 vss npn13G2 Nx=1 $ as xref1_1
xref1_7 coll1 base1 emit1_7 vss npn13G2 Nx=1 $ as xref1_1
xref1_8 coll1 base1 emit1_8 vss npn13G2 Nx=1 $ as xref1_1
xemit1_1 emit1_1 vss vss rsil w=10.5u l=1u $ 1.5 ohm, the unit's own emitter resistor, so the extraction keeps every unit apart; 1.1 mV, about 2 % of current above the Le line's drop
xemit1_2 emit1_2 vss vss rsil w=10.5u l=1u $ as xemit1_1
xemit1_3 emit1_3 vss vss rsil w=10.5u l=1u $ as xemit1_1
xemit1_4 emit1_4 vss vss rsil w=10.5u l=1u $ as xemit1_1
xemit1_5 emit1_5 vss vss rsil w=10.5u l=1u $ as xemit1_1
xemit1_6 emit1_6 vss vss rsil w=10.5u l=1u $ as xemit1_1
xemit1_7 emit1_7 vss vss rsil w=10.5u l=1u $ as xemit1_1
xemit1_8 emit1_8 vss vss rsil w=10.5u l=1u $ as xemit1_1
xbase1_1 vb1s base1 vss rppd w=0.5u l=3.6u $ a copy of Rb1, two in parallel for the ratio of 1/2
xbase1_2 vb1s base1 vss rppd w=0.5u l=3.6u $ as xbase1_1
xfollow1 vdd gate1 vb1 vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 20/1 um trades source headroom at 1.62 V against cascode headroom at 1.98 V
xpull1 vb1 diode pulle1 vss npn13G2 Nx=4 $ mirrors four xqa units for the follower's own 20 uA pull-down
xpullr1 pulle1 vss vss rppd w=1u l=2.86u $ 810 ohm drops Vt ln(1.9) at 20 uA
* Compensate from gate1 to base1, not from gate1 to ground. A 5 pF shunt
* capacitor still leaves under 40 degrees once vb1 carries 2 pF.
xmiller1 base1 gate1 cap_cmim w=26u l=26u $ 1 pF puts the crossover near 40 MHz, bottom plate on gate1 away from the base node

* stage 2 reference, 8 units of 0.8 mA for a ratio of 5/8
xsource2_1 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units each, 256 units for 6.4 mA
xsource2_2 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_3 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_4 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_5 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_6 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_7 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_8 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_9 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_10 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_11 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_12 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_13 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_14 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_15 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xsource2_16 gate2 mirror vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as xsource2_1
xref2_1 coll2 base2 emit2_1 vss npn13G2 Nx=1 $ one emitter of Q3 at the same current density
xref2_2 coll2 base2 emit2_2 vss npn13G2 Nx=1 $ as xref2_1
xref2_3 coll2 base2 emit2_3 vss npn13G2 Nx=1 $ as xref2_1
xref2_4 coll2 base2 emit2_4 vss npn13G2 Nx=1 $ as xref2_1
xref2_5 coll2 base2 emit2_5 vss npn13G2 Nx=1 $ as xref2_1
xref2_6 coll2 base2 emit2_6 vss npn13G2 Nx=1 $ as xref2_1
xref2_7 coll2 base2 emit2_7 vss npn13G2 Nx=1 $ as xref2_1
xref2_8 coll2 base2 emit2_8 vss npn13G2 Nx=1 $ as xref2_1
xemit2_1 emit2_1 vss vss rsil w=10.5u l=1u $ 1.5 ohm, the unit's own emitter resistor, so the extraction keeps every unit apart; 1.2 mV, about 4 % of current
xemit2_2 emit2_2 vss vss rsil w=10.5u l=1u $ as xemit2_1
xemit2_3 emit2_3 vss vss rsil w=10.5u l=1u $ as xemit2_1
xemit2_4 emit2_4 vss vss rsil w=10.5u l=1u $ as xemit2_1
xemit2_5 emit2_5 vss vss rsil w=10.5u l=1u $ as xemit2_1
xemit2_6 emit2_6 vss vss rsil w=10.5u l=1u $ as xemit2_1
xemit2_7 emit2_7 vss vss rsil w=10.5u l=1u $ as xemit2_1
xemit2_8 emit2_8 vss vss rsil w=10.5u l=1u $ as xemit2_1
xcascode2_1 gate2 vcas coll2 vss npn13G2 Nx=4 $ two halves of 4 emitters either side of xcascode1, at twice the Q4 density as xcascode1 is
xcascode2_2 gate2 vcas coll2 vss npn13G2 Nx=4 $ as xcascode2_1
xbase2_1 vb2s base2_1 vss rppd w=1u l=1.9u $ two copies of Rb2 in parallel, then eight, 5/8 of Rb2 for the ratio of 5/8
xbase2_2 vb2s base2_1 vss rppd w=1u l=1.9u $ as xbase2_1
xbase2_3 base2_1 base2 vss rppd w=1u l=1.9u $ as xbase2_1
xbase2_4 base2_1 base2 vss rppd w=1u l=1.9u $ as xbase2_1
xbase2_5 base2_1 base2 vss rppd w=1u l=1.9u $ as xbase2_1
xbase2_6 base2_1 base2 vss rppd w=1u l=1.9u $ as xbase2_1
xbase2_7 base2_1 base2 vss rppd w=1u l=1.9u $ as xbase2_1
xbase2_8 base2_1 base2 vss rppd w=1u l=1.9u $ as xbase2_1
xbase2_9 base2_1 base2 vss rppd w=1u l=1.9u $ as xbase2_1
xbase2_10 base2_1 base2 vss rppd w=1u l=1.9u $ as xbase2_1
xfollow2 vdd gate2 vb2 vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as xfollow1
xpull2 vb2 diode pulle2 vss npn13G2 Nx=4 $ as xpull1
xpullr2 pulle2 vss vss rppd w=1u l=2.86u $ as xpullr1
xmiller2 base2 gate2 cap_cmim w=26u l=26u $ as xmiller1

* divide vcas at 0.9 vdd from ten equal segments
xdivide0 vdd vcas vss rppd w=2u l=4.6u $ 630 ohm a segment, 0.29 mA at 1.8 V
xdivide1 vcas divide1 vss rppd w=2u l=4.6u $ as xdivide0
xdivide2 divide1 divide2 vss rppd w=2u l=4.6u $ as xdivide0
xdivide3 divide2 divide3 vss rppd w=2u l=4.6u $ as xdivide0
xdivide4 divide3 divide4 vss rppd w=2u l=4.6u $ as xdivide0
xdivide5 divide4 divide5 vss rppd w=2u l=4.6u $ as xdivide0
xdivide6 divide5 divide6 vss rppd w=2u l=4.6u $ as xdivide0
xdivide7 divide6 divide7 vss rppd w=2u l=4.6u $ as xdivide0
xdivide8 divide7 divide8 vss rppd w=2u l=4.6u $ as xdivide0
xdivide9 divide8 vss vss rppd w=2u l=4.6u $ as xdivide0
xdecap vcas vss cap_cmim w=50u l=50u $ 3.75 pF, 75 MHz against the 570 ohm divider
.ends lna_bias
