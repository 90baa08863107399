# seriesmatchlna

seriesmatchlna is a differential low-noise amplifier for 57 to 64 GHz on IHP SG13G2, built from npn13G2 HBTs. It sits at the front of the receive path of a wireless-link chip in a network switch. Its specification asks for at least 12 dB of gain at 60 GHz with the gain peak between 58 and 64 GHz, at every corner and after layout. Its matching networks are sized on a netlist in which every interconnect of the core is a lossy line of its own metal, width and length, written as an RLGC ladder by lines/routes.py. Route capacitance therefore enters only through those lines, and the gain peak and input match are meant to hold once the core is drawn.

```
            lna_stage1                                  lna_stage2
 inp -Cin-[Lb]-+--B Q1 C---E Q2 C--+-[Lc1]- vdd   +-Cm-+--B Q3 C---E Q4 C--+-[Lc2]- vdd
               |    E        B     |              |    |    E        B     |
              Rb1 ==Le==    vcas   +--------------+   Rb2  vss      vcas   +==line==+-Cout- outp
               |    |                                  |                           |
              vb1  vss                                vb2                         Cs - vss

 The n side is the mirror image. lna_bias makes vb1, vb2 and vcas; trim0 and trim1 set its current.
 [ ] is a lumped coil outside the core, == is a drawn line of the core.
```

## Results

The figures below come from the CI run (`.ci/run` on a clean clone, which runs `signoff run signoff/seriesmatchlna.toml` through `make signoff`) on commit c710835, whose circuits and benches this revision keeps. `make signoff` leaves its table in build/signoff/seriesmatchlna/spec/table.md. Every transistor figure is extracted: the three drawn leaves (lna_stage1, lna_stage2, lna_bias) are simulated from their extracted netlists, joined by the lines that `make lines` reads back from the drawn core lna_core (build/gds/lna_core.gds). Each stage leaf carries its share of the core's ground plane, every via stack is sized from the cuts drawn at its end, every line ends at the edges of its pads, and the p and n lines that run side by side are coupled. The model rows compare the real-number model, fitted at each corner in the same run, with those extracted netlists. The datasheet (doc/datasheet.rst) gives every row with its source.

| row | figure | limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| function_typical | tone gain, 8 mismatch samples (dB), extracted | at least 12 | 18.37 to 19.36 | | | |
| function | tone gain (dB), extracted | at least 12 | 18.80 | 13.69 | 15.82 | 22.08 |
| sdd21 | Sdd21 at 60 GHz (dB), extracted | at least 12 | 18.81 | 13.71 | 15.85 | 22.07 |
| peak_frequency | Sdd21 peak (GHz), extracted | 58 to 64 | 60.95 | 59.34 | 60.42 | 62.23 |
| sdd11 | worst Sdd11, 57 to 64 GHz (dB), extracted | at most -8 | -10.16 | -10.51 | -9.78 | -9.51 |
| sdd11_stretch | as above, stretch (dB), extracted | at most -12 | *-10.16* | *-10.51* | *-9.78* | *-9.51* |
| k_differential | least K, differential, extracted | above 1 | 437.5 | 499.6 | 395.9 | 433.2 |
| delta_differential | largest abs(delta), differential, extracted | below 1 | 0.958 | 0.953 | 0.960 | 0.959 |
| k_common | least K, common mode, extracted | above 1 | 29.2 | 27.7 | 34.6 | 28.8 |
| delta_common | largest abs(delta), common mode, extracted | below 1 | 0.968 | 0.961 | 0.969 | 0.971 |
| noise_figure | NF at 60 GHz (dB), extracted | at most 6.0 | 4.63 | **6.56** | 5.02 | 3.31 |
| noise_figure_stretch | as above, stretch (dB), extracted | at most 5.0 | 4.63 | *6.56* | *5.02* | 3.31 |
| input_p1db | input 1 dB compression, 40 cycles (dBm), extracted | at least -24 | -18.92 | | | |
| power | supply power (mW), extracted | at most 54 | 48.67 | | | |
| vce_max | largest HBT Vce at 1.98 V, -20 C / 85 C (V), extracted | at most 1.5 | 1.306 / 1.236 | 1.271 / 1.203 | 1.271 / 1.203 | 1.341 / 1.269 |
| bias_loop_stability | least phase margin (degrees), extracted | at least 45 | 69.5 | 82.2 | 72.4 | 65.6 |
| startup | supply current, the lower of the ramp-and-kick and static-supply copies (mA), extracted | at least 8 | 27.02 | 27.91 | 19.75 | 25.67 |
| model_gain | model gain minus Sdd21 (dB), model against extracted | -1 to 1 | -0.003 | 0.008 | -0.001 | -0.004 |
| model_gain_floor | model gain at 60 GHz (dB), model, project | at least 12 | 18.81 | 13.72 | 15.85 | 22.06 |
| lv_stress | largest LV MOS voltage at 1.98 V, -20 C / 85 C (V), extracted, project | at most 1.32 | 1.191 / 1.303 | 1.188 / 1.298 | 1.188 / 1.298 | 1.193 / 1.305 |
| vce_peak | largest RF HBT Vce up to the 1 dB point, 1.98 V (V), extracted, project | at most 1.5 | 1.105 | | | 1.184 |
| sdd22 | worst Sdd22, 57 to 64 GHz (dB), extracted, project | at most -10 | -14.54 | -11.88 | -12.25 | -11.93 |
| stage1_side_current | DC current of each Lc1 coil (mA), extracted, project | 2.7 to 3.3 | 2.99 | | | |
| stage_density_ratio | current an emitter, stage 2 over stage 1, extracted, project | 0.9 to 1.1 | 1.067 | | | |
| stage1_current_spread | stage-1 current, sigma over mean of 8 samples, extracted, project | at most 0.06 | 0.043 | | | |
| stage2_current_spread | stage-2 current, sigma over mean of 8 samples, extracted, project | at most 0.06 | 0.047 | | | |
| sdd21_mismatch | Sdd21 at 60 GHz, 8 samples (dB), extracted, project | at least 12 | 18.38 to 19.38 | | | |
| peak_frequency_mismatch | Sdd21 peak, 8 samples (GHz), extracted, project | 58 to 64 | 60.56 to 61.45 | | | |
| sdd11_mismatch | worst Sdd11, 8 samples (dB), extracted, project | at most -8 | -10.36 to -9.77 | | | |

The noise figure at slow_hot misses its row: 6.56 dB against 6.0 dB (bold). It stands in signoff/pending, so the run ends in SIGNOFF OPEN, not SIGNOFF PASS, and this revision is not signed off. Every other binding row holds at every corner. Stage 1 runs at 3 mA a side on four one-emitter Q1 instances, which gave a lower noise figure at that current than 8 or 12 emitters, and stage 2 at 4 mA a side at the same current density. Closing the noise figure needs a further change in the circuit (design notes, Operating point at 3 and 4 mA a side). Italic figures miss a stretch row, which gates nothing. An empty cell is a corner that the row does not judge. The slow_hot and slow_cold cells of the 1.98 V rows are the same circuit, because the row sets both supply and temperature.

Each drawn leaf also passes DRC, LVS and its own block row in its own configuration (signoff/lna_stage1.toml, signoff/lna_stage2.toml, signoff/lna_bias.toml). lna_core passes DRC, LVS with its routes as wires and its core_current row (signoff/lna_core.toml), and the same core without its route paths passes DRC, LVS with each route's end nets apart and its edge_isolation and core_area rows (signoff/lna_core_open.toml). The planted faults tests/faults/startup_dead.patch, tests/faults/lc1_value_slip.patch (Lc1 at 1.6 pH in place of 16 pH, caught through the model's own gain), tests/faults/stage1_pin_swap.patch and tests/faults/le_stack_on_ground.patch are each caught.

![Sdd21 and Sdd11 at the four corners](doc/plots/sparams_corners.png)

![The drawn lna_core: stage 1 and stage 2 on the axis at the top, lna_bias below](doc/plots/lna_core.png)

What was not run or is not met: the noise figure at slow_hot (above). `make capacitance` puts 5 of the 20 RF nets of leaves and lines within 5 % of Magic's extraction of the whole core, because a few routes cross other nets' metal, which a line over the ground plane does not see (capacitance_match in signoff/pending, doc/capacitance.rst). The 35.7 um vtank strap inside lna_stage2 is over the 5 um rule for RF wiring inside a leaf (leaf_rf_wire). The settled compression run (`make p1db-settled`, 400 cycles) gave -19.19 dBm against -18.92 dBm at 40 cycles on commit c710835. The trim codes other than 00 were measured for supply current, Sdd21, peak and noise figure only, and at slow_hot every code misses the noise figure in a stretch row, as code 00 misses its binding one (datasheet, Trim codes). Every bench ties the chip's ground to the ports' reference, and on a real ground return the common mode fails: with 10 pH between them its least Rollett K falls to 0.78 at fast_cold, and with 20 pH it is below 1 at every corner (a copy of the sp bench with an inductor from the chip's vss to the ports' reference, on commit c710835, ground_return in signoff/pending). The dc and startup benches are checked by reading their logs, except the dc bench's side currents and density ratio, which tests/test_benches.py runs on a circuit with known currents.

## Getting started

You need ngspice, signoff and make on your path, Python 3 with venv, and `PDK_ROOT` pointing at the kits (IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`). Each of the two commands below sets up everything else it needs, including a Python environment in `.venv` with the packages of requirements.txt.

Run the sign-off (the main job):

    make signoff

Run the tests:

    make test

`signoff` is the project's sign-off command and a tool that this project needs. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending. While you work on one bench, run it at one corner:

    make all
    signoff sim signoff/seriesmatchlna.toml sp --corner typical

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | input | RF input, 100 ohms differential, DC-blocked inside |
| outp, outn | output | RF output, 100 ohms differential, DC-blocked inside |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and RF ground |
| trim0, trim1 | input | static CMOS bias trim, code 00 is nominal |

## Repository

| path | contents |
|---|---|
| spice/ | one block a file: lna_stage1, lna_stage2, lna_bias (the leaves), coil, the top seriesmatchlna, and the LVS schematics of the core (lna_core, lna_core_open) |
| routes/estimated.csv | the route table that lna_core is drawn from: name, side of the stage cut, nets at both ends, layer, width and length |
| lines/ | the line generator, which reads the routes back from the drawn core (or from the route table) and writes build/lna_routes.sp with the kit's ITF stack |
| layout/ | one KLayout script a block, which `make layout` runs into build/gds |
| benches/ | ngspice benches (sp, noise, tone, p1db, dc, loop, startup, trim, and one block bench a drawn cell), the post scripts sparams.py and p1db.py, and the model bench model.py |
| model/ | the real-number model seriesmatchlna.sv, its fitter fit.py, its self-checking bench, its measuring and records benches, and the parameters fitted at typical |
| signoff/ | the locked limits, the configurations of the amplifier and of each drawn cell, and the list of open items |
| records/ | the runs outside CI: `make crossings`, `make p1db-settled`, `make technique` and `make capacitance` |
| tests/ | pytest tests, with their own inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet (with its generated tables and their generator), design review table, design notes, crossings and plots (doc/plots, with their generators) |
