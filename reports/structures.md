# Shuttle structures

This report was written by `bin/broscil flows/main.tcl -refine`, run at commit 285442b on 2026-12-21 on 8 cores; drawing, DRC and extraction took 0.4 minutes. Every figure below comes from that run.

| Step | Tool | Result |
|---|---|---|
| drawing | KLayout 0.30.12 (klayout.db), layout/structures.py | 27 structures, one cell each; structure 0 has no wire |
| DRC | the kit's deck, run_drc.py --no_density --density_thr=1, 592 rules run | no violation |
| resistance | KLayout pex, RNetExtractor, polygon ports across the lead, cuts along the path | sheet resistance from the kit's ITF |
| capacitance, of record | Magic 8.3.629 with the kit's extraction rules but for the sidewall rules of Metal1 to Metal3, fitted to Broscil's 2-D solution (reports/closed-form.md), `extract all`, `ext2spice cthresh 0` | coupling to grounded neighbours and planes counted as ground; every SPEF and later step reads it |
| capacitance, kit's rules | the same Magic run with the kit's technology unchanged | a comparison column, read by no later step |
| SPEF | Broscil's writer, read back by its reader and by OpenSTA | every file read with no warning |

Density (and the slit density that the kit's density deck checks) is a chip rule met by fill; it was not checked here. R/Rd is the wire's resistance from driver pin to load pin over the resistance of sg13g2_inv_1 at typ_1p20V_25C, 3566 ohm: the slope of its delay with load over the last load interval at the first slew of Broscil's own Liberty, over ln 2, averaged over the rising and falling output. The Elmore delay is from driver pin to load pin on the full RC.

| No. | Family | Layer | Geometry | Sections | R (ohm) | C (fF) | C, kit's rules (fF) | kit's over record | Elmore (ps) | R/Rd | DRC |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | none | - | no wire | 0 | 0.00 | 0.00 | 0.00 | - | 0.000 | 0.0000 | nothing drawn |
| 1 | serpentine | Metal1 | 0.16 um wide, 31 runs of 150 um, folds 2 um apart | 50 | 3244.99 | 259.91 | 259.91 | -0.0 % | 421.703 | 0.9101 | clean |
| 2 | serpentine | Metal1 | 0.32 um wide, 14 runs of 150 um, folds 2 um apart | 45 | 734.26 | 132.50 | 132.50 | +0.0 % | 48.645 | 0.2059 | clean |
| 3 | serpentine | Metal2 | 0.2 um wide, 32 runs of 150 um, folds 2 um apart | 52 | 2147.77 | 163.49 | 163.49 | -0.0 % | 175.569 | 0.6023 | clean |
| 4 | serpentine | Metal2 | 0.4 um wide, 11 runs of 150 um, folds 2 um apart | 53 | 373.91 | 67.15 | 67.15 | +0.0 % | 12.555 | 0.1049 | clean |
| 5 | serpentine | Metal3 | 0.2 um wide, 19 runs of 150 um, folds 2 um apart | 46 | 1282.78 | 68.21 | 68.21 | -0.0 % | 43.746 | 0.3598 | clean |
| 6 | serpentine | Metal3 | 0.4 um wide, 6 runs of 135 um, folds 2 um apart | 52 | 191.39 | 26.40 | 26.40 | -0.0 % | 2.526 | 0.0537 | clean |
| 7 | coupled | Metal1 | 0.16 um wide, 12 runs of 150 um, ground lines 0.18 um away | 55 | 1248.22 | 434.98 | 820.01 | +88.5 % | 271.472 | 0.3501 | clean |
| 8 | coupled | Metal1 | 0.16 um wide, 16 runs of 150 um, ground lines 0.36 um away | 45 | 1665.89 | 384.23 | 490.80 | +27.7 % | 320.041 | 0.4672 | clean |
| 9 | coupled | Metal1 | 0.16 um wide, 20 runs of 150 um, ground lines 0.72 um away | 56 | 2090.24 | 330.45 | 348.16 | +5.4 % | 345.355 | 0.5862 | clean |
| 10 | coupled | Metal2 | 0.2 um wide, 14 runs of 150 um, ground lines 0.21 um away | 45 | 935.96 | 496.50 | 974.89 | +96.4 % | 232.353 | 0.2625 | clean |
| 11 | coupled | Metal2 | 0.2 um wide, 16 runs of 150 um, ground lines 0.42 um away | 45 | 1071.29 | 376.83 | 532.31 | +41.3 % | 201.848 | 0.3004 | clean |
| 12 | coupled | Metal2 | 0.2 um wide, 20 runs of 150 um, ground lines 0.84 um away | 56 | 1344.16 | 307.09 | 357.54 | +16.4 % | 206.390 | 0.3770 | clean |
| 13 | coupled | Metal3 | 0.2 um wide, 8 runs of 150 um, ground lines 0.21 um away | 53 | 542.80 | 277.73 | 539.86 | +94.4 % | 75.376 | 0.1522 | clean |
| 14 | coupled | Metal3 | 0.2 um wide, 12 runs of 150 um, ground lines 0.42 um away | 55 | 809.94 | 279.95 | 371.04 | +32.5 % | 113.373 | 0.2271 | clean |
| 15 | coupled | Metal3 | 0.2 um wide, 16 runs of 150 um, ground lines 0.84 um away | 45 | 1081.33 | 237.83 | 253.80 | +6.7 % | 128.585 | 0.3033 | clean |
| 16 | comb | Metal1 | 60 fingers of 24 um, 0.16 um wide and 1.8 um apart, over the substrate | 124 | 86.53 | 85.04 | 85.04 | +0.0 % | 3.679 | 0.0243 | clean |
| 17 | comb | Metal1 | 90 fingers of 24 um, 0.16 um wide and 1.8 um apart, over the substrate | 92 | 126.36 | 126.72 | 126.72 | -0.0 % | 8.006 | 0.0354 | clean |
| 18 | comb | Metal2 | 80 fingers of 24 um, 0.2 um wide and 2.1 um apart, over the substrate | 82 | 88.13 | 77.96 | 77.96 | -0.0 % | 3.436 | 0.0247 | clean |
| 19 | comb | Metal2 | 80 fingers of 24 um, 0.2 um wide and 2.1 um apart, over a Metal1 plane | 82 | 88.13 | 200.41 | 200.41 | -0.0 % | 8.832 | 0.0247 | clean |
| 20 | comb | Metal3 | 80 fingers of 24 um, 0.2 um wide and 2.1 um apart, over a Metal2 plane | 82 | 92.63 | 201.36 | 201.36 | -0.0 % | 9.326 | 0.0260 | clean |
| 21 | comb | Metal3 | 80 fingers of 24 um, 0.2 um wide and 2.1 um apart, over the substrate | 82 | 92.63 | 54.57 | 54.57 | -0.0 % | 2.527 | 0.0260 | clean |
| 22 | plate | Metal1 | 1 tile of 25 um square, over the substrate | 12 | 7.17 | 26.69 | 26.69 | +0.0 % | 0.096 | 0.0020 | clean |
| 23 | plate | Metal1 | 3 tiles of 25 um square, over the substrate | 13 | 10.53 | 77.14 | 77.14 | +0.0 % | 0.406 | 0.0030 | clean |
| 24 | plate | Metal2 | 3 tiles of 25 um square, over a Metal1 plane | 13 | 10.89 | 143.39 | 143.39 | -0.0 % | 0.781 | 0.0031 | clean |
| 25 | plate | Metal2 | 2 tiles of 25 um square, over the substrate | 13 | 9.78 | 29.81 | 29.81 | +0.0 % | 0.146 | 0.0027 | clean |
| 26 | plate | Metal3 | 4 tiles of 25 um square, over the substrate | 12 | 16.50 | 40.67 | 40.67 | +0.0 % | 0.336 | 0.0046 | clean |
| 27 | plate | Metal3 | 3 tiles of 25 um square, over a Metal2 plane | 13 | 15.39 | 143.87 | 143.87 | +0.0 % | 1.107 | 0.0043 | clean |

## Sizing and rank

| Figure | Value | Bound |
|---|---|---|
| lowest R/Rd of a line, comb or serpentine | 0.0243 | at least 0.02, at most 0.05 so the set spans the range |
| highest R/Rd | 0.9101 | at most 1, at least 0.5 |
| largest C | 496.5 fF | at most 1500 fF |
| odd design matrix of squares per layer, on the serpentines and coupled lines: rows, columns with the intercept | 8, 4 | full rank, every term in two odd and two even rows |
| its condition number, columns scaled to unit length | 5.95 | at most 1e6 |
| odd design matrix of same-layer, layer-below and substrate area over distance, on every structure: rows, columns with the intercept | 14, 4 | full rank, every term in two odd and two even rows |
| its condition number, columns scaled to unit length | 3.75 | at most 1e6 |

Plates sit below the resistance range on purpose: they are the capacitance references, and their resistance (leads, straps and spreading) is never used. Every pin is on Metal1, as a cell's pin is: the 18 structures on Metal2 and Metal3 end at each pin in a via stack, a 2 by 2 array of Via1 (and of Via2 on Metal3) in 0.7 um pads, whose resistance is in R. The kit's ITF has no temperature coefficient, so these resistances hold at every corner.

OpenSTA reads each SPEF with the committed Liberty of typ_1p20V_25C, whose index ranges come from these structures (reports/library-typ_1p20V_25C.md); tests/library/ranges.test checks that every wire and input a ring stage drives, and every far-end slew, lies inside the tables of its cell at each corner.
