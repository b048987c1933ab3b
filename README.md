# Broscil

Broscil characterises ring oscillators whose stages are loaded with deliberate wires on IHP SG13G2. It is a Tcl command set in the style of production characterisers: you write a run script of `set_var`, `set_operating_condition`, `define_template`, `define_cell`, `char_library` and `write_library`, and Broscil turns the kit's cells into Liberty from its own ngspice runs. Every related pin is driven by the driver waveform, a gate's output edge measured from the six ring cells and scaled so that its 20 to 80 % time is the index slew; the Liberty declares it as `normalized_driver_waveform`, and signoff simulates the same shape. Each cell is characterised at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C on index ranges that hold every load and slew the shuttle's rings put on it, found by `shuttle_ranges` from chains of the structures' full RC; an arc with several side states is written as one `when` arc per state and a default arc of per-table maxima. Each transient is a deck from a template in decks/library/, run in its own job folder; a thin job pool keys every job by a hash of its inputs, so a rerun reuses finished jobs. The cells are the very netlists that `signoff` simulates: Magic's C-only extraction, written by `signoff extract`.

The shuttle's wire structures come next: `define_structure` in structures/shuttle.tcl describes 27 structures and the reference, `write_structures` draws them with KLayout, `check_structures` runs the kit's DRC deck, `fit_sidewall_rules` fits Magic's sidewall rules of Metal1 to Metal3 to Broscil's own 2-D Laplace solution of the shuttle's coupled cross-section at spacings the shuttle does not draw, `write_magic_tech` writes the kit's Magic technology with only those lines replaced, `extract_structures` takes resistance from KLayout's pex module and capacitance from Magic with those fitted rules (the extraction of record) and again with the kit's rules (a comparison column), and writes one SPEF a structure from the extraction of record that OpenSTA reads, and `check_closed_form` compares each structure's R and C with closed forms from the kit's ITF stack and with Broscil's own 2-D Laplace solution of the wire's cross-section. `reduce_nets` then reduces each net to its moments, an O'Brien and Savarino pi model, Elmore delays and an effective capacitance for its driver from Broscil's own Liberty, and `write_reduced_spef` writes the pi in a reduced SPEF, near capacitor first, with a companion file that gives OpenSTA the falling edge's pi (sta/reduced_spef.tcl reads both); OpenSTA's Ceff on the reduced SPEF is checked against the full SPEF's, and every Ceff is played back in ngspice against the full RC.

`simulate_rings` then runs the shuttle: an 11-stage ring of each cell (sg13g2_nand2_2 as the enable stage, ten stages of the cell) on every structure at the three corners, every stage driving one copy of the structure's full RC from the SPEF of record, its pi model or its lumped C, each stage on its own supply. From a deck in decks/rings/ it takes f from whole measured periods, IA from the supplies' charge over them, IQ from an operating point with the enable low, and every stage's delays and slews; the window and step come from an estimate of the period from Broscil's Liberty, and the transient stops once its count of periods has run. `predict_ring` predicts the 51-stage ring from the 11 measured stages and the middle one, and a direct 51-stage ring of each cell checks it.

This step covers the driver waveform, the six ring cells (sg13g2_inv_1, sg13g2_nand2_2, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1 and sg13g2_buf_4) at the three first corners, the chain test, the structures, their extraction of record with fitted sidewall rules, their closed-form check, their reduction and the rings. Every other part of the mission (the other three corners, the timing proof, the logic interconnect device method and the statistics) stands on signoff/pending as not built yet, and so does every structure whose extraction misses its closed-form or 2-D reference.

## Commands

| What | Command |
|---|---|
| Main job: extract the structures, find the shuttle's ranges, refine the grids, write the libraries, sign off, check the structures against closed forms, reduce their nets, simulate the rings, and report | `bin/broscil flows/main.tcl -refine` |
| Tests | `tclsh tests/all.tcl` |

The main job runs flows/structures.tcl (the SPEF only), flows/library.tcl, flows/structures.tcl again with its reports, flows/reduction.tcl and flows/rings.tcl. It writes liberty/waveform.tcl and signoff/waveform.toml (the driver waveform), and for each corner liberty/ranges/CORNER.tcl (the shuttle's wires and slews), liberty/grids/CORNER.tcl (the refined index lists), liberty/broscil_CORNER.lib (all six cells) and liberty/broscil_sample_CORNER.lib (CI's sample), then build/lib/, reports/waveform.md, reports/library-CORNER.md, reports/structures.md, reports/closed-form.md, reports/reduction.md and reports/rings.md, and tests/cases/rings_sample.csv (CI's ring figures). Commit liberty/, signoff/waveform.toml, reports/ and tests/cases/rings_sample.csv after a main job. CI (`.ci/run`) runs `bin/broscil flows/main.tcl` without `-refine`: it measures the driver waveform again and stops when it differs from the committed one, rebuilds each corner's sample on exactly the committed grids (`[[rebuilt]]` compares it with the committed sample), draws, checks and extracts every structure and checks each against its closed form and 2-D solution, reduces every net and checks the reduction against OpenSTA and ngspice, simulates the rings of sg13g2_inv_1 and sg13g2_buf_4 at typ_1p20V_25C on structures 16, 11 and 1 and the direct 51-stage ring of sg13g2_inv_1, then runs the tests, `signoff run signoff/broscil.toml`, and prints signoff/pending; it fails when a chain of the chain test is more than 10 % off ngspice on a whole path (15 % through a net of eight or more inputs, design review PC-3), when a closed-form miss is not listed there with its error, when OpenSTA's Ceff on a reduced SPEF is more than 1 % off the full SPEF's or a played-back Ceff misses 5 % or 2 ps, when a ring figure is more than 0.1 % off tests/cases/rings_sample.csv, a ring's slew or load lies outside its cell's tables, its IQ is more than 1 % off the Liberty's leakage or the 51-stage prediction more than 1 % off the direct run, or when a row there names an accuracy check.

## Folders

The package in lib/broscil/ has a folder a stage and a file a step; decks/, flows/ and tests/ use the same stage names. `package require broscil` loads every file in the order that lib/broscil/broscil.tcl lists, and tests/common/sources.test checks that each file under lib/broscil/ is sourced exactly once.

| Folder | Holds |
|---|---|
| bin/ | `broscil`, the entry script |
| lib/broscil/common/ | the parts every stage uses: arguments and messages, the package's file check, ngspice log reading, the job pool, run stamps and signoff runs, the pending list |
| lib/broscil/cells/ | the kit and its ITF stack, the cells and their arcs, the cell netlists, SPICE lines of cells and RC nets |
| lib/broscil/library/ | the characteriser and Liberty: deck filling, tables, the driver waveform, characterisation, Liberty writing and reading, the shuttle's ranges, the chain test, the library report |
| lib/broscil/structures/ | the wires: the structure table and drawing, extraction, SPEF, the 2-D solver, the closed-form check and its report, the sidewall fit, the structure report |
| lib/broscil/reduction/ | the reduction: moments and pi model, Ceff, the reduced SPEF and OpenSTA's delay calculation, the playback, the checks and report |
| lib/broscil/rings/ | the rings: decks, simulation and prediction, the ring table and CI's sample, the report |
| decks/ | SPICE deck templates: library/, reduction/, rings/ |
| flows/ | run scripts: cells.tcl, library.tcl, structures.tcl, reduction.tcl, rings.tcl, main.tcl running them in order, pending.tcl |
| layout/, sta/ | KLayout and Magic scripts; OpenSTA scripts |
| structures/ | the shuttle's structure table |
| liberty/, reports/ | committed Liberty, grids and ranges; committed reports, each naming the run that made it |
| signoff/ | broscil.toml, the locked broscil.limits.toml, waveform.toml, pending |
| tests/ | tcltest files in common/, cells/, library/, structures/, reduction/, rings/; cases/ written by the project, faults/ planted patches |
| doc/ | the user guide and the design review |

## Tools

| Tool | Used for |
|---|---|
| tclsh 8.6 with tcllib (Debian's tcl and tcllib) | Broscil itself and its tests |
| ngspice 45 | every simulation |
| the IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2 | models, cell SPICE, LEF and GDS, the ITF stack, Magic's extraction rules, the KLayout DRC deck |
| Magic | cell extraction through `signoff extract`; structure capacitance with the fitted and with the kit's rules |
| KLayout 0.30, through the Python in $PYTHON_EXE (klayout.db, klayout.pex) | drawing the structures, their resistance, the kit's DRC deck |
| OpenSTA (`sta`) | reading every SPEF with the Liberty; `report_dcalc` on the full and the reduced SPEF; the chain test |
| Yosys | the mapping test |
| `signoff` | the project's sign-off |

`signoff run signoff/broscil.toml` judges the committed libraries of all six cells at all three corners against fresh ngspice runs and the kit's tables, and plants the project's faults, which tests/reduction/reduction.test must catch: tests/faults/swapped_pi.patch swaps the pi's near and far capacitors in the reduced SPEF, and tests/faults/elmore_in_ps.patch writes its Elmore delays in ps under a ns time unit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands on signoff/pending.

## Results

reports/waveform.md gives the measured output edges, the chosen driver waveform and its scatter, the pin capacitance, the chains with the straight-ramp and the driver-waveform Liberty, and the kit median before and after; reports/library-CORNER.md gives each corner's ranges against the kit's max_capacitance, the grids, the step halving, the verdict, the kit median error and the ngspice run count of the last main job; reports/structures.md gives every structure's geometry, sections, R, C of record and C with the kit's rules, Elmore delay, resistance ratio for sg13g2_inv_1 and DRC result; reports/closed-form.md gives each structure's extracted R and C beside its closed form and 2-D solution, the kit's rules' C beside it, the errors per family, the sidewall fit per layer, Magic's rules against the ITF, and the misses; reports/reduction.md gives each structure's moments, pi model, Elmore delay, Ceff for sg13g2_inv_1 and shielding ratio, OpenSTA's Ceff on the full and the reduced SPEF, and the ngspice playback. reports/rings.md gives, per cell and corner, the rings' f, IA and IQ, IQ against the Liberty's leakage, the period against its estimate and the worst pi and lumped errors; the 51-stage prediction against its direct run; the step and section halving; the in-table check; text histograms of the pi and lumped loads' errors against the full RC; the wire-to-driver resistance ratio of every structure, cell and corner; and every ring's f and IA. doc/guide.rst gives CI's minutes on 2 cores.

More: doc/guide.rst (user guide), doc/design_review.rst (the project's review table).
