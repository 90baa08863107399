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

The figures below come from a run of `signoff run signoff/seriesmatchlna.toml` on commit 813afe3, whose circuits and benches this revision keeps (`make signoff` runs it and leaves its table in build/signoff/seriesmatchlna/spec/table.md). Every transistor figure is extracted: the three leaves (lna_stage1, lna_stage2, lna_bias) are drawn and simulated from their extracted netlists, with the lines of routes/estimated.csv between them. The core top cell lna_core is drawn and passes DRC and both LVS runs, but no row uses the lines of its drawn routes yet. The model rows compare the real-number model, fitted at each corner in the same run, with those extracted leaves. The datasheet (doc/datasheet.rst) gives every row with its source, the trim codes, the model and the plots from the same run.

| row | figure | limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| function_typical | tone gain, 8 mismatch samples (dB) | at least 12 | 20.17 to 21.22 | | | |
| function | tone gain (dB) | at least 12 | 20.89 | 15.65 | 17.70 | 24.08 |
| sdd21 | Sdd21 at 60 GHz (dB) | at least 12 | 20.92 | 15.67 | 17.73 | 24.08 |
| peak_frequency | Sdd21 peak (GHz) | 58 to 64 | 60.31 | 58.20 | 59.25 | 62.21 |
| sdd11 | worst Sdd11, 57 to 64 GHz (dB) | at most -8 | -9.71 | -9.74 | -9.31 | -9.24 |
| sdd11_stretch | as above, stretch (dB) | at most -12 | *-9.71* | *-9.74* | *-9.31* | *-9.24* |
| k_differential | least K, differential | above 1 | 145.3 | 182.0 | 152.2 | 129.5 |
| delta_differential | largest abs(delta), differential | below 1 | 0.958 | 0.950 | 0.960 | 0.961 |
| k_common | least K, common mode | above 1 | 13.3 | 13.4 | 15.2 | 12.2 |
| delta_common | largest abs(delta), common mode | below 1 | 0.969 | 0.958 | 0.970 | 0.974 |
| noise_figure | NF at 60 GHz (dB) | at most 6.0 | 4.06 | 5.92 | 4.41 | 2.81 |
| noise_figure_stretch | as above, stretch (dB) | at most 5.0 | 4.06 | *5.92* | 4.41 | 2.81 |
| input_p1db | input 1 dB compression, 40 cycles (dBm) | at least -24 | -18.81 | | | |
| power | supply power (mW) | at most 54 | 47.35 | | | |
| vce_max | largest HBT Vce at 1.98 V, -20 C / 85 C (V) | at most 1.5 | 1.306 / 1.236 | 1.271 / 1.203 | 1.271 / 1.203 | 1.341 / 1.269 |
| bias_loop_stability | least phase margin (degrees) | at least 45 | 68.1 | 74.9 | 69.7 | 64.4 |
| startup | supply current, the lower of the ramp-and-kick and static-supply copies (mA) | at least 8 | 26.26 | 27.19 | 19.25 | 25.05 |
| model_gain | model gain minus Sdd21 (dB), model | -1 to 1 | -0.002 | 0.003 | -0.005 | 0.005 |
| model_gain_floor | model gain at 60 GHz (dB), model, project | at least 12 | 20.92 | 15.68 | 17.73 | 24.09 |
| lv_stress | largest LV MOS voltage at 1.98 V, -20 C / 85 C (V), project | at most 1.32 | 1.191 / 1.303 | 1.188 / 1.298 | 1.188 / 1.298 | 1.193 / 1.305 |
| vce_peak | largest RF HBT Vce up to the 1 dB point, 1.98 V (V), project | at most 1.5 | 1.165 | | | 1.250 |
| sdd22 | worst Sdd22, 57 to 64 GHz (dB), project | at most -10 | -13.71 | -11.26 | -11.46 | -10.72 |
| stage1_current_spread | stage-1 current, sigma over mean of 8 samples, project | at most 0.06 | 0.037 | | | |
| stage2_current_spread | stage-2 current, sigma over mean of 8 samples, project | at most 0.06 | 0.044 | | | |
| sdd21_mismatch | Sdd21 at 60 GHz, 8 samples (dB), project | at least 12 | 20.19 to 21.25 | | | |
| peak_frequency_mismatch | Sdd21 peak, 8 samples (GHz), project | 58 to 64 | 60.09 to 60.83 | | | |
| sdd11_mismatch | worst Sdd11, 8 samples (dB), project | at most -8 | -9.75 to -9.61 | | | |

Every binding row holds. Italic figures miss a stretch row, which gates nothing. An empty cell is a corner that the row does not judge. The slow_hot and slow_cold cells of the 1.98 V rows are the same circuit, because the row sets both supply and temperature. Each drawn leaf also passes DRC, LVS and its own block row in its own configuration (signoff/lna_stage1.toml, signoff/lna_stage2.toml, signoff/lna_bias.toml). lna_core passes DRC, LVS with its routes as wires and its core_current row (signoff/lna_core.toml), and the same core without its route paths passes DRC, LVS with each route's end nets apart and its edge_isolation and core_area rows (signoff/lna_core_open.toml). The planted faults tests/faults/startup_dead.patch, tests/faults/lc1_value_slip.patch (caught through the model's own gain), tests/faults/stage1_pin_swap.patch and tests/faults/le_stack_on_ground.patch are each caught. The settled compression run (`make p1db-settled`, 400 cycles) gave -19.24 dBm against -18.81 dBm at 40 cycles on the leaves of commit e494ae5, which this revision keeps (see the design notes).

![Sdd21 and Sdd11 at the four corners](doc/plots/sparams_corners.png)

![The drawn lna_core: stage 1 and stage 2 on the axis at the top, lna_bias below](doc/plots/lna_core.png)

What was not run: no row uses the lines of the drawn lna_core. Three attempts to close the rows on those lines are recorded in the design notes. In the best, with the coils resized to 100, 12 and 46 pH, every sp row holds at every corner, but the noise figure at slow_hot is 6.57 dB against 6.0 dB, so the rows stay on the estimated lines and drawn_lines stands in signoff/pending. The 35.7 um vtank strap inside lna_stage2 is over the 5 um rule for RF wiring inside a leaf (leaf_rf_wire). The trim codes other than 00 were measured for supply current, Sdd21, peak and noise figure only (datasheet, Trim codes). The dc and startup benches are checked by reading their logs, not by unit tests on circuits with known answers.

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
| routes/estimated.csv | the route table: name, side of the stage cut, nets at both ends, layer, width and length |
| lines/ | the line generator, which writes build/lna_routes.sp from the route table (or from a drawn core) and the kit's ITF stack |
| layout/ | one KLayout script a block, which `make layout` runs into build/gds |
| benches/ | ngspice benches (sp, noise, tone, p1db, dc, loop, startup, trim, and one block bench a drawn cell), the post scripts sparams.py and p1db.py, and the model bench model.py |
| model/ | the real-number model seriesmatchlna.sv, its fitter fit.py, its self-checking bench, its measuring and records benches, and the parameters fitted at typical |
| signoff/ | the locked limits, the configurations of the amplifier and of each drawn cell, and the list of open items |
| records/ | configurations of the runs outside CI: `make crossings`, `make p1db-settled` and `make technique` |
| tests/ | pytest tests, with their own inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet (with its generated tables and their generator), design review table, design notes, crossings and plots (doc/plots, with their generators) |
