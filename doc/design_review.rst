Design review
=============

The plan was read against the specification and its locked rows by reviewers who had no part in it. They worked concrete cases through it by calculation from the kit's model cards, corner libraries, ITF stack and process specification, and reported only faults that they could show. Each fault below changed the plan. The last column names the test or run that now covers it, and says plainly where that does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model's gain at every corner. Stage gains fitted into 50 ohms and then multiplied leave out the interstage mismatch term 1/(1 - S22 S11), which is 6 to 9 dB here against a 1 dB row.
     - high
     - Each stage is modelled as a full two-port and the two are cascaded as matrices. Compression and noise runs see the real neighbour. The route lines are written as one subcircuit for each side of the stage cut (lna_routes_s1, lna_routes_s2).
     - model bench (benches/model.py) and row model_gain at every corner, in CI. The bench cuts the amplifier at the stage cut, fits each stage's two-port and checks that their cascade gives the whole amplifier's Sdd21 within 0.1 dB before it fits and runs the model. tests/test_fit.py and tests/test_model_bench.py cascade two mismatched two-ports with known answers, and the self-checking bench model/tb_seriesmatchlna.sv runs in Icarus in CI (tests/test_model_sv.py). The split route subcircuits are checked by tests/test_top.py.
   * - 2
     - The bias reference, its LV follower and the base resistor times the mirror ratio form a two-pole loop that crosses near 30 GHz with poles near 2 GHz. It can oscillate while no RF bench sees it.
     - high
     - A compensation capacitor sits at each follower gate. The locked row bias_loop_stability asks for 45 degrees of phase margin. In the circuit the capacitor runs from the follower gate to the reference base (1 pF), because a capacitor to ground left under 40 degrees once vb1 carries 2 pF (see the design notes).
     - loop bench (row bias_loop_stability) at every corner, and the current kick into vb1 in the startup bench (row startup), both in CI.
   * - 3
     - Slow and hot, fT falls about 20 % and the gain about 4.4 dB, so an 18 dB design centre leaves 11.6 dB after layout.
     - high
     - The design centre is 20.5 dB at typical. Gain and peak at slow_hot and fast_cold are looked at while sizing.
     - sp bench at slow_hot and fast_cold during sizing (figures in the design notes), and rows sdd21 and function at every corner in CI.
   * - 4
     - A solid Metal1 ground breaks the kit's slit rule for metal wider than 30 um, and a core cell holding only routes would get no DRC or LVS. Routes joined by labels alone would hide a swapped route.
     - high
     - The ground is Metal1 and Metal2 with staggered slits, and h is taken from the top of Metal2. Route nets come from the leaf pins that each drawn route lands on. lna_core gets its own analog configuration with DRC and LVS.
     - signoff/lna_core.toml (DRC, LVS and the core_current row of the drawn core) in CI, and tests/test_gdsroutes.py, whose GDS cases include a footprint partly off the ground, an end on no pin and a route whose two ends are one net. The generator takes h from the top of Metal2 (tests/test_lines.py). Every row of the amplifier is judged on the lines read back from the drawn core (item 20).
   * - 5
     - With Le as a coil outside the core, the route to it alone is at least 21 pH, more than the 18 pH that a 50-ohm input needs, so Sdd11 sits near -8.7 dB before any corner.
     - medium
     - Le is a TopMetal2 emitter line inside the core (routes le_p and le_n). The six coils sit at the core edge and each is sized as its target less its routes.
     - sp bench, rows sdd11 and sdd11_stretch, in CI.
   * - 6
     - HBT capacitance and transit-time corners, the transit time's temperature law and the MIM spread move the interstage resonance from 58.3 GHz (slow_hot) to 64.1 GHz (fast_cold), so a 61 GHz centre puts fast_cold outside.
     - medium
     - The typical peak is centred between the slow_hot and fast_cold peaks. The tanks carry more fixed line capacitance. The spread must be under 5 GHz.
     - sp bench, row peak_frequency at every corner and peak_frequency_mismatch over eight samples, in CI. On the extracted leaves joined by the lines read back from the drawn core the peaks run from 58.5 (slow_hot) to 62.3 GHz (fast_cold) in the sign-off run on commit 8163996.
   * - 7
     - p1db levels that stop at -17 dBm lie at or below the expected 1 dB point, so the figure would need extrapolation.
     - medium
     - The levels run from -40 to -8 dBm, and benches/p1db.py fails rather than extrapolates.
     - p1db bench (row input_p1db) in CI, and tests/test_p1db.py on a known Rapp curve, on levels in both orders and on a curve that never compresses.
   * - 8
     - A rule of at most 1.32 V between any two terminals of an LV MOS forces an HV follower, whose gate-source voltage does not fit 1.62 V at -20 C.
     - medium
     - Gate-source, gate-drain and drain-source are each held to 1.32 V. Junctions may see the full supply. The follower stays LV.
     - dc bench, project row lv_stress (lv_stress_max_v) at 1.98 V and both temperature ends, in CI.
   * - 9
     - Fast and cold at 1.98 V with about -11 dBm in, Q4's collector swings to about 1.7 V collector-emitter, above the 1.5 V limit and BVceo.
     - medium
     - The p1db bench records the peak transient collector-emitter voltage, and the datasheet will state the largest safe input.
     - p1db bench, project row vce_peak at typical and fast_cold at 1.98 V, in CI. The datasheet (Compression) states the largest input that was run, -12 dBm.
   * - 10
     - A route whose ends coincide gives zero sections and an open net, and a route on Metal1 gives a height of zero or less and NaN values.
     - medium
     - The generator rejects a zero length and a layer at or below the ground, and names the route.
     - tests/test_lines.py with the tables in tests/cases (zero length, Metal1, Metal2, a missing layer, garbled tables), in CI.

   * - 11
     - Line capacitance was 25 to 29 % low, because the generator took air above every strip while the kit embeds TopMetal2 in oxide under nitride and buries the lower metals. The 815 um output line was 107 degrees long instead of 94.
     - high
     - lines/microstrip.py takes eeff from a covered microstrip form over the dielectrics above the strip in the ITF stack, with Z0 from it and the loss tangent weighted by the new eeff.
     - tests/test_lines.py (no cover gives Hammerstad and Jensen, a thick cover gives er, a 2D field solve within 10 %) and tests/test_lines_spice.py (the ladder within 2 % of the covered form at a narrow and a wide line, doubled length doubles the loss), in CI.
   * - 12
     - The startup row passed with the start-up circuit dead, because the supply ramp itself started the PTAT core.
     - high
     - The startup bench adds a copy of the amplifier on a static supply whose PTAT core is held at zero current by .ic (without uic) and released after the operating point. Both copies print core_current_ma, so the locked row judges both.
     - startup row at every corner, and the planted fault tests/faults/startup_dead.patch (start-up gate on vss), which must fail it, in CI.
   * - 13
     - The kit draws a 10 % area factor for each HBT instance whatever its Nx, so single-instance references and xqa spread the stage currents by about 10 % sigma.
     - high
     - xqa, the xqb group and each reference are built from many unit instances, common-centroid, and each reference unit has its own emitter resistor so the extracted netlist keeps the units apart. Each RF side is split into four (Q1) or five (Q3) instances.
     - project rows stage1_current_spread and stage2_current_spread (sigma over mean at most 0.06) and sdd21_mismatch, peak_frequency_mismatch and sdd11_mismatch, each over eight fixed-seed samples at typical, in CI.
   * - 14
     - The 40-cycle compression figure was about 2 dB optimistic, because the base DC moves under drive with a time constant of about 80 cycles.
     - high
     - The p1db levels sit closer together near the 1 dB point, and the base feeds are made stiffer so that the base DC holds under drive. The locked row keeps the specification's 40 cycles.
     - p1db row input_p1db in CI, and `make p1db-settled` (400 cycles, outside CI): on the leaves of commit e494ae5 it gave -19.24 dBm against -18.81 dBm at 40 cycles, 0.43 dB apart (design notes).
   * - 15
     - The gain peak spread was set by the HBT corner, because the tanks were mostly transistor capacitance, and MIM moves by 10 % at its corners as well.
     - high
     - The interstage tank takes most of its capacitance from two routes with no corner: a wide Metal3 line from the Q2 collector to Cm and another from Cm to the Q3 bases. Lc1 fell to 14 pH.
     - peak_frequency row at every corner, peak_frequency_mismatch at typical, in CI, and `make crossings` (doc/crossings.rst).
   * - 16
     - The output was not matched to 100 ohms and the 815 um series line was nearly a quarter wave.
     - medium
     - The output network is a high-pass match: Lc2 in shunt, an 11 um series line, a small Cs and a 48 fF Cout in series.
     - project row sdd22 (at most -10 dB from 57 to 64 GHz) at every corner, in CI.
   * - 17
     - Common-mode gain is high (Scc21 about +9 dB at 60 GHz), because the emitters return straight to ground.
     - low
     - None in the circuit. The figure goes into the datasheet. Common-mode K holds.
     - sp bench figure scc21_60g_db and rows k_common and delta_common, in CI, and the datasheet (Common mode and mismatch).
   * - 18
     - The loop bench started its second-crossing search at twice the crossover, and the PTAT core loop was not measured.
     - low
     - The search for a second crossing starts at 1.1 times the crossover. The PTAT core is covered by the start-up cases of item 12.
     - loop row bias_loop_stability and startup row with its static case, in CI.
   * - 19
     - A line test turned a missing scikit-rf into a skip, and this table said that its reviewers worked by hand.
     - low
     - scikit-rf is imported plainly and this table says "by calculation".
     - the test suite in CI.


A second review read the plan against the specification and found four cases, listed below with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Core LVS with the routes drawn as plain wires would still match if the Le via stack touched the ground, because the emitter and vss would be one net in the schematic too. The simulation would keep the full Le line. A metal short across the series output line would pass the same way.
     - high
     - lna_core gets a second LVS with the route paths removed from the layout and the nets at each route's two ends kept apart in the schematic (lna_core_open).
     - signoff/lna_core.toml and signoff/lna_core_open.toml, both with DRC and LVS of the drawn core, in CI. The open LVS matches 172 devices with every route's end nets apart. The planted fault tests/faults/le_stack_on_ground.patch puts a via stack from the ground onto each Le emitter tab. The LVS of lna_core still matches with it, as the case predicts, and the fault check of lna_core_open in CI shows that its LVS fails.
   * - 2
     - Wiring inside the leaves never became lossy lines, so emitter, base and cascode wiring had no inductance, and about 20 um to the outer instances of the pair adds near 10 pH.
     - high
     - Every device terminal on an RF net is a leaf pin, and every RF connection between two devices is a route of the core. lines/ adds the via stack at each route end as a section of its height. The leaves keep only each device's own straps and the supply, bias and damping straps.
     - routes/estimated.csv (95 routes), tests/test_lines.py (via-stack sections), and the layout notes of each leaf, which state the longest RF wire inside it. The vtank strap of lna_stage2 (35.7 um) is over the 5 um rule and stands in signoff/pending.
   * - 3
     - A common emitter node at the centre of the ABBA pair would make the emitters a differential virtual ground, so Le would carry only common-mode current and Sdd11 would rise to about -3.5 dB.
     - high
     - The p and n emitters are separate nets and separate leaf pins, each with its own Le route (le_p, le_n), and only their vss ends meet.
     - spice/lna_stage1.sp and routes/estimated.csv; sp bench rows sdd11 and sdd11_mismatch in CI; the stage-1 leaf LVS.
   * - 4
     - A 1 us supply ramp can start the PTAT core through its mirror's capacitance even when the start-up circuit is dead, so the startup row could pass on a dead part.
     - high
     - The startup bench adds a copy on a static supply whose core is held at zero current by .ic without uic.
     - startup row at every corner, and the planted fault tests/faults/startup_dead.patch, in CI.

The reviewers also checked the headroom table, the power and noise budgets, the start-up margin, the port order used for the mixed-mode conversion and the noise-figure definition, and found that they close. They found that self-heating of the reference would leave the stage currents about 5 % low, so the reference runs at the RF device's collector-emitter voltage through its own cascode.


A third review read the drawn leaves and lna_core, the line read-back, the model and the trim codes, and reran them in copies. Items 20 to 24 concern the read-back and are covered below. Items 25 to 31 change the circuit, the start-up bench, the technique plot and the model's parameters, and are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Every locked row was judged on the lines of routes/estimated.csv, so a SIGNOFF PASS said nothing about the drawn core.
     - high
     - ``make lines`` reads build/lna_routes.sp back from build/gds/lna_core.gds in every build, and every bench of the amplifier (sp, noise, tone, p1db, dc, loop, startup, trim, the mismatch samples and the model bench) runs on the extracted leaves joined by those lines. routes/estimated.csv is the plan that lna_core is drawn from.
     - every row of signoff/seriesmatchlna.toml in CI. Rows that miss on the drawn lines stand in signoff/pending with their figures.
   * - 21
     - Via stacks were sized from the route width, not from the cuts drawn (out_p had one TopVia2 against 25 modelled), and two routes that meet on their own metal got two stacks.
     - high
     - The reader counts the cuts of each via level inside the landed pin and the footprint at each end and sizes R and L from them. A level with no cut fails with the route and end. Routes that meet on their own metal share one stack.
     - tests/test_gdsroutes.py: one TopVia2 reads 1.1 ohm and nine read 1.1/9, an end with no cut fails, two overlapping routes share one stack, the narrowest level sets the tape width.
   * - 22
     - Interconnect not drawn as a path vanished: a polygon in place of q1bp_2 read back with exit 0.
     - high
     - Every top-cell shape on Metal3 and above, or on Via2 and above, must be a route path, part of an end stack or part of a labelled pad, or the reader fails with its layer and position. ``--order`` fails on a table row that no drawn route matches.
     - tests/test_gdsroutes.py: the polygon route fails with its label kept and removed, a stray via, an unlabelled pad and an oversized stack square fail, a labelled pad passes, and an order table with an undrawn row fails. The drawn core reads back in every build.
   * - 23
     - The leaves were extracted without the ground under their pads (8.7 fF a side on the interstage node), and lines ran over their own pads.
     - medium
     - Each stage leaf carries its share of the core's Metal1 and Metal2 plane, so its own extraction sees it. Every line ends at its pads' edges, and the part over a pad keeps its series L and R without shunt C.
     - tests/test_gdsroutes.py (a path starting 3 um inside its pad reads back 3 um shorter and keeps that length's series L), ``make capacitance`` with tests/test_capacitance.py (doc/capacitance.rst, each RF net of leaves and lines against Magic's extraction of the whole core, 5 % per net), and the DRC and LVS of both stage leaves in CI.
   * - 24
     - p and n lines side by side were not coupled (b3 1.8 um apart over 34 um).
     - medium
     - p and n routes whose centre lines run parallel closer than three heights are written as coupled sections, from Kirschning and Jansen's coupled microstrip equations with the single line's cover correction.
     - tests/test_coupled.py: even- and odd-mode capacitance and inductance measured in ngspice within 5 % of the closed form, the closed form against a 2D field solve, a pair at 26.5 um reading back as two plain lines, garbled pairs failing, and the read-back of b3 carrying its coupling.
   * - 25 to 31
     - Common mode on a real ground, one reference for both stages, headroom at 1.62 V, trim codes 10 and 11, the start-up's release, the technique plot and the model's parameters at every corner.
     - high to low
     - Later work.
     - None yet. The benches tie the chip's ground to the ports' reference. With 10 pH between them the common mode's least K is 0.78 at fast_cold, and below 1 at every corner with 20 pH (a copy of the sp bench, ground_return in signoff/pending). Trim codes 10 and 11 stay stretch rows.
   * - 32
     - Stage one ran 4.7 mA a side against about 3 mA, stage two at 0.67 of its density.
     - low
     - Q1 and Q3 are one-emitter instances at 3 and 4 mA a side.
     - Rows stage1_side_current and stage_density_ratio, tests/test_benches.py.
