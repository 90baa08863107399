Design notes
============

These notes keep each design failure met while sizing seriesmatchlna, with its cause and fix, and the corner figures looked at while the design centre was set. Figures marked *sizing harness* come from ngspice runs of the project's sp, noise and tone decks on the project's leaves, coils and generated lines, with the bias block replaced by a PTAT-scaled ideal reference (I = 0.375 mA and 0.4 mA times T/300 K times 260/rsh of rppd), before lna_bias existed. The figures of the finished circuit are in the README's results table, which names its run.

Sizing method
-------------

The two stages were first sized on the netlist in which every route of routes/estimated.csv is a lossy line from lines/routes.py. The coils, the Le line, the series output line and Cs were then moved together, looking at Sdd21, its peak, Sdd11 and Sdd22 at typical, slow_hot and fast_cold in each step. The design centre is about 20.5 dB of Sdd21 at typical, with the typical peak midway between the slow_hot and fast_cold peaks.

Sizing figures at slow_hot and fast_cold
----------------------------------------

Sizing harness, final first-cut values (Lb 90 pH, Lc1 20 pH, Lc2 227 pH, Le line 8 um x 123 um, series line 4 um x 815 um, Cs 4.8 um x 4.8 um, Lc2 de-Q 2 x 178 ohm):

.. list-table::
   :header-rows: 1

   * - corner
     - Sdd21 at 60 GHz (dB)
     - peak (GHz)
     - worst Sdd11, 57 to 64 GHz (dB)
     - NF at 60 GHz (dB)
     - least K, dd / cc
   * - typical
     - 20.8
     - 61.75
     - -13.6
     - 4.5
     - 470 / 66
   * - slow_hot
     - 15.8
     - 57.75
     - -15.4
     - 6.4
     - 586 / 18
   * - fast_cold
     - 23.3
     - 65.75
     - -11.1
     - 3.1
     - 402 / 58
   * - slow_cold
     - 17.9
     - 59.75
     - -14.2
     - 4.9
     - 564 / 46

The peak spread between slow_hot and fast_cold is 8 GHz, against the 5 GHz that the 58 to 64 GHz window allows. A sweep of one corner library at a time around typical showed where it comes from: the HBT library alone moves the peak by -2.25 GHz (wcs) and +2.5 GHz (bcs), temperature by -1.0 GHz (85 C) and +0.75 GHz (-20 C), and the MIM and rppd libraries by 0.25 GHz or less. The interstage and output tanks are still mostly transistor capacitance. The noise figure at slow_hot is also 0.4 dB over its row. Both are left for the corner work and stand in signoff/pending.

Failures and fixes
------------------

Gain peak at 47 GHz
   Symptom: the first netlist peaked at 47 GHz with 26 dB. Cause: the first coil guesses (60 to 100 pH) ignored how much capacitance Q3's input puts on the interstage node through Cm. Fix: Lc1 came down to 20 pH plus about 28 pH of its routes, and the output network was resized.

Output almost unmatched
   Symptom: Sdd22 stayed near -0.5 dB and the output looked like a small capacitor (about 4 - j97 ohms differential at 60 GHz). Cause: a 300 um series line is only about 126 pH over the Metal2 ground, so Cs and the load were transformed down to about 36 ohms at the collector. Fix: the series line grew to 815 um at 4 um width (about 400 pH), which with Cs of about 35 fF lifts the load to the collector's level. A rppd de-Q resistor across each Lc2 sets the design-centre gain and widens the output peak.

Common-mode oscillation near 20 GHz, supply
   Symptom: Scc22 reached +8 dB near 20 GHz and the common-mode K went to -54. Cause: the 0.5 nH supply bond wire rings with the stage decaps near 20 GHz, and the shared supply closes a common-mode loop through both stages. Fix: each stage has a damped decap (5.4 pF in series with about 6 ohms of rsil). Both coil supply ends of a stage meet on their own pin (vtank), a differential virtual ground, which reaches the decoupled supply through a 13 ohm rsil resistor that only common-mode current sees.

Common-mode loop through the cascode bases
   Symptom: with the supply damped, K of the common-mode two-port was still about 0 near 15 GHz at slow_hot, with Scc12 rising to -30 dB. Cause: the stand-in bias copied 0.9 x vdd straight onto vcas, so the output's supply ripple reached the stage-1 cascode bases. Fix: vcas must be a decoupled divider, as in lna_bias, and each stage keeps its own cascode-base decap behind a damping resistor. With a 540 ohm, 4 pF stand-in the least common-mode K rose to 16.

Stage-1 collector de-Q had no effect
   Symptom: a resistor across Lc1 changed Sdd21 by less than 0.4 dB from 770 ohms to 3 kohms. Cause: Q3's input through Cm already loads the interstage node heavily. Fix: the resistor was left out.

Reference loop margin with a shunt compensation capacitor
   Symptom: with a 5.4 pF capacitor from each follower gate to ground, the reference loops kept only 36 degrees at typical and 29 degrees at fast_cold once vb1 carried 2 pF. Cause: the follower's output pole (70 to 140 MHz with 2 pF) sat below the crossover. Fix: a 1 pF cap_cmim from each follower gate to its reference base, which puts the crossover at 3.5 to 8.6 MHz. The least phase margin is now 76.8 degrees (fast_cold, with 2 pF on the vb routes).

Start-up stalled at slow_cold
   Symptom: with one sizing of the PTAT mirror the core still carried nanoamperes after 20 us at slow_cold. Cause: the first start-up circuit sensed the voltage of the unit PTAT transistor and let go of the kick near 0.6 V, before the core regenerated. Fix: the start-up senses the core current through a quarter-unit PMOS copy into an HV NMOS mirror against a weak pull-up, and lets go at 5 to 15 % of the nominal current.

Reference cascode in soft saturation at 1.98 V and 85 C
   Symptom: the reference cascode's collector-emitter voltage falls to about 0.12 V at fast_cold and 85 C. Cause: the follower gate sits at vb1 plus one gate-source voltage while the cascode emitter follows 0.9 x vdd. Effect: the reference collector still follows the Q1 collector within 10 mV and the stage current moves by less than 1 %. It is not fixed. A PMOS follower with a folded cascode would remove it, but that changes the architecture and needs review first.

Drive above the compression point
   Symptom: the peak collector-emitter voltage of Q4 passes 1.5 V above the 1 dB point. At typical and 1.98 V it is 1.44 V at -16 dBm and 1.54 V at -12 dBm. At fast_cold it is 1.36 V at -22 dBm and 1.61 V at -16 dBm. Cause: the output swing rides on the cascode's DC collector-emitter voltage of about 1 V. Handling: the project row vce_peak judges the copies driven at or below the input 1 dB point, and the datasheet must state the largest safe input.

Compression point read between levels
   The p1db post script interpolates linearly in dB between the two levels that straddle 1 dB of compression. On a Rapp curve with p = 2 and levels 6 dB apart this reads the 1 dB point about 1.2 dB low, so the input P1dB figure is pessimistic by up to about 1 dB. Closer levels between -22 and -16 dBm would remove most of it.

Line height from the ITF stack
   Symptom: adding every ITF thickness between Metal2 and TopMetal2 gives 12.7 um. Cause: in an ITF stack a conductor sits inside the dielectrics listed above it, so only the dielectric layers raise the stack. Fix: the generator takes h = 8.74 um for TopMetal2, which agrees with the 3 h spacing of about 25 um in the architecture.


Second pass: corners, mismatch and the drawn leaves
---------------------------------------------------

Figures in this part come from runs of `signoff sim signoff/seriesmatchlna.toml BENCH --corner CORNER` on copies of the tree with one change at a time, unless a run is named. "Extracted" means the three drawn leaves, extracted by signoff, with the lines of routes/estimated.csv. All of them were taken before lna_core was drawn.

Leaves as device arrays
   Symptom: the RF wiring inside the leaves (emitters to the outer instances of the pair, Q1 to Q2, the bases to Cin and the decaps) had no inductance at all. Cause: the first leaves wired their devices to each other inside the leaf, where only Magic's capacitance would ever see the wire. Fix: every device terminal on an RF net is now a pin of its leaf, and each RF connection between two devices is a route of the core (routes/estimated.csv holds 95 routes, with the base, emitter and collector chains of both arrays). With the first-cut values this moved the typical peak from 61.7 to 60.3 GHz at 21.2 dB. The drawn leaves keep their longest RF wire under 5 um, except the vtank strap of lna_stage2 (see its layout section and signoff/pending).

Covered lines
   The covered microstrip form in lines/ raised every line's capacitance, and the typical peak fell from 60.3 to 58.9 GHz (see Lines).

Peak spread
   With the covered lines the schematic peak ran from 55.2 GHz (slow_hot) to 62.5 GHz (fast_cold), a spread of 7.3 GHz.

   1. A capacitive tap into Q3 (Cm from 21 down to 8 um a side, Lc1 from 20 to 70 pH to re-centre): the spread stayed between 7.2 and 8.1 GHz.
   2. A shunt MIM at the Q3 bases (8 to 16 um a side) behind a smaller Cm: the spread fell only with the frequency, to about 10 % of it, because the kit's MIM moves by 10 % at its cap_wcs and cap_bcs corners, about as much as the transistors.
   3. The interstage route on Metal3 (12 to 28 um wide) with Lc1 at 4 or 12 pH and its routes halved: the peaks went to 61 to 80 GHz and the gain fell below 12 dB, since too little inductance was left.
   4. A random search over the widths of two Metal3 routes (Q2 collector to Cm, and Cm to the Q3 bases), Lc1, its route length and Cm: a 26 um by 40 um interstage route, a 19.5 um by 20 um base route and Lc1 of 15 pH gave 58.8, 61.0 and 62.9 GHz on the schematic, a spread of 4.0 GHz. Line capacitance has no corner, so the tank moves about half as much.

Output match
   Symptom: Sdd22 near -5 dB behind the 815 um series line. Fix: a high-pass match (Lc2 in shunt at the Q4 collector, a short series line, a small Cs, and Cout in series as the match element). A grid over Lc2 (50 to 140 pH) and Cout (4 to 9 um) and a search over Cs and the de-Q resistor brought Sdd22 under -10 dB at every corner.

Extracted leaves before resizing
   With the three leaves drawn and extracted and the schematic values unchanged, the peaks fell by about 3 GHz (55.9, 57.8 and 59.4 GHz at slow_hot, typical and fast_cold), Sdd22 rose to -7.2 dB at slow_hot and Sdd11 to -9.5 dB at fast_cold. The extracted Q4 collector carries about 12 fF more than the schematic estimate, and each Q3 and Q1 instance 2 to 4 fF.

Noise figure at slow_hot
   On the schematic, NF at slow_hot was 5.84 dB, and 6.1 to 6.5 dB on the extracted leaves once the peak was re-centred. The largest shares of the output noise power at 60 GHz at slow_hot, from .noise with one point a summary, grouped by device:

   .. list-table::
      :header-rows: 1

      * - devices
        - share, first extracted cut (Q1 3 mA a side)
        - share, final (Q1 4.8 mA a side)
      * - Q1 array
        - 33 %
        - 35 %
      * - Q2 cascodes
        - 27 %
        - 21 %
      * - Q3 array
        - 10 %
        - 17 %
      * - Q4 cascodes
        - 8 %
        - 7 %
      * - route lines
        - 6 %
        - 7 %
      * - Lc1 and Lb coils
        - 7 %
        - 6 %

   The attempts on the extracted leaves:

   1. A longer line from Q1 to Q2 (15 to 140 um) to resonate the node between them: 6.12 to 6.03 dB, with Sdd11 worse by 2 dB.
   2. A shorter and wider cascode-base route: no change (6.55 dB against 6.52 dB).
   3. The Q2 emitter count: 4, 6, 8 and 10 gave 6.49, 6.07, 5.84 and 5.70 dB on the schematic. Q2 is now Nx=9.
   4. More stage-1 current: +27 % gave 5.81 dB and +53 % 5.65 dB on the same netlist. The references of lna_bias had taken 12 mA (16 and 15 units), so they were cut to 8 units each (4.8 and 3.2 mA) and the current they gave back ran stage 1 at 4.8 mA a side, 0.6 mA an emitter, against the specification's about 3 mA. Stage 1 is back at 3 mA a side with fewer emitters (see Operating point at 3 and 4 mA a side).

   After a last search on the extracted leaves (Lb, Le, Lc1, Lc2, Cm, Cs, Cout, the de-Q resistor, the two Metal3 routes and the Q2 size), NF at slow_hot is 5.95 dB. That is 0.05 dB from the limit before lna_core is drawn. The values it settled on are Lb 96 pH, Lc1 14 pH, Lc2 64 pH, Cm 21 um, Cs 2.35 um, Cout 5.65 um, a de-Q rppd of 0.6 um (about 110 ohm), the Le line 91 um long, the interstage route 21 um by 40 um and the base route 15 um by 20 um on Metal3, the series line 11 um, and Q2 of Nx=9. The peaks are then 58.7, 60.9 and 62.8 GHz at slow_hot, typical and fast_cold.

Reference units merged by the extraction
   Symptom: with eight reference units a stage, the stage-2 current spread over eight mismatch samples was 0.105 on the extracted lna_bias and 0.031 on its schematic. Cause: the extracted netlist that signoff simulates joins parallel npn13G2 instances with the same three nets into one device when their emitters add up to 10 or fewer, so the eight units became one nx=8 device with one mismatch draw. Sixteen units were never joined, which hid this in the first cut. Fix: each reference unit has its own emitter resistor (1.5 ohm of rsil) and so its own emitter net. The spreads are now 0.032 (stage 1) and 0.043 (stage 2) on the extracted leaves.

Compression
   The p1db levels now run -40, -22, -19, -17, -15 and -12 dBm, because the first extracted cut compressed near -18.5 dBm and the old top level of -17 dBm no longer reached 1 dB (p1db.py refused it). Settled against 40-cycle figures (`make p1db-settled`, 400 cycles), typical:

   .. list-table::
      :header-rows: 1

      * - circuit
        - 40 cycles (dBm)
        - 400 cycles (dBm)
      * - first extracted cut, Rb2 2 kohm
        - -18.51
        - -20.04
      * - the same with Rb2 about 550 ohm
        - -16.66
        - -19.07
      * - Rb2 about 550 ohm, Q1 4.8 mA a side (leaves of commit 149b9df)
        - -19.04
        - -19.41
      * - leaves of commit d550091 (arrays in chain order)
        - -18.82
        - -19.27
      * - leaves of commit e494ae5 (lb landings, wider lines)
        - -18.81
        - -19.24
      * - drawn lines, stage 1 at 3 mA a side (commit c710835)
        - -18.92
        - -19.19

   On that circuit the first two runs of `make p1db-settled` did not finish, one at its 60-minute limit and one still running after 180 minutes, both on Sparse 1.3. With KLU (see the next note) the 400-cycle run took about 65 minutes and gave -19.41 dBm against -19.04 dBm at 40 cycles, a gap of 0.37 dB, inside the 0.5 dB asked for. A single copy at -19 dBm run for 250 cycles shows why the gap closed: the stage-1 base and vb1 stay within 0.4 mV of their operating point, the stage-2 base moves by about 3 mV within 20 cycles and then holds, and the compression at -19 dBm reads 1.04 dB after 40 cycles and 1.10 to 1.15 dB from 80 cycles on. Between the second and the third row the stage-1 current, the references and the matching networks all changed, so no single change is named as the cause. On the leaves of commit d550091 the 400-cycle run (``make p1db-settled``, 59 minutes) gave -19.27 dBm against -18.82 dBm at 40 cycles in the sign-off run of the same leaves, a gap of 0.45 dB. On the leaves of commit e494ae5 it gave -19.24 dBm against -18.81 dBm (57 minutes), a gap of 0.43 dB. On the drawn lines of commit 8163996 it gave -16.62 dBm against -16.45 dBm in that commit's sign-off run, a gap of 0.17 dB.

Compression bench at fast_cold and 1.98 V
   Symptom: on the extracted leaves the p1db bench finishes in about 7 minutes at typical (1.8 V and 1.98 V) but not at fast_cold and 1.98 V, the only other place where it runs (for the project row vce_peak). It had not finished after 10 or 30 minutes in CI, nor after 45 minutes in a trial of its own. Trials with the levels moved to -40, -23, -21, -19, -17 and -14 dBm, with half the points a cycle, with reltol=1e-3 and with trapezoidal integration had not finished after 8 to 16 minutes either.

   Cause: the matrix solver, not the time step. A copy of the deck with only the -12 dBm amplifier and 4 cycles at fast_cold took 459 accepted and 124 rejected points, about what the 64 points a cycle ask for, yet 24 s, of which 17 s went into factoring. ngspice used Sparse 1.3 on the 2877 equations of one copy, and the six copies of the bench grow the matrix sixfold. With the KLU solver the same copy took 6 s with 0.4 s of factoring, and the whole six-copy deck at 4 cycles 28 s.

   Fix: the p1db deck selects KLU with its own ``.options klu``. The p1db bench at fast_cold and 1.98 V then ran in 10 minutes and gave a vce_peak of 1.24 V, and the sp figures at typical with KLU came out the same to the printed digits (20.829 dB, 60.852 GHz). KLU is not set for the other benches, because the startup bench at typical, which takes 39 s with Sparse 1.3, had not finished after 16 minutes with KLU.

Start-up on a static supply
   The startup bench now also runs a copy of the amplifier on a static supply, whose PTAT core is held at zero current by .ic while the operating point is solved. With the start-up transistor's gate on vss (tests/faults/startup_dead.patch), the ramped copy still reaches full current but the static copy does not start, so the row fails as it should; the fault check in CI confirms it at every corner.

Lines
-----

Every route of the core is written by lines/routes.py as a ladder of equal sections of at most 50 um over the Metal1 and Metal2 ground, with h taken from the top of Metal2 to the bottom of the route's layer in the kit's ITF stack. You build it from the route table with ``make lines``, or from the drawn core with ``lines/routes.py --gds FILE --cell lna_core``.

Covered microstrip
   The kit embeds TopMetal2 in oxide up to its top under 0.4 um of nitride, and buries TopMetal1 and the thin metals deeper in oxide, so an open microstrip puts too much of the field in air. The generator takes the open line from Hammerstad and Jensen and shares its air part among the dielectrics above the strip's bottom by the embedded microstrip law, each layer from d1 to d2 taking exp(-2 d1 / h) - exp(-2 d2 / h) of it. The oxide beside a thick strip is therefore the first cover layer. Z0 is the air-filled impedance over the root of the new eeff, and the loss tangent is the oxide's times the share of eeff held by dielectrics (the nitride is given the oxide's tangent). With no cover the result is Hammerstad and Jensen exactly.

   A 2D field solve of the ITF cross-section (in tests/test_lines.py) checks the closed form. The closed form runs high by up to 8 % in eeff on wide TopMetal2 and TopMetal1 lines, because their field reaches the air farther than the cover law assumes. Z0 stays within 2.5 % of the solve and the capacitance within 6 %.

   ============== ============ ========== ============ ========== ============ ==========
   line           open eeff    open Z0    covered eeff covered Z0 field eeff   field Z0
   ============== ============ ========== ============ ========== ============ ==========
   TopMetal2 4 um 2.56         85.9 ohm   3.45         74.0 ohm   3.30         74.5 ohm
   TopMetal2 8 um 2.73         67.9 ohm   3.52         59.8 ohm   3.31         60.8 ohm
   Metal5 2 um    2.75         75.8 ohm   4.10         62.1 ohm   4.04         62.2 ohm
   ============== ============ ========== ============ ========== ============ ==========

   On these three lines the capacitance rises by 29 to 49 % against the open lines, so the tanks and the output match move with the new lines.

Via stacks
   A route often lands on a leaf pin on a lower metal. At each such end the generator writes one series section of L and R between the net and the ladder. For a route read from the drawn core, the reader counts the cuts of every via level that lie inside both the landed pin and the route's footprint, and the stack is sized from those cuts.

   ============= ==============================================================================
   value         source
   ============= ==============================================================================
   height        ITF, from the top of the pin metal to the bottom of the route layer
   resistance    each ITF via layer's RPV over the cuts drawn at that level, summed over the levels
   inductance    partial self-inductance of a thin tape of that height, as wide as the narrowest drawn cut array across the route
   ============= ==============================================================================

   One TopVia2 reads back 1.1 ohm, the ITF figure, and nine read back 0.122 ohm. A level between the pin metal and the route with no cut stops the reader with the route's name and end. Where two routes meet on their own metal over a shared pin (ml and cso at the Cs node), the stack under both footprints is written once, and the second route joins the first above it. vcas1 and vcas2 share the stack at the bias's vcas stub from two sides of the stage cut, so vcas1 carries it and vcas2 lands on the pin net.

   A route from a table (routes/estimated.csv, the plan) has no drawn cuts. Its stack is sized from the vias that fit a square landing of the route's width, with the via size from the ITF and the array space and larger enclosure from the kit's layout rules (sections 5.19 to 5.24). The table takes two optional columns after length_um, layer_a and layer_b, which give the pin metal at each end.

Routes from the layout
   lines/gdsroutes.py reads the core top cell and returns the same rows as the table. ``python3 lines/gdsroutes.py FILE --cell lna_core --netlist spice/lna_stage1.sp ...`` prints them as a table, which you can compare with routes/estimated.csv. The layout must follow these conventions.

   ============ ============================================================================================
   item         convention
   ============ ============================================================================================
   route        a GDS path on a metal's drawing layer in the top cell, length along its centre line
   route name   a text route:NAME:SIDE on TEXT 63/0 at the path's first point (SIDE 1 or 2)
   pin          a text on the metal's text (N/25) or pin (N/2) layer, lying on that metal in its own cell
   pin shape    the merged metal of the pin's cell that holds the text, top-cell paths left out
   pin net      a top-cell label as written, a leaf label through the leaf's instance in seriesmatchlna_open
   pin metal    the highest pin metal at or below the route layer under the path's end point
   ground       Metal1 and Metal2 drawing (8/0, 10/0) of the whole core, less their slits (8/24, 10/24)
   ============ ============================================================================================

   Route names go on TEXT because Magic reads it as a comment layer, so a route label never names a net in LVS. A label that starts with route: on a metal layer is an error. Every path above Metal2 in the top cell needs a route label, and paths on Metal1 and Metal2 are taken as ground. A leaf placed more than once gives no single net for its pins, so such pins need a label in the top cell.

   The reader stops, naming the route, when an end lands on no labelled pin or on pins of two nets, when part of the footprint is off the ground (slits that line up in both metals count as off), and when both ends are on one net.

   Every other shape of the top cell on Metal3 to TopMetal2, or on a via layer from Via2 up, must be part of an end stack (inside the landed pin and the route's footprint at that end) or of a declared pad, which is a top-cell shape that holds a top-cell label of its own metal, with the stack inside its outline. Anything else stops the reader with its layer and position, so a route drawn as a polygon, or a strap without a label, can never vanish from the lines. ``--order`` stops on a route with no row in the order table and on a row with no drawn route.

Ends at the pad edge
   Magic extracts each leaf's pads with their capacitance, so a line starts and stops at the edge of the pad it lands on, and the route's length is its centre line outside the landed pins. Magic extracts no inductance, though, so the part of the centre line over each pad is written as a series section of the line's own L and R with no shunt C. A path that starts 3 um inside its pad reads back 3 um shorter, and its 3 um over the pad keep their series L. A route wholly over its pads (lc1v, 6 um between the coil pin and the vtank pad) has no ladder, only its over-pad sections and stacks.

Pads
   The top-cell pads (the edge pins of the IP and the coils, the vdd pin, the bias stubs) belong to no leaf and no route. Each is written as a shunt C with the lines' loss tangent at its net, from the covered microstrip closed form of its shorter side times its longer side, counting only the part over the ground and not above a lower pad of the same net. The vss pads are ground and get none.

Coupled pairs
   The p and n routes of a pair whose centre lines run parallel with an edge gap under three heights above the ground are written as a coupled pair. Their even- and odd-mode constants come from the static equations of M. Kirschning and R. H. Jansen, "Accurate Wide-Range Design Equations for the Frequency-Dependent Characteristic of Parallel Coupled Microstrip Lines", with the thickness and cover corrections of the single line, so that a pair far apart gives back the single line exactly. Each line keeps C11 = Ce to ground, a mutual C of (Co - Ce) / 2 joins corresponding junctions through a series R for the loss tangent, and a K element joins corresponding series inductors. A pair coupled over part of its length spreads its mutual terms evenly over its sections. The read-back of the drawn core finds three pairs.

   ====== ================= ====== =============== ========== ==========
   pair   line              gap    coupled length  mutual C   mutual L
   ====== ================= ====== =============== ========== ==========
   in     TopMetal2, 10 um  16 um  50.7 um         0.68 fF    2.73 pH
   b3     Metal4, 6 um      1.8 um 33.9 um         1.36 fF    0.97 pH
   out    TopMetal2, 10 um  2.6 um 5.7 um          0.38 fF    0.91 pH
   ====== ================= ====== =============== ========== ==========

   b3's odd-mode capacitance is 1.37 times its even-mode one. A 2D field solve of the pair (tests/test_coupled.py) puts the closed form within 2 % on a bare substrate and Ce within 10 % in the kit's stack.

Ground under the leaves
   lna_core lays its Metal1 and Metal2 plane under the stage leaves too, so each stage leaf is written with its own share of that plane (its Metal1, Metal2 and Via1 straps inside the leaf's outer metal that join its vss frame), and its own extraction sees the ground under its pads. The leaf scripts write bare leaves to build/gds/bare, lna_core.py computes the plane from them and writes the stage leaves with their share, and the top cell keeps the whole plane, so the shapes inside a leaf duplicate it. lna_bias stands outside the plane and is unchanged. ``make capacitance`` compares every RF net of the leaves and lines with Magic's extraction of the whole core (see Capacitance against the whole core).
   ============ ====== ====== =====================================
   layer        drawn  pin    text
   ============ ====== ====== =====================================
   Metal1       8/0    8/2    8/25
   Metal2       10/0   10/2   10/25
   Metal3       30/0   30/2   30/25
   Metal4       50/0   50/2   50/25
   Metal5       67/0   67/2   67/25
   TopMetal1    126/0  126/2  126/25
   TopMetal2    134/0  134/2  134/25
   TEXT                       63/0 (route names only)
   ============ ====== ====== =====================================

lna_stage1 layout
-----------------

layout/lna_stage1.py draws the leaf from the kit's SG13_dev PCells, and ``make layout`` writes it to build/gds/lna_stage1.gds. The cell is 244.4 um by 138.0 um. Its RF part has the p side above a horizontal axis and the n side as its mirror image below it. From left to right it holds the two input DC blocks, the two base feeds, the input pair, the two cascodes, and the cascode-base decap with its feed resistor, inside a vss frame. The supply group (xcdd, xcdmp, xrdmp, and xrcm with the vtank pad at its lower end) stands above the RF frame, 40 um right of the Q2 centre, in a frame of its own that shares the RF frame's top band. The corridor beside the cascode-base decap is therefore free for the core's Metal3 interstage lines. The device sizes are kept in one table at the top of the script, and the placement follows from them.

The input pair stands in two rows in the order of its route chains, p1 p3 p4 p2 over n3 n1 n2 n4, at a pitch of 13.85 um. The lower row is the upper row mirrored about the axis, so every p instance faces the n instance of the same place in its chain, and each chain link of the core runs straight along one row. Q2p and Q2n continue the two rows, 0.5 um nearer the axis. The p and n halves share their centroid in x but not in y, and the Q1 rows stand 19 um apart, so that the lb landings beside q1p3 and q1n1 hold three rows of TopVia2. Every HBT has three TopMetal1 pads with a full via stack from its terminal: the collector pad on the outer edge, the emitter pad over the emitter strap and the base pad on the edge towards the axis. The base pads of the two Q1 rows face each other across an 8.7 um channel, in which a Metal1 vss strip with substrate ties runs along the axis.

.. list-table:: Pins of lna_stage1
   :header-rows: 1

   * - pin
     - labelled on
     - place
   * - rfp, rfn
     - TopMetal1
     - tab on the outer side of the Cin top plate, beyond its bottom plate
   * - lbp, lbn
     - TopMetal1, Metal5
     - pad on the outer edge of the Cin bottom plate
   * - q1*_c, q2p_c, q2n_c
     - TopMetal1, Metal5, Metal3
     - pad on the HBT's edge away from the axis, and Metal3 on the collector bar, which for Q2 reaches 1.6 um beyond the bar and 4.5 um beyond its right end as a landing for the interstage line
   * - q1*_e, q2p_e, q2n_e
     - TopMetal1, Metal5
     - pad over the emitter strap, which for q1p3 and q1n1 carries a 4 um by 8 um TopMetal1 tab in the middle lane, where the Le lines start
   * - q1*_b, q2p_b, q2n_b
     - TopMetal1, Metal5, Metal4
     - pad on the HBT's edge towards the axis, and Metal4 on the base bar, which for q1p3 and q1n1 carries a TopMetal1 landing into the gap to its left, where the lb lines land
   * - rb1p, rb1n
     - TopMetal1, Metal5, Metal4
     - pad over the end of Rb1 away from the axis
   * - vb1
     - Metal5, Metal4
     - pad on the axis between the two Rb1
   * - casb
     - TopMetal1, Metal5
     - pad on the axis beside the xccas top plate
   * - vcas
     - Metal5
     - pad below xrcas
   * - vtank
     - TopMetal1, Metal5
     - pad below xrcm, at the lower left of the supply group, with a 10 um TopMetal1 plate that reaches 31 um left of xrcm for the two Lc1 centre-tap lines
   * - vdd
     - TopMetal1
     - strap joining the xcdd and xcdmp top plates, and the plates themselves, in the supply group
   * - vss
     - Metal2
     - frame around the cell, drawn on Metal1 and Metal2

The route reader takes a pin's shape as the whole merged metal that holds its label, so a route must end where the pins below it name one net. For that reason vss is labelled on Metal3 at the axis tie only, because the frame joins the ground plane that the leaf carries. The Metal1 strips on the axis and across the supply group are vss as well, but they pass under the casb pad and the vdd plates. End an rfp or rfn route on the tab outside the Cin bottom plate, and an lbp or lbn route on the pad beyond the top plate. The Metal3 and Metal4 labels let a route on those metals end on an HBT without a via stack. The core's ground plane joins the leaf at the frames.

The RF wires left inside the leaf are short. The collector and base stacks rise about 2.5 um from the PCell's bar to their row of TopVia1, and the emitter stack stands on the strap. The longest RF wires are the Q2 landing, which reaches 4.5 um beyond the collector bar, the 2.5 um of vtank pad between the landings of the two Lc1 centre-tap lines, and the casb strap from the xccas top plate to the centre of the casb pad, 3.8 um of 4 um wide TopMetal1 (about 2 pH). The neck of each Le tab is 1.7 um of 2 um wide TopMetal1. The rfp tab reaches 2.0 um from the top plate to its label and the lbp pad 2.4 um from the bottom plate's edge. The lbp pad's TopMetal1 stands 1 um above its Metal5, 4 um in all, so the cin line lands on two rows of TopVia2, and each Q2 collector pad carries a 6.3 um TopMetal1 square at its left end, 1.5 um beyond the pad, where the Lc1 feed lands on nine TopVia2. Both lie under their lines, so the line over them keeps its series L in the read-back.

Stacks beside the emitter strap
   Symptom: the first extraction gave 13.5 fF between base and emitter and 12.9 fF between collector and emitter of each cascode. Cause: the collector and base stacks started 0.28 um from the emitter strap and faced it on four metals along its whole 14.8 um. Fix: the collector and base stacks start 1.2 um away and the emitter stack above Metal2 is 1 um wide, which brought both figures to about 5 fF.

Magic finds 220 fF of wiring capacitance in the leaf, most of it between the decap plates and the vss strips. On the RF nets each input HBT instance carries about 1.3 fF from base to emitter, 1.3 fF from collector to emitter, 1.7 fF from base to vss and 2.0 fF from collector to vss, and each cascode 5.8 fF, 5.8 fF, 4.4 fF and 6.3 fF. These replace the estimated leaf loads of the top netlist. The extracted netlist also names one floating net for each rppd and rsil body, which carries only coupling capacitance.

The leaf has its own sign-off in signoff/lna_stage1.toml, with the four corners of the project. ``signoff run signoff/lna_stage1.toml`` takes about 15 s and ends with no DRC error and an LVS match. Its bench, benches/stage1_block.sp, wires the pins as lna_core routes them, with the Lb and Lc1 coils and the stage-2 input as load, and feeds vb1 from a resistor-fed, diode-connected npn13G2 and vcas from an rppd divider. It prints the current into the leaf's vdd pin.

.. list-table:: Stage current on the extracted leaf, row stage_current (3.6 to 9.0 mA)
   :header-rows: 1

   * - corner
     - current (mA)
   * - typical
     - 6.01
   * - slow_hot
     - 4.49
   * - slow_cold
     - 4.19
   * - fast_cold
     - 7.91

The current follows the bench's (vdd - Vbe) / R reference, not the PTAT bias of lna_bias, so its spread is that of the supply and rppd corners.

lna_stage2 layout
-----------------

layout/lna_stage2.py draws the leaf from the kit's SG13_dev PCells, and ``make layout`` writes it to build/gds/lna_stage2.gds. The cell is 160.6 um by 124.3 um. Its upper part holds every RF device with the p side above a horizontal axis and the n side mirrored below it. From left to right it holds the two Cm caps, the two base feeds, the Q3 array, the cascode-base decap with Q4p over it and Q4n under it, xrcas, the two Lc2 de-Q resistors with xrcm between them on the axis, and Cs and Cout at the right edge. A vss ring on Metal2 and Metal3 with substrate ties along its long sides frames that part. The supply decaps and rdmp lie below the ring. The device sizes are kept in one table at the top of the script, and the placement follows from them.

Q3 stands in two rows in the order of its route chains, p1 p4 p2 p5 p3 over n3 n1 n4 n2 n5, at a pitch of 12.0 um: the substrate ring's 8.55 um and a 3.45 um lane, which leaves room between two pad columns for a TopMetal1 track with its spaces. The lower row is the upper row mirrored about the axis, so every p instance faces the n instance of the same place in its chain. Every HBT has three TopMetal1 pads, each over a Metal5 plate of its own, with a full via stack from its terminal: the collector pad on the edge away from the axis, the emitter pad over the emitter strap and the base pad on the edge towards the axis. The emitter pad is 1.9 um tall, room for one row of TopVia2. The centre emitters (q3p2 and q3n4) carry a TopMetal1 tab that rises in the lane to their right to 1.75 um beyond the collector pads, where the e3 lines start. The rows stand at 10 um from the axis, so the base pads of the two rows face each other across a 10.6 um channel. It holds a 6 um b3 line on each side of the axis over the core's ground, and a Metal1 substrate tie along the axis that joins the ring through a Metal2 and Metal3 rib at each end of the array. The two Rb2 stand beyond the channel, left of the array, and a Metal3 strap under the b3 lines joins their vb2 ends to the vb2 pad on the axis.

.. list-table:: Pins of lna_stage2
   :header-rows: 1

   * - pin
     - labelled on
     - place
   * - inp, inn
     - TopMetal1, Metal3
     - Cm top plate, and a Metal3 landing outside the ring on a stack under a TopMetal1 tab of the top plate
   * - b3p, b3n
     - TopMetal1, Metal4
     - pad on a tab of the Cm bottom plate, towards the array, with a Metal4 landing under the tab
   * - q3*_c, q4p_c, q4n_c
     - TopMetal1, Metal5, Metal3
     - pad on the HBT's edge away from the axis, and Metal3 on the collector bar
   * - q3*_e, q4p_e, q4n_e
     - TopMetal1, Metal5
     - pad over the emitter strap
   * - q3*_b, q4p_b, q4n_b
     - TopMetal1, Metal5, Metal4
     - pad on the HBT's edge towards the axis, and Metal4 on the base bar
   * - rb2p, rb2n
     - TopMetal1, Metal5
     - pad over the end of Rb2 away from the axis
   * - vb2
     - TopMetal1, Metal5
     - pad on the axis between the two Rb2, on the Metal3 strap that joins their ends
   * - casb
     - TopMetal1, Metal5
     - xccas top plate, and a pad on its TopMetal1 tab over the xrcas end
   * - vcas
     - TopMetal1, Metal5
     - pad over the other end of xrcas
   * - rq2p, rq2n
     - TopMetal1, Metal5
     - pad over the end of the de-Q resistor away from the axis
   * - vtank
     - TopMetal1, Metal5
     - pad over xrcm, from 3 um above to 3 um below the resistor, so that it spans the axis
   * - csp, csn, coutp, coutn
     - TopMetal1
     - top plate of Cs or Cout
   * - outp, outn
     - TopMetal1
     - pad on a tab of the Cout bottom plate, at the right edge
   * - vss
     - TopMetal1
     - pad beside each Cs, on its bottom plate's tie to the ring
   * - vdd
     - TopMetal1
     - xcdd top plate, joined to the xcdmp top plate

The route reader takes a pin's shape as the whole merged metal that holds its label. A MIM bottom plate lies under its top plate's pin, so the pads of outp, outn, vss, b3p and b3n are labelled on TopMetal1 and lower metal only, never on Metal5, and a Metal5 route cannot end on them. The interstage route ends on the Metal3 landing beside Cm. Every HBT and resistor pad carries a Metal5 label too, so a Metal5 route can end on it. You can end a TopMetal1 or TopMetal2 route anywhere on a pad or plate away from the inp and inn top plates.

The RF wires left inside the leaf are short. The collector and base stacks rise 2.0 um and 2.1 um from the PCell's bar to the centre of their nearest TopVia1 row, and the emitter stack stands on the strap. The longest RF wires are the TopMetal1 tab from a Cm top plate to its Metal3 landing, 4.7 um of 10 um wide TopMetal1 over the vss ring, and the 5 um of vtank pad between the ends of the two Lc2 centre-tap lines. The tie from a Cs bottom plate to its vss pad is 2.6 um of 3.5 um wide Metal5 from the MIM edge to the pad's TopVia1 row (about 1.5 pH). The b3p tab reaches 1.9 um from the MIM edge. Each output pad is 4.1 um wide and 8.7 um tall beside the Cout plate, for two columns of TopVia2 under the out line, and each Q4 collector pad carries a 4 um TopMetal1 landing under the Lc2 feed and the start of the ml line, reaching 2.5 um beyond the pad. Each e3 tab is a 1.85 um neck of 1.9 um wide TopMetal1 and a 4.9 um wide column that rises 7.4 um beside the collector pad. One strap carries RF current without ending on a pad: the vtank strap joins the two de-Q resistors across the axis, 35.7 um of Metal1 and Metal2, 1 um wide. Its 35 pH or so adds about 13 ohms of reactance to the 300 ohms of the pair at 60 GHz, and the coils' own vtank routes carry the same differential current.

Stacks beside the emitter strap
   Symptom: the first extraction gave 14.7 fF between the collector and the emitter of each cascode. Cause: the collector and base stacks started 0.3 um from the emitter strap and faced it on four metals along its 18.6 um. Fix: the collector and base bars are widened on Metal1, so their stacks start about 1 um from the strap, and the emitter stack above Metal2 stops 1.4 um short of the collector's. That brought the figure to 6.6 fF.

Magic finds 268 fF of wiring capacitance in the leaf, most of it between the supply decap plates and the substrate. The figures below replace the estimated leaf loads of the top netlist for stage 2.

.. list-table:: Extracted wiring capacitance on the RF nets (fF)
   :header-rows: 1

   * - net
     - to vss
     - to other nets
   * - Q3 instance base, collector, emitter
     - 1.1, 1.6, 0.55
     - 1.5 base to emitter, 1.3 collector to emitter
   * - Q4 base, collector, emitter
     - 4.4, 5.5, 0.56
     - 7.5 base to emitter, 6.6 collector to emitter
   * - b3p, b3n (Cm bottom plate)
     - 7.2
     - 2.1 to inp, 0.5 between b3p and b3n
   * - casb
     - 5.8
     - 1.2 to each Q4 base
   * - outp, outn (Cout bottom plate)
     - 1.7
     - 0.6 to coutp
   * - csp, coutp, inp (with its landing)
     - 0.55, 0.42, 7.4
     -

The leaf has its own sign-off in signoff/lna_stage2.toml, with the four corners of the project. ``signoff run signoff/lna_stage2.toml`` takes about 10 s and ends with no DRC error and an LVS match. Its bench, benches/stage2_block.sp, wires the pins as lna_core routes them, with the Lc2 coils, 50-ohm loads on the outputs, vb2 from a resistor-fed, diode-connected npn13G2 whose base sees ten times Rb2, and vcas from an rppd divider. It prints the current into the leaf's vdd pin at 1.8 V.

.. list-table:: Stage current on the extracted leaf at 1.8 V, row stage_current (6.0 to 9.5 mA)
   :header-rows: 1

   * - corner
     - current (mA)
   * - typical
     - 9.35
   * - slow_hot
     - 9.50
   * - slow_cold
     - 8.27
   * - fast_cold
     - 9.36

The row holds the supply at 1.8 V, because the bench's (vdd - Vbe) / R reference follows the supply where lna_bias does not. The spread that remains is that of the HBT, rppd and temperature corners. Note that slow_hot sits at the top of the window; the leaf as it was before the lanes were widened gives the same figures.

lna_bias
--------

lna_bias sets both stage currents from a PTAT core through two HBT reference branches, and divides vcas from the supply. The kit's HBT mismatch model draws an area factor of 10 % sigma for each npn13G2 instance whatever its Nx, so every matched HBT of the block is built from several unit instances. xqa is 16 instances of Nx=1 and xqb 16 of Nx=8, which keeps the 1:8 area of the core. xref1 and xref2 are 8 units of Nx=1 each, each unit at the current density of the RF emitter that it copies. Since Q1 and Q3 became one-emitter instances (see Operating point at 3 and 4 mA a side), the stage-1 reference runs at a ratio of 1/2 and the stage-2 reference at 5/8, and each carries more current than the side it sets, because eight units are what hold its own mismatch to 3.5 %. A first cut used 16 and 15 units.

.. list-table:: References at typical
   :header-rows: 1

   * - item
     - stage 1
     - stage 2
   * - RF side it copies
     - Q1, 4 instances of Nx=1 a side, 3 mA
     - Q3, 5 instances of Nx=1 a side, 4 mA
   * - reference units
     - 8, 6 mA
     - 8, 6.4 mA
   * - mirror ratio
     - 1/2
     - 5/8
   * - base resistor
     - two Rb1 in parallel, 1 kohm
     - two Rb2 in parallel, then eight, 5/8 of Rb2 (Rb2 is about 550 ohm)
   * - emitter resistor
     - 1.52 ohm of rsil on each unit, 1.1 mV against the 0.57 mV of the Le line and its straps, a difference that the source count takes up
     - 1.52 ohm of rsil on each unit, 1.2 mV, where Q3 sits on vss
   * - PMOS source
     - 15 x 16 units of 25 uA
     - 16 x 16 units of 25 uA
   * - cascode
     - 1 x Nx=8
     - 2 x Nx=4

With 16 units, xqa runs at 9.4 uA an emitter instead of 150 uA, so its Vbe is lower and the core current follows Vt ln 12 more closely. xrptat is 4.86 um long (665 ohm) to bring the core current back to its design value, and xrtrim 30.9 um to keep its 12.5 times xrptat. The trim steps are +8 %, -16 % and -9 % for the codes 01, 10 and 11.

The two references take 12.4 mA of the 27 mA that the amplifier draws at typical (48.7 mW from the tone bench, against the 54 mW limit). In the CI run on commit c710835, with lna_bias extracted, the least loop phase margin is 65.6 degrees (fast_cold), the start-up current at least 19.7 mA (slow_cold), the largest HBT collector-emitter voltage 1.34 V (fast_cold at -20 C) and the largest LV stress 1.305 V. That last figure is the drain-source voltage of xcopy at 1.98 V and 85 C, 15 mV from the 1.32 V limit. Its drain sits one low-density xqa Vbe above vss, so a change that lowers that Vbe further must be checked against the lv_stress row.

Mismatch
~~~~~~~~

You can see the spread of the stage currents with ``signoff sim signoff/seriesmatchlna.toml dc --corner typical --samples 8``, which prints the stage1_current_spread and stage2_current_spread rows. Add ``--seed N`` for another draw. The table gives sigma over mean from eight fixed-seed samples at typical.

.. list-table:: Stage current spread, sigma over mean
   :header-rows: 1

   * - lna_bias
     - stages
     - stage 1
     - stage 2
     - supply
   * - single-instance xqa and references
     - first circuit, two instances a side
     - 0.103
     - 0.077
     - 0.069
   * - single-instance xqa and references
     - schematic, RF sides split
     - 0.105
     - 0.094
     - 0.087
   * - unit instances
     - schematic, RF sides split
     - 0.040
     - 0.046
     - 0.028
   * - unit instances
     - drawn stage leaves
     - 0.030
     - 0.052
     - 0.026
   * - unit instances, 40 samples (seeds 1 to 5)
     - drawn stage leaves
     - 0.033
     - 0.032
     - 0.019
   * - unit instances, extracted from the drawn cell
     - drawn stage leaves
     - 0.015
     - 0.038
     - 0.011

The eight fixed seeds are one draw, and any change in any leaf's device count deals the numbers afresh. The extracted cell lists each MOS finger as a device of its own, so it takes another draw. With the drawn stage leaves and the schematic of lna_bias that draw puts stage 2 at 0.052, although 40 samples give 0.032. The budget below gives the expected spread. Each term is 10 % over the root of its instance count, times the share of an area error that reaches the stage current. That share is 0.88 for stage 1 and 0.85 for stage 2 from 32-sample runs. The Rb drop (Ic Rb / beta, about 8 to 11 mV) degenerates the mirror to about 0.75, and self-heating of the RF devices takes it back up.

.. list-table:: Expected spread at typical
   :header-rows: 1

   * - term
     - stage 1
     - stage 2
   * - RF side, 8 and 10 instances
     - 3.1 %
     - 2.7 %
   * - reference, 16 and 15 units
     - 2.2 %
     - 2.2 %
   * - PTAT core, 16 + 16 instances, 10 % x root(2/16) / ln 12
     - 1.4 %
     - 1.4 %
   * - MOS mirrors and rppd, from runs with only the MOS and resistor libraries drawing
     - 0.8 %
     - 0.8 %
   * - total
     - 4.1 %
     - 3.8 %

The RF side alone sets a floor near 3 %. Every further halving of the reference term costs 6 mA, which the 54 mW power limit does not allow.

Layout
~~~~~~

layout/lna_bias.py draws the cell from the kit's SG13_dev PCells, and ``make layout`` writes build/gds/lna_bias.gds. The cell is 531.8 um by 286.7 um. From left to right it holds the three MIM capacitors, the resistors, the HBTs, the PMOS bank, and the followers with the trim and start-up switches. Each group is a stack of device rows. The Metal2 stub of each terminal reaches a Metal3 track above or below its row, and a Metal4 trunk at the group's left edge joins a net's tracks. Nets that more than one group uses run on Metal5 buses in a channel under the groups.

The supplies never use the channel. vss is a TopMetal1 strip along the bottom edge and vdd one along the top edge, and TopMetal1 straps every 6 um stack down onto each supply track they cross. The core must join its ground plane to the whole vss strip, next to the references, because any resistance in the reference emitter return moves every stage current (1 mV is about 4 %).

The PTAT core is four rows of eight, xqa (a) and xqb (b) alternating in the order abababab, babababa, babababa, abababab. The second row is the mirror image of the first and the upper pair repeats the lower pair upside down, so both devices share one centroid. The references are three rows of interleaved units, 10, 11 and 10 long, the outer rows point reflections of each other and the middle row symmetric about its own centre. xref1 and xref2 therefore share the array's centre. Each xref1 unit stands beside its own xemit1 rsil, so the emit1 wiring between units carries no reference current. Abutting HBTs share their substrate ring at a pitch of 5.8 um.

.. list-table:: Pins of lna_bias, all on the left edge
   :header-rows: 1

   * - pin
     - layer
     - place (y, um)
   * - vss
     - TopMetal1
     - strip along the bottom edge, 0 to 10
   * - trim0
     - Metal5
     - 13 to 15
   * - trim1
     - Metal5
     - 17 to 19
   * - vcas
     - Metal5
     - 21 to 23
   * - vb1
     - Metal5
     - 25 to 27
   * - vb1s
     - Metal5
     - 29 to 31
   * - vb2
     - Metal5
     - 33 to 35
   * - vb2s
     - Metal5
     - 37 to 39
   * - vdd
     - TopMetal1
     - strip along the top edge, 276.7 to 286.7

The leaf has its own sign-off in signoff/lna_bias.toml, with the four corners of the project. ``signoff run signoff/lna_bias.toml`` takes about 20 s and ends with SIGNOFF PASS: no DRC error, an LVS match, and the row stage1_current met. Its bench, benches/bias_block.sp, places lna_bias on DC copies of both stages, with each RF side behind its Rb, the cascodes on vcas through their damping resistors and each sense pin at its stage end, and prints the stage-1 current. Magic finds 3.6 pF of wiring capacitance in the cell. Most of it lies on vss and vdd, and 1.0 pF on mirror, the gate line of the PMOS bank.

.. list-table:: Stage-1 current on the extracted leaf, row stage1_current (4 to 8 mA)
   :header-rows: 1

   * - corner
     - current (mA)
   * - typical
     - 5.99
   * - slow_hot
     - 6.28
   * - slow_cold
     - 4.40
   * - fast_cold
     - 5.69

Failures and fixes
~~~~~~~~~~~~~~~~~~

Stage currents 5 % low with unit instances
   Symptom: with xqa as 16 units the stages drew 5.69 and 7.55 mA. Cause: the single xqa at 150 uA had added some series-resistance drop to its Vbe, so the old xrptat was sized for a larger delta Vbe than Vt ln 12. Fix: xrptat shortened from 5.14 um to 4.86 um and xrtrim from 32.6 um to 30.9 um.

Every PCell at the origin
   Symptom: the first trial layout had every device at one place. Cause: pya.DTrans(20, 0) with two integers is a rotation code and a mirror flag, not a displacement. Fix: place with pya.DTrans(pya.DVector(x, y)).

Open MIM top plate
   Symptom: LVS found the top plates of xdecap and the Miller capacitors on nets of their own, and DRC gave TM1.b and MIM.e at each plate corner. Cause: the cmim PCell insets its TopMetal1 plate by 0.4 um for 26 um and 50 um capacitors (it overlaps the MIM by 0.04 um at 10 um), so a strap at the MIM edge missed the plate. Fix: each strap starts 2 um inside the plate.

ThickGateOx gaps
   Symptom: TGO.e between neighbouring HV devices. Cause: each HV PCell draws its own ThickGateOx, and the gaps were under 0.86 um. Fix: one ThickGateOx over each row of HV devices, gate bars included.

Metal spacing at stubs and tracks
   Symptom: M2.b between each npn base stub and its emitter Metal2 (0.205 um), M3.c1 at the first via of a track, M1.d on the 0.3 um fingers of xpullup and TV1.d where a strap met its bus. Fix: base and collector stubs start at their via's edge, tracks reach 0.2 um past the outer stubs, Via1 pads on Metal1 are 0.4 um wide, and straps run 0.5 um past the bus.

Supply buses too thin for 12 mA
   Symptom: the first floor plan fed vdd and vss on 3 um Metal5 buses about 300 um long. Their 9 ohm would have dropped about 100 mV in the reference emitter return, which the capacitance-only extraction cannot show. Fix: the TopMetal1 supply strips and straps described above, and an rsil beside each xref1 unit.

Resistance extraction joins the reference emitters
   Symptom: with parasitics = "rc" the block bench put stage 1 at 10.0 mA at typical instead of 6.0 mA. Cause: Magic gives the wires to an npn13G2 no resistance and joins all the emitters of emit1 in one node, which reaches the rest of the net through one 8.8 ohm resistor, so the whole 6 mA reference current flows through it. Handling: the leaf is signed off with capacitance only, like the project's other leaves. The wire and via resistance of the reference emitter return is therefore not simulated. By calculation from the kit's 9 ohm a via, the stubs, tracks and via arrays between an emitter and its TopMetal1 strap add about 5.5 ohm to the 1.52 ohm rsil of each xref1 unit and about 2.5 ohm to each xref2 unit, which is 2.1 mV and 1.0 mV at 0.4 mA. The RF emitters must see as much per emitter through their own stacks, or a stage current moves by about 4 % a mV. That can only be checked by calculation from the drawn lna_core, because the flow extracts no resistance on npn13G2 wires.

lna_core layout
---------------

layout/lna_core.py draws the core top cell from the three leaves. ``make core`` writes build/gds/lna_core.gds and, with ``-rd routes=0``, build/gds/lna_core_open.gds, the same cell without the route paths and their end vias. spice/lna_core.sp (routes as wires) and spice/lna_core_open.sp (each route's end nets apart) are the LVS schematics, and signoff/lna_core.toml and signoff/lna_core_open.toml the configurations. The core is 707 um by 472 um (333,704 um2). The script prints its progress, and a run with no problem ends with "0 check findings".

Floor plan
~~~~~~~~~~

.. list-table:: Placement of the leaves
   :header-rows: 1

   * - leaf
     - origin (um)
     - place
   * - lna_stage1
     - 0, 0
     - left, on the core's axis
   * - lna_stage2
     - 122, 0
     - right of stage 1 on the same axis, its Metal3 landings 2 um from the stage-1 frame
   * - lna_bias
     - 100, -351.44
     - below stage 2, its pins on its left edge

The outline is the union of four boxes: the stage strip (x from -90 to 283 um, y within 45 um of the axis), the corridor and the stage-2 supply decaps down to y = -100 um, the bias with a 15 um margin on three sides, and the stage-1 supply group above the strip. The inputs come in at the left edge, and the outputs, the Lc2 coil ends and vdd leave at the right edge. The coil ends of Lb and Lc1 lie on the top edge for the p side and on the bottom edge for the n side, except lc1n_b.

.. list-table:: Edge pins
   :header-rows: 1

   * - pins
     - metal
     - edge
   * - inp, inn
     - TopMetal2
     - left, 13 um above and below the axis
   * - lbp_a, lbp_b, lc1p_a, lc1p_b, lc1n_b
     - TopMetal2
     - top of the strip, lbp_b 6 um wide over the first gap of stage 1, lc1p_b and lc1n_b side by side above the stage-1 vtank pad
   * - lbn_a, lbn_b, lc1n_a
     - TopMetal2
     - bottom of the strip
   * - lc2p_a, lc2n_a
     - TopMetal2
     - right, 33 um above and below the axis
   * - lc2p_b, lc2n_b
     - Metal5
     - right, 13.8 um above and below the axis
   * - outp, outn
     - TopMetal2
     - right
   * - vdd
     - TopMetal1 and TopMetal2
     - right, between stage 2 and the bias
   * - trim0, trim1
     - Metal3
     - left of the bias
   * - vss
     - Metal3 pad on the plane
     - left

Each pin is on the metal of the route that ends there, so that no via stack is needed at the edge. The two ends of lc1n lie on different edges, as in the first floor plan, so that coil must reach across the strip. Each Lc2 has both ends on the right edge, 19.2 um apart.

Routes
~~~~~~

There is no search. Every route is planned in the script, as a short list of waypoints or by a rule for a chain family, and drawn as a path with its route:NAME:SIDE label at its first point. Where a route ends on a pin of a lower metal, the script stacks vias from the pin up to the route, placed only where the pin and the path itself enclose them, and the vias of a second route that ends on the same pad skip those already there. Two routes never start within half the wider one's width of each other, because the reader names a route by the path that starts at its label.

Every n route has the layer, width, length and end metals of its p partner. The leaves stand their arrays in chain order, so every chain link runs straight along its row, and the n side of each stage is the mirror image of the p side about the axis, routes included. The exception is the pair lc1v_p and lc1v_n. Both lines end on the stage-1 vtank pad above the strip, so they cannot be mirror images about the axis; they drop side by side onto the pad, straight and of one length, instead (see below).

.. list-table:: Metals of the array chains, p and n alike
   :header-rows: 1

   * - net
     - stage 1
     - stage 2
   * - bases
     - Metal5, 3 um
     - Metal5, 3 um
   * - emitters
     - TopMetal1, 2 um
     - TopMetal1, 1.9 um
   * - collectors
     - TopMetal1, 2.5 um (Metal3, 3 um, under the Le tabs)
     - TopMetal1, 2.1 um (Metal3, 2.6 um, under the e3 tabs)

A link starts at the label of one pad and ends at the label of the next pad in its row, 13.85 um away in stage 1 and 12 um in stage 2. The three links between two pads run parallel and never cross, so each terminal could take any metal. An emitter pad is 2 um tall (1.9 um in stage 2) and stands 1.65 um from the pads beside it, so an emitter link on TopMetal1 is as wide as the pad. A 4 um link would have to be on TopMetal2, where the pad holds only one row of TopVia2 at each end, so the links stay on TopMetal1 without stacks. The collector links run on the TopMetal1 of their pads too, as tall as the pads, except the one link of each row that the Le tab (stage 1) or the e3 tab (stage 2) crosses, which stays on the Metal3 of the collector stack. The base links land on the Metal5 of their stacks without vias.

The feeds and lines outside the arrays are planned one by one:

- lb_p and lb_n come straight in from the top and bottom edges through the first gap of stage 1 (between q1p1 and q1p3) on 6 um TopMetal2 and land on 9 TopVia2 over a TopMetal1 landing that the base pads of q1p3 and q1n1 carry into that gap. The Q1 rows stand 9.5 um from the axis to give the landing its three via rows. The Le lines start on the emitter tabs in the middle gap, run up it on TopMetal2 and fold back to vss pads above and below the array.
- rb1_p and rb1_n are Metal4, under vb1 and vb1s.
- ist_p and ist_n are 21 um wide Metal3 lines. Each starts with a flat end at the right end of the Metal3 landing over its Q2 collector, rises 10.5 um and crosses past the cascode-base decap and the corridor to the near edge of the landing beside its Cm.
- b3_p and b3_n run on Metal4 from the landing under each Cm bottom-plate tab into the channel between the Q3 rows and rise onto the base bar of the centre instance (q3p2, q3n4). They are 6 um wide, which fills the channel on each side of the axis between the vb2 pad and the ground's edge 0.6 um short of the base bars.
- e3_p and e3_n start flat on the top of the q3p2 and q3n4 emitter tabs, 10 um wide on TopMetal1, and end 5.2 um away on 10 um vss pads just beyond the tabs, whose via squares take them down to Metal3.
- cas2_p and cas2_n drop 4.9 um on TopMetal1 from each Q4 base pad into the cascode-base decap's top plate.
- lc1v_p and lc1v_n drop straight from their pins on the top edge onto the stage-1 vtank pad, which reaches 31 um left of xrcm for them. They are 10 um wide at a pitch of 12.5 um and 6 um long, and each lands on 25 TopVia2.
- lc2_p and lc2_n rise from the Q4 collector pads beside the start of the ml lines and run above them to the right edge. lc2v_p and lc2v_n come in on Metal5 from the right edge between Cs and Cout and end 5 um apart on the stage-2 vtank pad, which spans the axis.
- The bias lines leave 10 um Metal5 stubs on the bias buses, beyond the TopMetal1 vss that covers the first 12 um of each bus, and rise along the bias's left edge in bus order. vb1 and vb1s turn under stage 1 to the vb1 pad, and vb2 and vb2s go on up the corridor and along the stage-2 axis. Both vcas lines are TopMetal1, which crosses the others. The trim lines run on Metal3 from a landing under their stubs.
- The three supply routes start on the vdd pin. vdd2 reaches the stage-2 decaps directly, vddb drops onto the bias's vdd strip, and vdd1 climbs the right edge on TopMetal1, under the TopMetal2 output and Lc2 lines, to the stage-1 supply group.

Where a route is not at its table layer or width, the reason is one of these:

.. list-table:: Routes off their table layer or width
   :header-rows: 1

   * - routes
     - table
     - drawn
     - reason
   * - array chains
     - TopMetal1, 3 and 4 um
     - as above
     - a TopMetal1 link may be no wider than the pad it leaves, or it comes within 1.64 um of the next pad
   * - x1, x3
     - 4 um
     - 1.9 and 2 um
     - over an HBT no ground can be laid, so a path may be only 2 um wider than the pad it leaves, and on TopMetal1 no wider than the pad, or it comes within 1.64 um of the next pad
   * - e3_p, e3_n
     - TopMetal2
     - TopMetal1
     - the line starts on the TopMetal1 emitter tab, so it needs no stack at that end
   * - lc2v_p, lc2v_n
     - TopMetal2, 10 um
     - Metal5, 7 um
     - they cross the TopMetal2 cso lines, and the vtank strap, the de-Q resistors and Cout limit the width
   * - b3_p, b3_n
     - Metal3, 15 um
     - Metal4, 6 um
     - Metal3 is taken by the vss rib at the array's end, and the channel between the Q3 rows holds 6 um on each side of the axis over the ground
   * - rb1_p, rb1_n
     - Metal5
     - Metal4
     - vb1 and vb1s cross rb1_n on Metal5, and rb1_p takes the same metal
   * - cas2_p, cas2_n
     - Metal5
     - TopMetal1
     - the decap's Metal5 bottom plate and the vcas pad block a Metal5 path to the casb pad
   * - vdd1
     - TopMetal2, 20 um
     - TopMetal1, 10 um
     - it crosses the TopMetal2 output and Lc2 lines
   * - vcas1, vcas2
     - Metal5
     - TopMetal1
     - the bus order would make them cross the vb lines on Metal5

Ground plane
~~~~~~~~~~~~

Metal1 and Metal2 fill the outline, except the bias and a 0.6 um keepout round every leaf shape of another net. Metal2 joins the leaves' vss frames and rings, while Metal1 keeps off all leaf Metal1 and the leaves' Activ and GatPoly, where it would leave notches. The slits are 2.8 um by 6 um on a 12 um grid, the Metal2 grid offset by half a pitch, and a slit is kept only where the other metal covers it, so the ground has no hole under any route. Via1 straps on a 6 um grid join the two metals, 0.5 um clear of every leaf shape. A TopMetal1 band over the bias's vss strip, with a stack down to the plane, joins the bias along its whole bottom edge. vss is labelled on Metal3 pads on Via2, for the IP pin and the four vss ends of the Le and e3 lines, because a label on the plane itself would make the whole plane one pin under every route end.

Before it writes the cell, the script checks every route against other nets on its metal and against the ground, in the way the route reader does, and prints each finding.

Failures and fixes
~~~~~~~~~~~~~~~~~~

Search router stopped at 88 routes
   Symptom: the first script drew at most 88 of the 95 routes and ran far from the estimates. Cause: the RF pins landed on narrow TopMetal1 and Metal5 pads with no Metal3 landing, the stage-2 lanes (4.75 um) were narrower than a TopMetal1 track with its spaces, the stage-2 emitter pads were too short for TopVia2, 140 um of stage-1 decaps stood between Q2 and stage 2, and the ABBA routes cross pairwise. Fix: the planned paths above, Metal3 and Metal4 labels on the HBT bars, Metal3 landings at Q2 and beside Cm, 12 um stage-2 pitch, 1.9 um emitter pads, and the stage-1 supply group moved above its RF frame.

vss pin everywhere
   Symptom: the reader stopped with "end a lands on pins of nets lbp_b, vss". Cause: the vss labels lay on the Metal2 plane, whose merged shape is one pin under every end. Fix: the Metal3 vss pads.

Le lines at half width
   Symptom: le_p and le_n could be drawn only 4 um wide. Cause: a line that leaves an emitter pad of 2 um must stay within 1 um of it over the HBT, where no ground can be laid. Fix: a TopMetal1 tab on the two emitters in the lane, so each line starts 8 um wide on metal of its own net over the ground.

Two routes from one pad
   Symptom: "its label ... starts 2 paths" for q1ep_2, cas1_p and ml_n. Cause: le_p, the 21 um interstage line and lc2_n started within half their width of those labels. Fix: the start points moved apart.

Via1 and slits in the first DRC run
   Symptom: V1.a, V1.b and M2.c1 at the stage-1 supply frame, Slt.c.M2 in three places and M1.b at the stage-1 axis ties. Cause: straps landed on the frame's own vias, 2.8 um by 16 um slits did not fit the fill between the leaves, and the Metal1 fill met the vss ties with narrow notches. Fix: straps clear of leaf metal, the smaller slits, and Metal1 clear of all leaf Metal1.

Wide-metal spacing and vias at shared pads
   Symptom: M3.f at the stage-2 landings, M5.f at the stage-2 axis, TV2.a and TV2.b where two routes end on one pad, TV2.d at the output pads and TM2.b at two line starts. Cause: the 21 um line makes its landing a wide shape 0.5 um from the vss ring, vb2 ran 0.5 um from a Cm bottom plate, each route placed its own vias, vias stood outside a flat path end, and two TopMetal2 lines of different nets began 1.3 um apart. Fix: the landing 0.2 um further from the ring, vb2 0.2 um further from the plate, vias placed once and inside the path, and flat or moved starts.

Drawn lines convert differential to common mode
   Symptom: simulated on the drawn lines, Scd21 was -10 dB, against the -40 dB it must stay under. Cause: the arrays stood in ABBA order (p1 n1 n2 p2 over n3 p3 p4 n4 in stage 1, p1 n1 p2 n2 p3 over n3 p4 n4 p5 n5 in stage 2), so every p link crossed its n link in each gap between rows. Two links that cross cannot share one metal, so the halves took different ones (Metal5 against Metal4 bases, 4 um TopMetal2 against 2 um TopMetal1 emitters), and one collector link of each crossing pair went round the array (q1cp_1 57.0 um against q1cn_1 38.3 um). No choice of metals gives both halves the same lines while the order stays. Fix: both arrays stand in chain order with the p row above the axis, and every n route is the mirror image of its p route. The pairs that shared a coil's vtank pad were made equal as well (next item). Note that the halves no longer share a centroid in y. The stages are symmetric about the axis, so of the blocks that dissipate only lna_bias, below stage 2, warms one row more than the other.

Coil feeds on top of each other
   Symptom: lc1v_n ran on top of lc1v_p for 21 um of TopMetal2, lc2v_n on top of lc2v_p for 33 um of Metal5, and each lc2 line over its ml line for 24 um. Neither LVS run can see this, because the nets involved are joined through the routes in one run and the paths are removed in the other, but the line model counts the shared metal twice, once in each line. Cause: both centre-tap lines took the straight way into one small vtank pad, and the Lc2 feed ran out along the ml line. Fix: the stage-2 vtank pad spans the axis, so its two lines end on it 5 um apart from above and below, the two stage-1 lines end 5 um apart on their pad at one length, and each lc2 line runs 4 um clear of its ml line, above it.

Gain peak at 48.5 GHz on drawn lines
   Symptom: with symmetric lines of the old p lengths, the gain peak fell from 60.9 to 48.5 GHz and the peak gain from 20.9 to 16.5 dB. Cause: the array chains and feeds had grown far beyond the table (Q1 collector links of 57 to 62 um against 15 um, Q3 collector links of 54 um against 14 um, the interstage line 56 um against 40 um, b3 50 um and lc2 66 um against 20 and 30 um). Fix: the straight chain links (13.85 um in stage 1, 12 um in stage 2), the interstage line from the right end of a Q2 landing that now reaches 4.5 um past the collector bar to the near edge of the Cm landing (49.1 um), b3 straight through the channel (39.6 um), and the Lc2 coil ends on the right edge, which moved in from 300 to 283 um (lc2 58.8 um, lc2v 36.8 um).

Findings of the self-check after the new order
   Symptom: lb_n came within 0.24 um of vb1 and vb1s on Metal5, b3_p and b3_n lay 1.47 um2 off the ground over Rb2, lc1v_n lay 0.62 um2 off the ground above the stage-1 vtank pad, and lc2_p 0.9 um2 off the ground below its start. Cause: lb_n had moved to the base chain's Metal5, the Metal2 plane keeps 0.6 um from the vb2 and rb2 stacks, only the TopMetal1 of the stage-1 vtank pad was a pin, and the start extension of a 6 um line reached 2 um past the Q4 collector pad. Fix: lb and rb1 on Metal4 on both sides, b3 1.9 um wide, a Metal5 label on the stage-1 vtank pad, and a 1 um start extension on lc2.

Vias at line ends and TopMetal2 spaces
   Symptom: "no room for a via above TopMetal1" at the flat end of lc1v_p and at the start of e3_p, then TM2.b (2.0 um) at both cso starts and between lc1n_b and lc1v_p. Cause: the end stack square of a route is as wide as the route, which left less than one TopVia2 inside the pad, a cso line starts 3 um beyond its Cs plate, and the lc1 pins reached down to 40 um. Fix: stack squares of 6 um and 3.9 um, the lc2 lines at 33 um, and lc1 pins 3.25 um tall.

Status
~~~~~~

All 95 routes are drawn, and every n route has the layer, width, length and end metals of its p partner. ``signoff run signoff/lna_core.toml`` finds no DRC violation and an LVS match (172 devices and 18 ports), and ``signoff run signoff/lna_core_open.toml`` finds no DRC violation and an LVS match (172 devices and 20 ports). Both configurations end in SIGNOFF PASS with their rows (core_current, and edge_isolation and core_area for the open core). The window of core_current holds 16 to 31 mA round the 27.3 mA that the drawn core draws at typical (19.9 to 28.2 mA over the corners). The open core's bench (benches/core_open_block.sp) drives every edge pin at 1 V and reads its leakage to vss, which only the 1 Tohm shunt of each node gives. The three leaves pass their own sign-off. ``make lines`` reads all 95 routes back, each between the nets of its table row, and every row of the amplifier is judged on those lines. The amplifier on them is described below.

The planted fault tests/faults/le_stack_on_ground.patch adds a via stack from the Metal2 ground to TopMetal1 on each Le emitter tab, which shorts the emitters to vss. With it the LVS of lna_core still matches, because its schematic joins each emitter to vss through the Le route, while the LVS of lna_core_open fails with the emitters on the vss port. signoff runs it as the fault of signoff/lna_core_open.toml.

.. list-table:: Drawn against estimated routes
   :header-rows: 1

   * - routes
     - estimated
     - drawn
   * - in_p, in_n
     - TopMetal2, 10 x 60 um
     - TopMetal2, 10 x 54.9 um
   * - cin_p, cin_n
     - TopMetal2, 6 x 30 um
     - TopMetal2, 6 x 17.5 um
   * - lb_p, lb_n
     - TopMetal2, 6 x 30 um
     - TopMetal2, 6 x 38.5 um
   * - q1bp_1, q1bp_3, q1bn_1, q1bn_3
     - TopMetal1, 3 x 15 um
     - Metal5, 3 x 13.8 um
   * - q1bp_2, q1bn_2
     - TopMetal1, 3 x 10 um
     - Metal5, 3 x 13.8 um
   * - q1ep_1, q1ep_3, q1en_1, q1en_3
     - TopMetal1, 4 x 15 um
     - TopMetal1, 2 x 13.8 um
   * - q1ep_2, q1en_2
     - TopMetal1, 4 x 10 um
     - TopMetal1, 2 x 13.8 um
   * - q1cp_1, q1cp_3, q1cn_1, q1cn_3
     - TopMetal1, 3 x 15 um
     - TopMetal1, 2.5 x 13.8 um
   * - q1cp_2, q1cn_2
     - TopMetal1, 3 x 10 um
     - Metal3, 3 x 13.8 um
   * - rb1_p, rb1_n
     - Metal5, 1 x 10 um
     - Metal4, 1 x 10.5 um
   * - le_p, le_n
     - TopMetal2, 8 x 91 um
     - TopMetal2, 8 x 83.9 um
   * - x1_p, x1_n
     - TopMetal1, 4 x 15 um
     - TopMetal1, 2 x 17.9 um
   * - cas1_p, cas1_n
     - Metal5, 2 x 15 um
     - Metal5, 2 x 21 um
   * - lc1_p, lc1_n
     - TopMetal2, 6 x 21 um
     - TopMetal2, 6 x 30.8 um
   * - lc1v_p, lc1v_n
     - TopMetal2, 10 x 21 um
     - TopMetal2, 10 x 6 um
   * - ist_p, ist_n
     - Metal3, 21 x 40 um
     - Metal3, 21 x 49.1 um
   * - vdd1
     - TopMetal2, 20 x 80 um
     - TopMetal1, 10 x 166.9 um
   * - vddb
     - TopMetal1, 10 x 80 um
     - TopMetal1, 10 x 34 um
   * - vb1
     - Metal5, 2 x 60 um
     - Metal5, 2 x 427.4 um
   * - vb1s
     - Metal5, 1 x 60 um
     - Metal5, 1 x 424 um
   * - vcas1
     - Metal5, 2 x 60 um
     - TopMetal1, 2 x 340.7 um
   * - trim0, trim1
     - Metal3, 0.5 x 100 um
     - Metal3, 0.5 x 12 um
   * - b3_p, b3_n
     - Metal3, 15 x 20 um
     - Metal4, 6 x 39.5 um
   * - q3bp_1, q3bp_2, q3bp_3, q3bp_4, q3bn_1, q3bn_2, q3bn_3, q3bn_4
     - TopMetal1, 3 x 14 um
     - Metal5, 3 x 12 um
   * - q3ep_1, q3ep_2, q3ep_3, q3ep_4, q3en_1, q3en_2, q3en_3, q3en_4
     - TopMetal1, 4 x 14 um
     - TopMetal1, 1.9 x 12 um
   * - q3cp_1, q3cp_2, q3cp_4, q3cn_1, q3cn_2, q3cn_4
     - TopMetal1, 3 x 14 um
     - TopMetal1, 2.1 x 12 um
   * - q3cp_3, q3cn_3
     - TopMetal1, 3 x 14 um
     - Metal3, 2.6 x 12 um
   * - rb2_p, rb2_n
     - Metal5, 1 x 10 um
     - Metal5, 1 x 12.1 um
   * - e3_p, e3_n
     - TopMetal2, 10 x 10 um
     - TopMetal1, 10 x 5.2 um
   * - x3_p, x3_n
     - TopMetal1, 4 x 15 um
     - TopMetal1, 1.9 x 21.8 um
   * - cas2_p, cas2_n
     - Metal5, 2 x 15 um
     - TopMetal1, 2 x 4.8 um
   * - lc2_p, lc2_n
     - TopMetal2, 6 x 30 um
     - TopMetal2, 6 x 58.8 um
   * - lc2v_p, lc2v_n
     - TopMetal2, 10 x 30 um
     - Metal5, 7 x 36.8 um
   * - rq2_p, rq2_n
     - Metal5, 2 x 10 um
     - Metal5, 2 x 16.1 um
   * - ml_p, ml_n
     - TopMetal2, 4 x 11 um
     - TopMetal2, 4 x 22.8 um
   * - cso_p, cso_n
     - TopMetal2, 6 x 10 um
     - TopMetal2, 6 x 18.9 um
   * - out_p, out_n
     - TopMetal2, 10 x 60 um
     - TopMetal2, 10 x 12.1 um
   * - vdd2
     - TopMetal2, 20 x 80 um
     - TopMetal2, 20 x 69 um
   * - vb2
     - Metal5, 2 x 60 um
     - Metal5, 2 x 382.8 um
   * - vb2s
     - Metal5, 1 x 60 um
     - Metal5, 1 x 375.9 um
   * - vcas2
     - Metal5, 2 x 60 um
     - TopMetal1, 2 x 544.1 um

Amplifier on the drawn lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until the read-back below was made true to the drawn core, the rows of the amplifier were judged with the lines of routes/estimated.csv. With the lines read back from the first drawn core (arrays in ABBA order), and the leaves as drawn for it, sp gives the figures below (``signoff sim signoff/seriesmatchlna.toml sp --samples 0`` in a copy of the tree whose build/lna_routes.sp came from the GDS).

.. list-table:: First drawn core, sp
   :header-rows: 1

   * - corner
     - Sdd21 at 60 GHz (dB)
     - peak (GHz)
     - worst Sdd11 (dB)
     - worst Sdd22 (dB)
     - Scd21 at 60 GHz (dB)
   * - typical
     - 11.32
     - 49.98
     - -9.49
     - -7.64
     - -9.95
   * - slow_hot
     - 6.86
     - 48.30
     - -9.68
     - -6.66
     - -15.18
   * - fast_cold
     - 15.00
     - 51.54
     - -8.91
     - -8.76
     - -5.50

The p and n halves of each chain were on different metals and widths, which turned the differential signal into common mode, and the RF routes ran longer than their estimates. With the arrays in chain order and every n route the mirror of its p route (see above), Scd21 is back below -45 dB, but the peak and the gain are still low (noise from the noise bench).

.. list-table:: Mirrored core, sp and noise
   :header-rows: 1

   * - corner
     - Sdd21 at 60 GHz (dB)
     - peak (GHz)
     - worst Sdd11 (dB)
     - worst Sdd22 (dB)
     - Scd21 at 60 GHz (dB)
   * - typical
     - 13.24
     - 53.25
     - -9.44
     - -9.40
     - -49.65
   * - slow_hot
     - 8.69
     - 51.25
     - -9.82
     - -8.06
     - -54.62
   * - slow_cold
     - 10.27
     - 52.10
     - -9.32
     - -8.31
     - -52.78
   * - fast_cold
     - 16.93
     - 55.10
     - -8.76
     - -10.94
     - -45.55

NF at slow_hot is 6.82 dB. To find which routes cost the most, each family of the mirrored core's routes was put in alone, with the estimated lines elsewhere (typical).

.. list-table:: One family of drawn routes at a time, typical
   :header-rows: 1

   * - drawn family
     - Sdd21 at 60 GHz (dB)
     - peak (GHz)
     - peak Sdd21 (dB)
   * - none (estimated lines)
     - 21.00
     - 60.26
     - 21.01
   * - lc1, lc1v
     - 16.95
     - 54.58
     - 18.75
   * - b3
     - 18.64
     - 59.35
     - 18.66
   * - e3
     - 18.69
     - 61.33
     - 18.87
   * - Q3 chains
     - 19.67
     - 60.71
     - 19.73
   * - ist
     - 20.71
     - 58.55
     - 21.02
   * - all
     - 13.24
     - 53.24
     - 14.99

The interstage feed costs the most. lc1 and the 3 um lc1v add about 7 pH to a tank whose coil is 14 pH and lose 2.3 dB of peak gain in the narrow centre-tap line. The 2 um base line b3 in place of a wide Metal3 route, the narrow e3 lines and the Q3 collector links cost 1.3 to 2.4 dB each. Resizing the coils alone on the mirrored core moves the peak back but not the gain (four corners, NF from noise at slow_hot):

.. list-table:: Coils resized on the mirrored core
   :header-rows: 1

   * - Lb, Lc1, Lc2 (pH)
     - Sdd21 typical / slow_hot (dB)
     - peak typical / slow_hot / fast_cold (GHz)
     - NF slow_hot (dB)
   * - 96, 14, 64
     - 13.2 / 8.7
     - 53.2 / 51.2 / 55.1
     - 6.82
   * - 96, 6, 50
     - 12.4 / 8.2
     - 59.2 / 56.9 / 61.4
     - 7.66
   * - 80, 5, 50
     - 12.1 / 8.0
     - 60.0 / 57.6 / 62.3
     - 7.85
   * - 85, 4, 45
     - 11.6 / 7.6
     - 61.3 / 58.9 / 63.6
     - 8.07

That was the first attempt on the drawn lines, and it fails. The rows cannot be closed on these lines by the coils alone.

Via stacks at the line ends
   Symptom: the read-back lines lost 3 dB more than the widths and lengths of their routes explained. Cause: the via stack at each end of a line. A route table that carries each end's pin metal (the layer_a and layer_b columns) gives exactly the read-back lines, and the same table without them gives 16.25 dB at typical instead of 13.24 dB. The 3 um lc1v lines land on one TopVia2 each (1.1 ohm in the interstage tank, 1.8 dB), and the e3 lines put about 1 ohm of stack into the stage-2 emitters (0.7 dB). The 4 um TopMetal2 emitter links cost 0.275 ohm at each end. Fix: the lines that carry tank or emitter current are widened until their landings hold enough vias, or moved onto the metal of their pads (second and third attempts below).

In the second attempt the lines that cost the most were widened: lc1v to 10 um of TopMetal2 on 25 TopVia2, e3 to 10 um of TopMetal1 without the stack at the emitter, b3 to 6 um of Metal4, and the Q1 and Q3 emitter links onto the pads' TopMetal1 (see Routes of the core). The coils are unchanged (96, 14 and 64 pH). sp and noise on the lines read back from that core give:

.. list-table:: Widened lines, sp and noise
   :header-rows: 1

   * - corner
     - Sdd21 at 60 GHz (dB)
     - peak (GHz)
     - worst Sdd11 (dB)
     - worst Sdd22 (dB)
     - Scd21 at 60 GHz (dB)
   * - typical
     - 18.10
     - 58.02
     - -9.23
     - -8.77
     - -44.79
   * - slow_hot
     - 12.55
     - 55.87
     - -9.62
     - -7.77
     - -50.77
   * - fast_cold
     - 22.40
     - 59.90
     - -8.60
     - -9.99
     - -40.08

NF at slow_hot is 6.59 dB. Against the mirrored core the gain at 60 GHz is 4.9 dB higher at typical and 3.9 dB at slow_hot, and the peak is 4.8 GHz higher. Scd21 rose with the gain, by the same 5.5 dB at fast_cold. Sdd22 is 0.6 dB worse at typical and misses its -10 dB row at all three corners. The second attempt misses sdd21 and peak_frequency at slow_hot, sdd22 and the noise figure.

The third attempt took the series base feeds lb onto 6 um TopMetal2 (they had been 4.4 um of Metal4 in front of the input pair, 1.5 ohm at 60 GHz) and the collector links clear of the Le and e3 tabs onto the TopMetal1 of their pads (see Routes of the core). The coils were then resized on these lines. A sweep of Lc1 set the slow_hot peak near 58.4 GHz, Lc2 was lowered until Sdd22 held at fast_cold, and Lb was raised until Sdd11 held at fast_cold. With Lb 100 pH, Lc1 12 pH and Lc2 46 pH, sp and noise give:

.. list-table:: Third attempt, sp and noise on the drawn lines
   :header-rows: 1

   * - corner
     - Sdd21 at 60 GHz (dB)
     - peak (GHz)
     - worst Sdd11 (dB)
     - worst Sdd22 (dB)
     - Scd21 at 60 GHz (dB)
     - NF at 60 GHz (dB)
   * - typical
     - 18.44
     - 60.38
     - -9.69
     - -14.42
     - -44.84
     - 4.55
   * - slow_hot
     - 13.20
     - 58.30
     - -9.29
     - -14.14
     - -50.42
     - 6.57
   * - slow_cold
     - 15.14
     - 59.40
     - -9.17
     - -14.37
     - -48.30
     - 4.98
   * - fast_cold
     - 22.00
     - 62.25
     - -9.30
     - -10.48
     - -40.97
     - 3.18

Every sp row holds at every corner, the stability factors included (least K 220 differential and 17.7 common mode), and the tone bench gives 18.42 dB and 47.0 mW at typical. The noise figure at slow_hot misses its 6.0 dB row by 0.57 dB. Along the Lc1 sweep the noise figure falls as the slow_hot peak falls (6.39 dB at 57.5 GHz with 13 pH, 6.79 dB at 59.1 GHz with 11 pH), so the peak row and the noise row pull the interstage tank in opposite directions. Lb moves it little (6.53 dB at 80 pH, 6.63 dB at 110 pH), and so does a 20 um lc1v line with a 7 pH coil at the same peak (6.59 dB).

The circuit had little noise margin before it was drawn. On the estimated lines the noise figure at slow_hot is 5.87 dB on the leaves of the run in the README and 5.92 dB on the leaves drawn for the third attempt. What the drawn lines still cost against their table, at slow_hot, is mostly the 6 um by 39.5 um Metal4 b3 lines. The 15 um by 20 um Metal3 of the table would give 0.8 dB more gain and 0.24 dB less noise figure (6.33 dB), but the channel between the Q3 rows holds 6 um a side and the Cm tab stands 35.4 um from the centre base. The 7 um Metal5 lc2v lines and the two Q3 collector links on Metal3 cost 0.3 dB and 0.2 dB of gain and no noise figure. To close the noise figure on the drawn lines, the next step is in the circuit, not in the lines: stage-1 current (+27 % gave 0.14 dB on the extracted leaves, see Noise figure at slow_hot) or a larger Q2.

All three attempts ran in a copy of the tree whose build/lna_routes.sp was read back from the drawn lna_core with ``python3 -m lines.routes --gds build/gds/lna_core.gds --cell lna_core --order routes/estimated.csv``, with ``signoff sim signoff/seriesmatchlna.toml BENCH --corner CORNER --samples 0``.

Read-back true to the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since then ``make lines`` reads the lines back from the drawn lna_core in every build, and every row of the amplifier is judged on them (see Lines for the read-back itself). The read-back of the third attempt was optimistic in four ways, and each correction was put in alone, in this order, on the third attempt's coils (100, 12 and 46 pH). The figures are sp and noise from ``signoff sim ... --samples 0`` (Sdd21 and NF at 60 GHz, worst Sdd11 and Sdd22 from 57 to 64 GHz).

.. list-table:: Cost of each correction of the read-back
   :header-rows: 1

   * - step
     - typical: Sdd21, peak, Sdd11, Sdd22, NF
     - slow_hot: Sdd21, peak, Sdd11, Sdd22, NF
   * - third attempt (stacks from the route width)
     - 18.44 dB, 60.38 GHz, -9.69, -14.42, 4.56 dB
     - 13.20 dB, 58.30 GHz, -9.29, -14.14, 6.57 dB
   * - stacks from the drawn cuts
     - 16.71 dB, 60.12 GHz, -9.61, -16.02, 4.86 dB
     - 11.71 dB, 58.04 GHz, -9.46, -13.86, 6.93 dB
   * - non-route shapes refused (Le end stack clipped to its pin)
     - 16.71 dB, 60.12 GHz, -9.60, -16.02, 4.86 dB
     - 11.71 dB, 58.04 GHz, -9.46, -13.86, 6.93 dB
   * - lines end at pad edges, series L and R kept over the pads
     - 16.78 dB, 60.62 GHz, -9.99, -14.80, 4.82 dB
     - 11.84 dB, 58.48 GHz, -9.63, -14.66, 6.90 dB
   * - top-cell pads' capacitance
     - 16.78 dB, 60.62 GHz, -9.95, -14.88, 4.83 dB
     - 11.86 dB, 58.48 GHz, -9.85, -14.51, 6.89 dB
   * - stage leaves with their share of the ground
     - 16.64 dB, 59.03 GHz, -9.20, -16.31, 4.80 dB
     - 11.55 dB, 57.12 GHz, -9.65, -13.27, 6.82 dB
   * - coupled pairs
     - 16.66 dB, 59.12 GHz, -9.28, -16.21, 4.78 dB
     - 11.62 dB, 57.25 GHz, -9.87, -13.20, 6.79 dB
   * - via landings redrawn (below)
     - 18.47 dB, 59.23 GHz, -9.46, -15.56, 4.48 dB
     - 13.11 dB, 57.35 GHz, -9.96, -13.42, 6.42 dB
   * - coils resized to 100, 10.5 and 48 pH
     - 18.07 dB, 60.53 GHz, -9.52, -14.21, 4.71 dB
     - 13.00 dB, 58.52 GHz, -9.97, -11.87, 6.71 dB

The cut count cost the most. out_p and out_n landed on one TopVia2 each (1.1 ohm against the 0.044 ohm sized from their width), ml_p and ml_n on one at each end, lc1_p and lc1_n on two in the interstage tank, and each Le line on four TopVia2 at its vss spot, 0.69 ohm in the emitter of Q1. The leaves' ground added about 9.3 fF a side to the interstage node and 3.4 fF to each Lb end, which lowered the peak by 1.6 GHz. Of the coupled pairs only b3 moves the peak, by 0.1 GHz.

Lines over their pads
   Symptom: once the lines ended at their pad edges, the typical peak rose from 60.1 to 64.9 GHz and Sdd21 fell to 14.6 dB. Cause: the part of each centre line over a pad was dropped, L and R with C, but Magic extracts the pads' capacitance only, so their inductance was lost (cas1 from 8.8 to 3.9 pH, q1ep_2 from 5.9 to 1.7 pH, e3 to 0.02 pH). Fix: the part over each pad is a series section of the line's own L and R without shunt C.

Single cuts at RF landings
   Symptom: on the cut-counted stacks Sdd21 fell by 1.7 dB at typical and NF at slow_hot rose by 0.36 dB. Cause: the lines started on narrow leaf pads or just inside them (out_p 0.7 um into a 2.7 um pad, ml on a 2.1 um Q4 collector pad, lc1 on a 2.5 um Q2 collector pad), and the Le vss spots were 4 um squares under an 8 um line. Fix: TopMetal1 landings at the Q2 and Q4 collector pads, taller lb pads and wider output pads in the leaves, 8 um Le vss spots, and the Le and output lines started deeper in their pads. The stacks now hold 9 TopVia2 on lc1, 8 on out and on the Le tabs, 6 on cin and lc2 and 4 on ml's start, and 16 TopVia2 over 289 Via3 and Via4 on each Le vss spot. The shared Cs landing of ml and cso keeps one TopVia2, because a 4 um landing there added 0.74 fF to Cs for 0.006 dB of gain.

Route label next to a wide path
   Symptom: with the Le line's flat end moved to 0.1 um inside its emitter tab, the reader matched the q1ep_2 label to the Le path as well and stopped. Cause: a label names the path whose first point lies within half that path's width, on any layer. Fix: the Le path starts 0.2 um further in, with a 0.2 um begin extension.

The interstage coil was then swept on the drawn lines. The slow_hot peak and the noise figure pull it in opposite directions, as before, and the slow_hot Sdd21 falls as the peak rises.

.. list-table:: Lc1 on the drawn lines, Lc2 46 pH
   :header-rows: 1

   * - Lc1 (pH)
     - slow_hot Sdd21, peak
     - fast_cold Sdd21, peak
     - NF slow_hot (dB)
   * - 12
     - 13.11 dB, 57.35 GHz
     - not run
     - 6.42
   * - 11
     - 13.06 dB, 58.20 GHz
     - 21.78 dB, 61.90 GHz
     - 6.60
   * - 10.5
     - 12.98 dB, 58.64 GHz
     - 21.38 dB, 62.40 GHz
     - 6.71
   * - 10
     - 12.86 dB, 59.09 GHz
     - 20.95 dB, 62.92 GHz
     - 6.83

10.5 pH keeps 0.6 GHz of margin on the slow_hot peak and 1.6 GHz on the fast_cold one for 0.1 dB of noise figure against 11 pH. Lc2 then went from 46 to 48 pH, which balances Sdd22 at -11.6 dB at fast_cold and -11.9 dB at slow_hot (42 pH gave -8.6 dB at fast_cold, 50 pH -10.9 dB at slow_hot). Lb stays at 100 pH, with Sdd11 at -8.8 dB at fast_cold.

On these lines every sp row holds at every corner. The noise figure at slow_hot is 6.71 dB against 6.0 dB, 0.14 dB above the third attempt's figure on the old read-back, and stands in signoff/pending. The noise figure needs a circuit change, not a line, as the third attempt concluded.

Model fit of a detuned interstage
   Symptom: with the Lc1 slip planted (first 105 pH, then 21 pH in place of 10.5 pH), the model bench stopped at slow_hot with "neither stage compresses by 0.3 dB" (0.136 and 0.297 dB) or with a total noise factor below stage 1's, so signoff could not count the fault as caught. Cause: the bench's compression levels stopped at -14 dBm, set for a 1 dB point near -19 dBm, while on the drawn lines the 1 dB point is -16.5 dBm at typical and about -14 dBm at slow_hot, so a part with little gain barely compressed. Fix: a fifth level at -10 dBm in benches/model.py, and the slip planted as a misplaced decimal point (1.05 pH), which the fit follows at slow_hot (model gain 5.74 dB against the transistors' 5.74 dB).

Operating point at 3 and 4 mA a side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stage 1 above a side's 3 mA
   Symptom: on the drawn lines the Lc1 coils carried 4.70 mA a side at typical, where the specification asks for about 3 mA, and stage 2 ran 0.40 mA an emitter against stage 1's 0.59 (a density ratio of 0.67). Cause: the stage-1 reference had been raised to 4.8 mA for the noise figure at slow_hot (attempt 4 under Noise figure at slow_hot), and nothing judged the operating point. Fix: the dc bench prints each side's Lc1 current and the density ratio, judged by the project rows stage1_side_current (2.7 to 3.3 mA) and stage_density_ratio (0.9 to 1.1) at typical, and the circuit below.

At 3 mA a side the emitter count of Q1 sets where the noise match lies. With the stage-1 leaf and lna_bias as schematics on the drawn lines of the earlier core, and the stage-1 reference's source resized to each count, the same netlist gave 6.37 dB at slow_hot with 4.8 mA on 8 emitters, and at about 3 mA:

.. list-table:: Q1 emitters a side at about 3 mA, schematic stage 1 and bias
   :header-rows: 1

   * - Q1 emitters a side
     - NF slow_hot at Lb 60, 100, 150 pH (dB)
     - NF typical at Lb 150 pH (dB)
     - Sdd11 typical at Lb 150 pH (dB)
   * - 4 (Nx=1), 3.4 mA
     - 6.89, 6.65, 6.63
     - 4.59
     - -15.0
   * - 8 (Nx=2), 3.0 mA
     - 6.95, 6.99, 7.44
     - 5.10
     - -8.6
   * - 12 (Nx=3), 2.8 mA
     - 7.77, 8.03, 8.77
     - 6.06
     - -6.0

Four emitters at 0.75 mA each sit near the peak fT of the device, and the higher fT outweighs the larger base resistance at 60 GHz. Stage 2 at the same density takes 5.3 emitters for 4 mA, so Q3 became five one-emitter instances a side (0.8 mA each, a ratio of 1.07). Both arrays keep their instance counts and the pitch of two-emitter devices, so every route of lna_core keeps its length. Q2 (Nx=9) and Q4 (Nx=10) are unchanged.

Tabs beside one-emitter pads
   Symptom: with Q1 and Q3 of Nx=1 the core's self-check found the TopMetal1 collector links 1.58 um from the Le and e3 tabs (1.64 um needed), and the route reader matched the q1ep_2 label to the Le path as well. Cause: each tab followed the edge of its narrower emitter pad, 0.925 um further in. Fix: the tabs stand where two-emitter pads would end, and a longer neck reaches the pad.

The sizes were searched on the extracted leaves with the Nx of their HBTs edited in the netlist and lna_bias as schematic, which reproduces the extracted figures of the earlier circuit exactly (Sdd21 18.07 dB at typical, NF 6.71 dB at slow_hot). With Lb 150 pH, Lc1 of 15, 19 and 23 pH put the slow_hot peak at 59.6, 56.4 and 53.7 GHz with NF 6.98, 6.47 and 6.44 dB. At Lc1 16.5 pH, Lb of 120, 150 and 180 pH gave 6.63, 6.72 and 7.11 dB at slow_hot, and at 16 pH, 130 and 140 pH gave 6.71 and 6.73 dB, with the worst Sdd11 at -8.02 dB (fast_cold, 120 pH) and -9.18 dB (slow_cold, 140 pH). Q2 of Nx=10 saved 0.05 dB and Q2 of Nx=7 cost 0.16 dB. Q4 of Nx=5 and 7 cost 0.1 and 0.04 dB and worsened Sdd22 at fast_cold to -8.2 and -9.3 dB.

First attempt (and the last needed): Q1 4 x Nx=1 and Q3 5 x Nx=1 a side, the references at 6 and 6.4 mA (8 units each), Lb 140 pH, Lc1 16 pH, Lc2 50 pH, drawn and extracted, on the lines read back from the redrawn core (``signoff sim signoff/seriesmatchlna.toml BENCH --samples 0``):

.. list-table:: Stage 1 at 3 mA a side, extracted on the drawn lines
   :header-rows: 1

   * - corner
     - Sdd21 at 60 GHz (dB)
     - peak (GHz)
     - worst Sdd11 (dB)
     - worst Sdd22 (dB)
     - NF at 60 GHz (dB)
   * - typical
     - 18.81
     - 60.95
     - -10.16
     - -14.54
     - 4.63
   * - slow_hot
     - 13.71
     - 59.34
     - -10.51
     - -11.88
     - 6.56
   * - slow_cold
     - 15.85
     - 60.42
     - -9.78
     - -12.25
     - 5.02
   * - fast_cold
     - 22.07
     - 62.23
     - -9.51
     - -11.93
     - 3.31

Stage 1 carries 2.99 mA a side at typical and the density ratio is 1.07. The noise figure at slow_hot is 6.56 dB, 0.15 dB below the 6.71 dB of the circuit at 4.8 mA, and every row that held still holds, with more margin on the slow_hot gain (13.71 against 13.00 dB), the slow_hot peak (59.34 against 58.51 GHz) and Sdd11 at fast_cold (-9.51 against -8.78 dB). The supply current rose from 26.0 to 27.0 mA, because the references now carry 12.4 mA. Lc2 went from 48 to 50 pH to balance Sdd22 at -11.9 dB at slow_hot and fast_cold (48 pH gave -10.9 dB at fast_cold). The noise figure at slow_hot still misses its 6.0 dB row. The CI run on commit c710835 gives the same figures, and the 40-cycle compression point there is -18.92 dBm, against -16.45 dBm with stage 1 at 4.8 mA a side, 5.1 dB inside the -24 dBm row.

Capacitance against the whole core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make capacitance`` extracts the whole lna_core and the three leaves with signoff, and compares each RF net. The table is generated into doc/capacitance.rst and included here.

.. include:: capacitance.rst

Before the leaves carried their ground, no net came within 5 % (-8 to -55 %). The nets that still miss do so for reasons that a line over a plane does not model. vdd1 climbs the right edge on TopMetal1 under the outp, outn, lc2 and lc2v pins and line ends (about 2.1 fF on each output, 4.4 fF on lc2p_a and 12 fF on lc2p_b). lc2_p crosses the vcas2 route (2.7 fF, hence lc2p_a below lc2n_a), the b3 lines run over the vb2 strap and lb_n crosses the vb1 route. Those crossings stand in signoff/pending (capacitance_match) until vdd1 is routed clear of the right-edge pins or the read-back models a crossing.

Real-number model
-----------------

The model (model/seriesmatchlna.sv) takes each stage as a full two-port at 100 ohms and cascades the two at the carrier, so the interstage mismatch term 1/(1 - S22a S11b) is kept. That term matters here. Each stage alone has little gain at 100 ohms (at typical, 0.95 dB for stage 1 and 6.29 dB for stage 2), and their reflections at the cut are large (|S22| of stage 1 is 0.917 and |S11| of stage 2 is 0.865), so the term adds 13.7 dB. Multiplying the two stage gains would leave the model about 13.7 dB low.

The model bench (benches/model.py) splits the nets s2_inp and s2_inn into a stage-1 side and a stage-2 side. The stage-1 side is DC-connected to the Q2 collectors through the ist lines, so the bench couples its eight 50-ohm ports through 1 F capacitors and carries the DC across the cut through 1 H, which keeps both stages at the bias of the joined amplifier. At typical the cascade of the two measured two-ports gives 20.915 dB against 20.917 dB for the whole amplifier, and the bench stops if the two differ by more than 0.1 dB. The compression run drives five copies (-40, -22, -18, -14 and -10 dBm) for 30 cycles. Fewer cycles leave the compressed copies unsettled (20 cycles read the stage-2 drop at -22 dBm 0.3 dB high). The whole bench takes about 2.5 minutes a corner.

model/fit.py takes F1 from a .noise run at the cut with stage 2 attached, and F2 by Friis with G1 = |S21a / (1 - S22a S11b)|^2, the gain from the wave at the input to the wave arriving at stage 2. That is where the model adds stage 2's noise, so the model's noise figure at the carrier reproduces the whole amplifier's.

Stage 1 compresses too little to fit
   Symptom: the fit stopped at slow_hot and slow_cold with "stage 1 compresses by at most 0.198 dB" (0.122 dB at slow_cold). Cause: stage 2 sets the compression of the amplifier, and over the bench's levels stage 1 drops by only 0.1 to 0.2 dB at the slow corners, which leaves its Rapp smoothness undetermined. Fix: a stage that compresses by less than 0.3 dB takes the other stage's smoothness, and only its saturation is fitted from the drops above 0.02 dB. tests/test_fit.py checks it with known curves, either stage weak, and fails when neither stage compresses.

The fit under the Lc1 slip
   Symptom: under the planted fault tests/faults/lc1_value_slip.patch (Lc1 at 41 pH), the fit refused stage 1 at fast_cold with 0.0057 of band error at 10 pole pairs, while its carrier error was 0.004 dB. signoff then counted the row as not measured at that corner, not as failed, and the fault was not caught. Cause: the stage-1 tank resonates sharply inside the 40 to 80 GHz band, and the band tolerance (0.002, then 0.005) was tighter than the model needs, since the carrier tolerances (0.1 dB and 1 degree on S21, 0.01 on the reflections) set its accuracy. Fix: up to 12 pole pairs and a band tolerance of 0.01.

model_gain holds at every corner with a gain error of a few hundredths of a dB (datasheet, Model), so no attempt was needed. ``make model-records`` runs the records too long for CI on the typical parameters: the compression curve from -40 to 0 dBm in 1 dB steps, and an output noise spectrum from 131072 samples averaged in 4096 blocks of 32 bins. On the parameters fitted at typical in the sign-off run on commit 813afe3 (model/seriesmatchlna_typical.svh), the model's gain falls from 20.87 dB at -40 dBm to 19.93 dB at -19 dBm, 18.35 dB at -12 dBm and 11.43 dB at 0 dBm, with no phase change, because the Rapp curves change amplitude only. The noise bins read 3.98 to 4.23 dB of noise figure, 4.11 dB on average, against 4.06 dB from the measuring bench. Each bin averages 4096 blocks, so its own spread is about 0.07 dB, and the spectrum is flat within that, as a white model must be.
