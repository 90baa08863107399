seriesmatchlna datasheet
========================

seriesmatchlna is a differential low-noise amplifier for 57 to 64 GHz on IHP SG13G2, built from npn13G2 HBTs, for the receive path of a wireless-link chip in a network switch. Two cascode stages give at least 12 dB of gain at 60 GHz into 100 ohms differential, with the gain peak between 58 and 64 GHz at every corner. The matching networks are sized on a netlist in which every interconnect of the core is a lossy RLGC line of its own metal, width and length. You can drop the real-number model (model/seriesmatchlna.sv) into a system simulation of the receive chain; it is fitted at each corner from the extracted transistors in the same sign-off run that checks it.

Every figure below names its source. *Extracted* figures come from the three drawn leaves (lna_stage1, lna_stage2, lna_bias) simulated from their extracted netlists, joined by the lines read back from the drawn core lna_core. *Model* figures come from the real-number model. No figure here comes from the schematic leaves. Unless a table says otherwise, the figures come from the CI run (``.ci/run``, which runs ``signoff run signoff/seriesmatchlna.toml``) on commit c710835, whose circuits and benches this revision keeps.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - inp, inn
     - input
     - RF input, 100 ohms differential, DC-blocked inside
   * - outp, outn
     - output
     - RF output, 100 ohms differential, DC-blocked inside
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - substrate and RF ground
   * - trim0, trim1
     - input
     - static CMOS bias trim, tied to vss or vdd, code (trim1 trim0) 00 is nominal

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply (V)
     - temperature (C)
     - resistors, MIM, HBT
   * - typical
     - tt
     - 1.80
     - 27
     - typical
   * - slow_hot
     - ss
     - 1.62
     - 85
     - worst case
   * - slow_cold
     - ss
     - 1.62
     - -20
     - worst case
   * - fast_cold
     - ff
     - 1.98
     - -20
     - best case

The supply reaches vdd through 0.5 nH and 0.5 ohm in every bench. The rows that ask for 1.98 V run at that supply at both temperature ends. The crossings of these ranges (slow and cold at 1.98 V, fast and hot at 1.62 V, and transistors against passives) are in doc/crossings.rst, where only stretch rows are missed.

Performance
-----------

.. include:: datasheet_rows.rst

A stretch row gates nothing. The noise figure at slow_hot is 6.56 dB against the 6.0 dB of its row, so this revision is not signed off (noise_figure in signoff/pending). Every other binding row holds at every corner. Stage 1 runs at 3 mA a side (2.99 mA at typical) and stage 2 at 4 mA a side, at 1.07 times stage 1's current an emitter. The design notes (Read-back true to the drawn core, and Operating point at 3 and 4 mA a side) give what each correction of the lines cost and why the noise figure needs a further change in the circuit.

.. image:: plots/datasheet_small_signal.png

.. image:: plots/datasheet_stability.png

Compression
-----------

The locked row takes the 1 dB point from six copies driven for 40 cycles from the operating point. The settled curve runs the same copies for 400 cycles (``make p1db-settled`` on commit c710835). Both are extracted, at typical, on the drawn lines: -18.92 dBm at 40 cycles and -19.19 dBm settled, 0.26 dB apart.

.. image:: plots/datasheet_compression.png

The largest safe input is set by the collector-emitter voltage of the output cascodes under drive. At fast_cold and 1.98 V the p1db bench reads a peak Vce of 1.18 V up to the 1 dB point (row vce_peak), 1.34 V at -15 dBm and 1.30 V at -12 dBm, its largest level, against the 1.5 V limit. You can therefore drive the input with up to -12 dBm available power. Larger levels were not run.

Common mode and mismatch
------------------------

The sp bench converts the four single-ended ports to mixed mode. The common-mode gain Scc21 at 60 GHz runs from -5.5 dB (slow_hot) to 3.2 dB (fast_cold), and the common mode stays stable with a least Rollett K of 27.7. Conversion from differential to common mode (Scd21 at 60 GHz) stays below -42 dB at every corner with matched devices. Mismatch between the p and n halves raises it well above that, to between -23.2 and -11.6 dB over the eight fixed-seed samples at typical. These figures hold with the chip's ground tied to the ports' reference, as every bench has it. A ground return of 10 pH already breaks the common mode's stability: its least Rollett K falls to 0.78 at fast_cold (1.34 at typical), with 20 pH it is below 1 at every corner and below zero at fast_cold, and with 100 pH abs(delta) exceeds 1 at every corner. With 5 pH the least K is 2.48, and the differential mode is unchanged at every value (a copy of the sp bench with an inductor from the chip's vss to the ports' reference, on commit c710835). Over eight fixed-seed mismatch samples at typical, the stage currents spread by 4.3 % (stage 1) and 4.7 % (stage 2) sigma over mean, Sdd21 at 60 GHz runs from 18.38 to 19.38 dB and the peak from 60.56 to 61.45 GHz (extracted).

Trim codes
----------

The trim pins switch the bias current of both stages. Code 01 raises it by about 8 %, 10 lowers it by about 16 % and 11 by about 9 %. Each code is measured at every corner by the trim bench (supply current, Sdd21 at 60 GHz, peak and noise figure), in stretch rows that print against the limits of code 00.

.. include:: datasheet_trim.rst

Code 00 is the one the locked rows judge, and at slow_hot even code 00 misses the noise figure (6.56 dB). Code 01 is for a slow and hot part: at slow_hot it gains 0.33 dB of Sdd21 and 0.07 dB of noise figure for 1.8 mA more supply current, which still leaves 6.49 dB, and its slow_hot peak is 59.21 GHz. Code 10 saves about 16 % of the current for a part that has gain to spare, fast and cold for example, but at slow_hot its Sdd21 falls to 12.73 dB and its noise figure rises to 6.78 dB. Code 11 saves about 9 % and reaches 6.67 dB at slow_hot. So use codes 10 and 11 only where the part is known not to be slow and hot. Only these four figures were measured at codes other than 00; the match, stability, compression and start-up rows were not run at them.

Model
-----

model/seriesmatchlna.sv models the complex envelope at a carrier, one sample a clock edge, with waves in sqrt(W). Each stage is a full two-port at 100 ohms, a rational function over frequency fitted from 40 to 80 GHz, and the model cascades the two as matrices, so the loading at the interstage is kept. Compression is a Rapp curve on each stage's output wave, and each stage adds seeded white noise of k T0 (F - 1) per hertz at its input. The model bench (benches/model.py) cuts the amplifier at the interstage with each side keeping its bias, measures both stages with their real neighbour, fits them with model/fit.py and measures the model in Icarus, at each corner. model/seriesmatchlna_typical.svh holds the parameters fitted at typical in that run.

.. include:: datasheet_model.rst

The model's gain at 60 GHz stays within 0.01 dB of the extracted Sdd21 at every corner, against the 1 dB of the locked row model_gain. Its noise figure reproduces the extracted one by construction of the fit, and its 1 dB point lies 0.48 dB above the extracted p1db figure at typical (-18.44 dBm against -18.92 dBm). The planted fault tests/faults/lc1_value_slip.patch (Lc1 at 1.6 pH in place of 16 pH) pulls the model's own gain below 12 dB (row model_gain_floor) at every corner, to 4.64, 1.25, 2.02 and 7.27 dB at typical, slow_hot, slow_cold and fast_cold, and signoff catches it. The self-checking bench model/tb_seriesmatchlna.sv runs in Icarus in CI on known numbers: a tone, the 1 dB point of a level sweep and the seeded noise density, and it fails on any unknown output.

Drawn core and technique
------------------------

.. image:: plots/lna_core.png

The plot below shows why the lines matter. With its routes as ideal wires and the coils sized for the lines, the amplifier peaks far above the band. With the drawn lines the peak falls into the band, and with the coils resized on those lines it is centred.

.. image:: plots/technique.png

What was not run
----------------

- The noise figure at slow_hot misses its row on the drawn lines (6.56 dB against 6.0 dB, noise_figure in signoff/pending). It needs a further change in the circuit.
- Every bench ties the chip's ground to the ports' reference. With 10 pH between them the common mode's least Rollett K falls below 1 at fast_cold, and with 20 pH at every corner (Common mode and mismatch, ground_return in signoff/pending). A common-mode termination other than 50 ohms was not run.
- ``make capacitance`` puts 5 of 20 RF nets of leaves and lines within 5 % of an extraction of the whole core (capacitance_match in signoff/pending).
- The technique plot above was made by ``make technique`` before the read-back counted the drawn cuts and ended lines at pad edges, with the earlier resized coils (100, 12 and 46 pH) and two-emitter Q1 and Q3 instances. It was not rerun on this revision.
- The vtank strap inside lna_stage2 (35.7 um) is over the 5 um rule for RF wiring inside a leaf (leaf_rf_wire in signoff/pending).
- Inputs above -12 dBm, and the model's phase change under drive (its Rapp curves change amplitude only), were not run.
- The model covers one carrier at a time and no memory within the envelope. The model records of ``make model-records`` (the compression curve and a long noise spectrum) ran on the typical parameters only.
