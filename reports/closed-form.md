# Closed-form check of the extraction

This report was written by `bin/broscil flows/main.tcl -refine`, run at commit 285442b on 2026-12-21 on 8 cores; the check took 2.0 minutes. It compares each structure's extracted R (KLayout pex) and C (Magic with Broscil's fitted sidewall rules, the extraction of record) with values computed from the kit's typical ITF stack, and sets the C of Magic with the kit's own rules beside it as a comparison that is not judged. Every figure below comes from that run.

| Figure | Reference | Limit |
|---|---|---|
| R of serpentines, coupled lines and comb spines | sheet resistance times centre-line squares, a square corner at 0.56 squares, a comb finger's root at its 2-D junction squares, plus the via arrays at the ITF's RPV | 2 % |
| R of plates | not compared: spreading resistance of the tiles, and the net is a lumped C (design review DR-9) | none |
| C of coupled lines | Broscil's 2-D Laplace solution of the ITF cross-section (design review DR-6) | 10 % |
| C of the other families | the closed form where every part's formula is inside its range, else the 2-D solution | 10 % |

0 of the 27 structures lie wholly inside a formula's range (Sakurai and Tamaru's as usually quoted; the papers were not read here). Serpentines and combs have neighbours of their own net, which no formula holds; a plate's edges have no formula inside a range, and its tiles face each other across the straps' gaps; Yuan and Trick's range was not read here, so their values are never inside. Where no closed form is inside its range, it stands beside the 2-D reference without a bound, and the cross-section table below compares each formula with the 2-D solution of the same section.

A structure's C is the sum of its parts: runs, turns, leads, fingers and spines, each its drawn length times a cross-section's C per length; tiles, straps and via stacks, each a parallel plate through the ITF's dielectrics plus its edges' fringe. A tile's edge facing the next tile takes the fringe of that facing section; a strap between tiles counts its area only; a via stack counts the Metal1 pad's area and the top pad's edges, and the lead inside it is taken off. Closed forms take one homogeneous dielectric: the stack under a conductor becomes the permittivity the conductor is embedded in, at the height that keeps the parallel plate. The 2-D solution holds the whole ITF stack, the substrate at its base as ground, and symmetry walls at the section's sides; finger tips, corners and junctions, which are 3-D, are left out of both. The error is extracted over reference, less one.

## Structures

C is the extraction of record; the kit's rules' C and its error against the same reference are the comparison.

| No. | Family | Layer | R (ohm) | R closed | R error | C (fF) | C closed | closed error | C 2-D | 2-D error | C, kit's rules | its error | Reference | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | none | - | - | - | not compared: no wire | - | - | - | - | - | - | - | none | not compared |
| 1 | serpentine | Metal1 | 3244.99 | 3245.40 | -0.01 % | 259.91 | 404.06 | (-35.7 %, out of range) | 227.31 | +14.3 % | 259.91 | +14.3 % | 2-D | C miss |
| 2 | serpentine | Metal1 | 734.26 | 734.42 | -0.02 % | 132.50 | 191.81 | (-30.9 %, out of range) | 117.38 | +12.9 % | 132.50 | +12.9 % | 2-D | C miss |
| 3 | serpentine | Metal2 | 2147.77 | 2147.98 | -0.01 % | 163.49 | 405.12 | (-59.6 %, out of range) | 160.08 | +2.1 % | 163.49 | +2.1 % | 2-D | pass |
| 4 | serpentine | Metal2 | 373.91 | 373.99 | -0.02 % | 67.15 | 133.12 | (-49.6 %, out of range) | 65.92 | +1.9 % | 67.15 | +1.9 % | 2-D | pass |
| 5 | serpentine | Metal3 | 1282.78 | 1282.90 | -0.01 % | 68.21 | 233.35 | (-70.8 %, out of range) | 72.11 | -5.4 % | 68.21 | -5.4 % | 2-D | pass |
| 6 | serpentine | Metal3 | 191.39 | 191.43 | -0.02 % | 26.40 | 58.39 | (-54.8 %, out of range) | 27.06 | -2.5 % | 26.40 | -2.5 % | 2-D | pass |
| 7 | coupled | Metal1 | 1248.22 | 1248.45 | -0.02 % | 434.98 | 556.18 | (-21.8 %, out of range) | 451.54 | -3.7 % | 820.01 | +81.6 % | 2-D | pass |
| 8 | coupled | Metal1 | 1665.89 | 1666.15 | -0.02 % | 384.23 | 418.01 | (-8.1 %, out of range) | 367.56 | +4.5 % | 490.80 | +33.5 % | 2-D | pass |
| 9 | coupled | Metal1 | 2090.24 | 2090.53 | -0.01 % | 330.45 | 363.49 | (-9.1 %, out of range) | 314.39 | +5.1 % | 348.16 | +10.7 % | 2-D | pass |
| 10 | coupled | Metal2 | 935.96 | 936.06 | -0.01 % | 496.50 | 653.22 | (-24.0 %, out of range) | 527.29 | -5.8 % | 974.89 | +84.9 % | 2-D | pass |
| 11 | coupled | Metal2 | 1071.29 | 1071.39 | -0.01 % | 376.83 | 408.50 | (-7.8 %, out of range) | 365.56 | +3.1 % | 532.31 | +45.6 % | 2-D | pass |
| 12 | coupled | Metal2 | 1344.16 | 1344.29 | -0.01 % | 307.09 | 344.40 | (-10.8 %, out of range) | 306.90 | +0.1 % | 357.54 | +16.5 % | 2-D | pass |
| 13 | coupled | Metal3 | 542.80 | 542.86 | -0.01 % | 277.73 | 363.58 | (-23.6 %, out of range) | 300.25 | -7.5 % | 539.86 | +79.8 % | 2-D | pass |
| 14 | coupled | Metal3 | 809.94 | 810.02 | -0.01 % | 279.95 | 292.68 | (-4.3 %, out of range) | 271.41 | +3.1 % | 371.04 | +36.7 % | 2-D | pass |
| 15 | coupled | Metal3 | 1081.33 | 1081.44 | -0.01 % | 237.83 | 257.68 | (-7.7 %, out of range) | 239.46 | -0.7 % | 253.80 | +6.0 % | 2-D | pass |
| 16 | comb | Metal1 | 86.53 | 86.69 | -0.19 % | 85.04 | 134.06 | (-36.6 %, out of range) | 73.99 | +14.9 % | 85.04 | +14.9 % | 2-D | C miss |
| 17 | comb | Metal1 | 126.36 | 126.60 | -0.19 % | 126.72 | 200.66 | (-36.8 %, out of range) | 110.15 | +15.0 % | 126.72 | +15.0 % | 2-D | C miss |
| 18 | comb | Metal2 | 88.13 | 88.23 | -0.11 % | 77.96 | 175.62 | (-55.6 %, out of range) | 76.50 | +1.9 % | 77.96 | +1.9 % | 2-D | pass |
| 19 | comb | Metal2 | 88.13 | 88.23 | -0.11 % | 200.41 | 249.13 | (-19.6 %, out of range) | 199.84 | +0.3 % | 200.41 | +0.3 % | 2-D | pass |
| 20 | comb | Metal3 | 92.63 | 92.73 | -0.10 % | 201.36 | 242.87 | (-17.1 %, out of range) | 191.34 | +5.2 % | 201.36 | +5.2 % | 2-D | pass |
| 21 | comb | Metal3 | 92.63 | 92.73 | -0.10 % | 54.57 | 170.16 | (-67.9 %, out of range) | 57.60 | -5.3 % | 54.57 | -5.3 % | 2-D | pass |
| 22 | plate | Metal1 | 7.17 | - | not compared | 26.69 | 22.80 | (+17.0 %, out of range) | 24.69 | +8.1 % | 26.69 | +8.1 % | 2-D | pass |
| 23 | plate | Metal1 | 10.53 | - | not compared | 77.14 | 62.69 | (+23.0 %, out of range) | 68.72 | +12.3 % | 77.14 | +12.3 % | 2-D | C miss |
| 24 | plate | Metal2 | 10.89 | - | not compared | 143.39 | 148.33 | (-3.3 %, out of range) | 156.45 | -8.4 % | 143.39 | -8.4 % | 2-D | pass |
| 25 | plate | Metal2 | 9.78 | - | not compared | 29.81 | 27.14 | (+9.8 %, out of range) | 30.29 | -1.6 % | 29.81 | -1.6 % | 2-D | pass |
| 26 | plate | Metal3 | 16.50 | - | not compared | 40.67 | 37.33 | (+9.0 %, out of range) | 42.45 | -4.2 % | 40.67 | -4.2 % | 2-D | pass |
| 27 | plate | Metal3 | 15.39 | - | not compared | 143.87 | 137.95 | (+4.3 %, out of range) | 145.77 | -1.3 % | 143.87 | -1.3 % | 2-D | pass |

## Families

Median of the absolute errors, and the worst error with its structure.

| Family | Structures | R median | R worst | C reference | C median | C worst | C median, kit's rules | C worst, kit's rules |
|---|---|---|---|---|---|---|---|---|
| serpentine | 6 | 0.02 % | -0.02 % (s06) | 2-D | 3.9 % | +14.3 % (s01) | 3.9 % | +14.3 % (s01) |
| coupled | 9 | 0.01 % | -0.02 % (s07) | 2-D | 3.7 % | -7.5 % (s13) | 36.7 % | +84.9 % (s10) |
| comb | 6 | 0.11 % | -0.19 % (s17) | 2-D | 5.3 % | +15.0 % (s17) | 5.3 % | +15.0 % (s17) |
| plate | 6 | not compared | not compared | 2-D | 6.1 % | +12.3 % (s23) | 6.1 % | +12.3 % (s23) |

Errors of R against the closed form, in percent:

```
   below -50 % |                                0
  -50 to -20 % |                                0
  -20 to -10 % |                                0
   -10 to -5 % |                                0
    -5 to -2 % |                                0
     -2 to 0 % | #####################          21
      0 to 2 % |                                0
      2 to 5 % |                                0
     5 to 10 % |                                0
    10 to 20 % |                                0
    20 to 50 % |                                0
50 and above % |                                0
```

Errors of C against each structure's reference, in percent:

```
   below -50 % |                                0
  -50 to -20 % |                                0
  -20 to -10 % |                                0
   -10 to -5 % | #####                          5
    -5 to -2 % | ###                            3
     -2 to 0 % | ###                            3
      0 to 2 % | ####                           4
      2 to 5 % | ####                           4
     5 to 10 % | ###                            3
    10 to 20 % | #####                          5
    20 to 50 % |                                0
50 and above % |                                0
```

The same with the kit's rules:

```
   below -50 % |                                0
  -50 to -20 % |                                0
  -20 to -10 % |                                0
   -10 to -5 % | ###                            3
    -5 to -2 % | ##                             2
     -2 to 0 % | ##                             2
      0 to 2 % | ###                            3
      2 to 5 % | #                              1
     5 to 10 % | ###                            3
    10 to 20 % | #######                        7
    20 to 50 % | ###                            3
50 and above % | ###                            3
```

## Sidewall rules

Magic couples facing edges of one layer at value / (spacing + offset) aF per um. For each layer, Broscil's rule is fitted by least squares in relative error to the coupling per side of the 2-D solution of the shuttle's alternating section: minimum-width signal and ground lines over the substrate, at 1.25, 1.5, 3 and 5 times the minimum spacing. The shuttle draws coupled lines at 1, 2 and 4 times the minimum, which the fit never sees; the structures above judge it there (design review XR-1, XR-2). The coupled lines at the minimum spacing are an extrapolation 20 % below the nearest fit point, 1.25 times the minimum. Only the nominal sidewall lines of Metal1 to Metal3 differ from the kit's rules in the technology this run wrote.

Magic truncates an offset toward zero to 0.01 um, and reads a negative one that lies on that grid one step nearer zero; the fit takes its offset on the grid, the written file holds it half a step further out, and the kit's offsets are applied as Magic reads them (in brackets).

| Layer | Fit spacings (um) | Fitted value (aF) | Fitted offset (um) | Worst error over the fit | Kit's value (aF) | Kit's offset (um) | Kit's worst error there |
|---|---|---|---|---|---|---|---|
| Metal1 | 0.225, 0.27, 0.54, 0.9 | 33.154 | +0.11 | -2.06 % at 0.9 um | 28.735 | -0.057 (-0.05) | +64.4 % at 0.225 um |
| Metal2 | 0.2625, 0.315, 0.63, 1.05 | 42.211 | +0.16 | +2.72 % at 0.63 um | 40.981 | -0.033 (-0.03) | +73.9 % at 0.2625 um |
| Metal3 | 0.2625, 0.315, 0.63, 1.05 | 45.094 | +0.19 | +3.65 % at 0.63 um | 37.679 | -0.045 (-0.04) | +66.0 % at 0.2625 um |

Magic on two minimum-width lines at the minimum spacing, with the written and with the kit's rules, against each rule as Magic applies it; a pair more than 0.5 % off stops the run.

| Layer | Spacing (um) | Length (um) | Magic, written rules (fF) | Fitted rule (fF) | Difference | Magic, kit's rules (fF) | Kit's rule (fF) | Difference |
|---|---|---|---|---|---|---|---|---|
| Metal1 | 0.18 | 100 | 11.4323 | 11.4323 | +0.000 % | 22.1038 | 22.1038 | -0.000 % |
| Metal2 | 0.21 | 100 | 11.4085 | 11.4085 | +0.000 % | 22.7672 | 22.7672 | -0.000 % |
| Metal3 | 0.21 | 100 | 11.2736 | 11.2736 | -0.000 % | 22.1641 | 22.1641 | -0.000 % |

| Layer | Spacing (um) | Minimum spacings | 2-D coupling per side (aF/um) | Fitted rule | its error | Kit's rule | its error |
|---|---|---|---|---|---|---|---|
| Metal1 | 0.225 | 1.25 | 99.88 | 98.97 | -0.92 % | 164.20 | +64.4 % |
| Metal1 | 0.27 | 1.5 | 86.26 | 87.25 | +1.15 % | 130.61 | +51.4 % |
| Metal1 | 0.54 | 3 | 50.13 | 51.01 | +1.74 % | 58.64 | +17.0 % |
| Metal1 | 0.9 | 5 | 33.52 | 32.83 | -2.06 % | 33.81 | +0.9 % |
| Metal2 | 0.2625 | 1.25 | 101.39 | 99.91 | -1.46 % | 176.26 | +73.9 % |
| Metal2 | 0.315 | 1.5 | 87.81 | 88.87 | +1.20 % | 143.79 | +63.8 % |
| Metal2 | 0.63 | 3 | 52.02 | 53.43 | +2.72 % | 68.30 | +31.3 % |
| Metal2 | 1.05 | 5 | 35.83 | 34.89 | -2.65 % | 40.18 | +12.1 % |
| Metal3 | 0.2625 | 1.25 | 102.00 | 99.66 | -2.30 % | 169.34 | +66.0 % |
| Metal3 | 0.315 | 1.5 | 88.49 | 89.30 | +0.91 % | 137.01 | +54.8 % |
| Metal3 | 0.63 | 3 | 53.06 | 54.99 | +3.65 % | 63.86 | +20.4 % |
| Metal3 | 1.05 | 5 | 37.31 | 36.37 | -2.52 % | 37.31 | +0.0 % |

The rule is the shuttle's, not a general rule of the layer: it is fitted to minimum-width lines among grounded neighbours, and Magic applies it to facing edges whatever the width. Two isolated lines over the substrate, wider than the fit's, one at 1 V, solved in 2-D in this run, against the fitted rule:

| Layer | Width (um) | Spacing (um) | 2-D coupling (aF/um) | Fitted rule (aF/um) | Rule's error |
|---|---|---|---|---|---|
| Metal1 | 0.5 | 0.21 | 125.75 | 103.61 | -17.6 % |
| Metal1 | 0.5 | 3.2 | 10.39 | 10.02 | -3.6 % |
| Metal2 | 0.5 | 0.21 | 143.05 | 114.08 | -20.2 % |
| Metal2 | 0.5 | 3.2 | 15.49 | 12.56 | -18.9 % |
| Metal3 | 0.5 | 0.21 | 145.98 | 112.74 | -22.8 % |
| Metal3 | 0.5 | 3.2 | 18.88 | 13.30 | -29.5 % |

## Formulas and ranges

Each structure's closed form, by part: the formula, its range and this structure's ratios. H is the equivalent height defined above.

| No. | Part and formula | Range, and here |
|---|---|---|
| 1 | run: Yuan and Trick, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.126, T/H 0.332, S/H 1.58 |
| 1 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.126, T/H 0.332 |
| 1 | turn: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.126, T/H 0.332 |
| 2 | run: Yuan and Trick, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.253, T/H 0.332, S/H 1.58 |
| 2 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W >= T/2, here W/H 0.253, T/H 0.332 |
| 2 | turn: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W >= T/2, here W/H 0.253, T/H 0.332 |
| 3 | run: Yuan and Trick, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.0915, T/H 0.224, S/H 0.915 |
| 3 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 3 | turn: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 3 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.32 |
| 3 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 4 | run: Yuan and Trick, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.183, T/H 0.224, S/H 0.915 |
| 4 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W >= T/2, here W/H 0.183, T/H 0.224 |
| 4 | turn: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W >= T/2, here W/H 0.183, T/H 0.224 |
| 4 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.32 |
| 4 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W >= T/2, here W/H 0.183, T/H 0.224 |
| 5 | run: Yuan and Trick, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.0622, T/H 0.152, S/H 0.622 |
| 5 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 5 | turn: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 5 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.218 |
| 5 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 6 | run: Yuan and Trick, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.124, T/H 0.152, S/H 0.622 |
| 6 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W >= T/2, here W/H 0.124, T/H 0.152 |
| 6 | turn: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W >= T/2, here W/H 0.124, T/H 0.152 |
| 6 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.218 |
| 6 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W >= T/2, here W/H 0.124, T/H 0.152 |
| 7 | run: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.126, T/H 0.332, S/H 0.142 |
| 7 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.126, T/H 0.332 |
| 7 | turn: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.126, T/H 0.332, S/H 0.142 |
| 8 | run: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.126, T/H 0.332, S/H 0.284 |
| 8 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.126, T/H 0.332 |
| 8 | turn: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.126, T/H 0.332, S/H 0.284 |
| 9 | run: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.126, T/H 0.332, S/H 0.569 |
| 9 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.126, T/H 0.332 |
| 9 | turn: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.126, T/H 0.332, S/H 0.569 |
| 10 | run: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0915, T/H 0.224, S/H 0.0961 |
| 10 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 10 | turn: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0915, T/H 0.224, S/H 0.0961 |
| 10 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.32 |
| 10 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 11 | run: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0915, T/H 0.224, S/H 0.192 |
| 11 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 11 | turn: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0915, T/H 0.224, S/H 0.192 |
| 11 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.32 |
| 11 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 12 | run: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0915, T/H 0.224, S/H 0.384 |
| 12 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 12 | turn: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0915, T/H 0.224, S/H 0.384 |
| 12 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.32 |
| 12 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 13 | run: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0622, T/H 0.152, S/H 0.0653 |
| 13 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 13 | turn: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0622, T/H 0.152, S/H 0.0653 |
| 13 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.218 |
| 13 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 14 | run: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0622, T/H 0.152, S/H 0.131 |
| 14 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 14 | turn: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0622, T/H 0.152, S/H 0.131 |
| 14 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.218 |
| 14 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 15 | run: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0622, T/H 0.152, S/H 0.261 |
| 15 | lead: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 15 | turn: Sakurai and Tamaru, three lines over a plane | 0.3 <= W/H <= 10, 0.3 <= T/H <= 10, 0.5 <= S/H <= 10, here W/H 0.0622, T/H 0.152, S/H 0.261 |
| 15 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.218 |
| 15 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 16 | spine over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.126, T/H 0.332 |
| 16 | finger: Yuan and Trick, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.126, T/H 0.332, S/H 1.42 |
| 17 | spine over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.126, T/H 0.332 |
| 17 | finger: Yuan and Trick, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.126, T/H 0.332, S/H 1.42 |
| 18 | spine over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 18 | finger: Yuan and Trick, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.0915, T/H 0.224, S/H 0.961 |
| 18 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.32 |
| 18 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 19 | spine over the Metal1 plane: Sakurai and Tamaru, line over a plane | 0.3 <= W/H <= 30, 0.3 <= T/H <= 30, here W/H 0.4, T/H 0.98 |
| 19 | spine over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 19 | finger: Sakurai and Tamaru, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.4, T/H 0.98, S/H 4.2 |
| 19 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.32 |
| 19 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 20 | spine over the Metal2 plane: Sakurai and Tamaru, line over a plane | 0.3 <= W/H <= 30, 0.3 <= T/H <= 30, here W/H 0.37, T/H 0.907 |
| 20 | spine over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 20 | finger: Sakurai and Tamaru, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.37, T/H 0.907, S/H 3.89 |
| 20 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.218 |
| 20 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 21 | spine over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 21 | finger: Yuan and Trick, line over a plane | no formula's geometry: neighbours of one net, here W/H 0.0622, T/H 0.152, S/H 0.653 |
| 21 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.218 |
| 21 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 22 | lead over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.126, T/H 0.332 |
| 22 | tile, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 19.8 |
| 23 | lead over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.126, T/H 0.332 |
| 23 | tile, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 19.8 |
| 23 | tile, gap edges: no formula for an edge facing its own net; no fringe counted | none |
| 24 | lead over the Metal1 plane: Sakurai and Tamaru, line over a plane | 0.3 <= W/H <= 30, 0.3 <= T/H <= 30, here W/H 0.4, T/H 0.98 |
| 24 | lead over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 24 | tile, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 50 |
| 24 | tile, gap edges: no formula for an edge facing its own net; no fringe counted | none |
| 24 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.32 |
| 24 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 25 | lead over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 25 | tile, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 11.4 |
| 25 | tile, gap edges: no formula for an edge facing its own net; no fringe counted | none |
| 25 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.32 |
| 25 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0915, T/H 0.224 |
| 26 | lead over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 26 | tile, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 7.77 |
| 26 | tile, gap edges: no formula for an edge facing its own net; no fringe counted | none |
| 26 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.218 |
| 26 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 27 | lead over the Metal2 plane: Sakurai and Tamaru, line over a plane | 0.3 <= W/H <= 30, 0.3 <= T/H <= 30, here W/H 0.37, T/H 0.907 |
| 27 | lead over the substrate: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |
| 27 | tile, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 46.3 |
| 27 | tile, gap edges: no formula for an edge facing its own net; no fringe counted | none |
| 27 | via stack, tile edges: half of Yuan and Trick's terms beyond the plate | no paper states this split; W/H 0.218 |
| 27 | lead inside the via stack: Yuan and Trick, line over a plane | no range read here; its two forms meet at W = T/2, this is W < T/2, here W/H 0.0622, T/H 0.152 |

## Cross-sections

Each cross-section of the parts above: its 2-D solution, its closed form and the formula's range. An edge's figure is its fringe per length beyond the parallel plate.

| Section | 2-D (fF/um) | Closed form (fF/um) | Formula | Inside its range | Closed over 2-D |
|---|---|---|---|---|---|
| edge 0.16 um Metal1 over the substrate, one net at a 2.16 um pitch | 0.06311 | 0.08552 | Yuan and Trick, line over a plane | no | +35.5 % |
| isolated 0.16 um Metal1 over the substrate | 0.07999 | 0.08552 | Yuan and Trick, line over a plane | no | +6.9 % |
| interior 0.16 um Metal1 over the substrate, one net at a 2.16 um pitch | 0.04656 | 0.08552 | Yuan and Trick, line over a plane | no | +83.7 % |
| edge 0.32 um Metal1 over the substrate, one net at a 2.32 um pitch | 0.06962 | 0.08962 | Yuan and Trick, line over a plane | no | +28.7 % |
| isolated 0.32 um Metal1 over the substrate | 0.08801 | 0.08962 | Yuan and Trick, line over a plane | no | +1.8 % |
| interior 0.32 um Metal1 over the substrate, one net at a 2.32 um pitch | 0.05173 | 0.08962 | Yuan and Trick, line over a plane | no | +73.3 % |
| edge 0.2 um Metal2 over the substrate, one net at a 2.2 um pitch | 0.05047 | 0.08302 | Yuan and Trick, line over a plane | no | +64.5 % |
| isolated 0.2 um Metal2 over the substrate | 0.07157 | 0.08302 | Yuan and Trick, line over a plane | no | +16.0 % |
| interior 0.2 um Metal2 over the substrate, one net at a 2.2 um pitch | 0.03099 | 0.08302 | Yuan and Trick, line over a plane | no | +167.9 % |
| tile 0.7 um Metal2 over the substrate, open edge | 0.03747 | 0.03617 | half of Yuan and Trick's terms beyond the plate | no | -3.5 % |
| edge 0.4 um Metal2 over the substrate, one net at a 2.4 um pitch | 0.05546 | 0.07898 | Yuan and Trick, line over a plane | no | +42.4 % |
| isolated 0.4 um Metal2 over the substrate | 0.07816 | 0.07898 | Yuan and Trick, line over a plane | no | +1.1 % |
| interior 0.4 um Metal2 over the substrate, one net at a 2.4 um pitch | 0.03457 | 0.07898 | Yuan and Trick, line over a plane | no | +128.5 % |
| edge 0.2 um Metal3 over the substrate, one net at a 2.2 um pitch | 0.04164 | 0.08044 | Yuan and Trick, line over a plane | no | +93.2 % |
| isolated 0.2 um Metal3 over the substrate | 0.06411 | 0.08044 | Yuan and Trick, line over a plane | no | +25.5 % |
| interior 0.2 um Metal3 over the substrate, one net at a 2.2 um pitch | 0.02214 | 0.08044 | Yuan and Trick, line over a plane | no | +263.3 % |
| tile 0.7 um Metal3 over the substrate, open edge | 0.03399 | 0.03276 | half of Yuan and Trick's terms beyond the plate | no | -3.6 % |
| edge 0.4 um Metal3 over the substrate, one net at a 2.4 um pitch | 0.04538 | 0.07004 | Yuan and Trick, line over a plane | no | +54.4 % |
| isolated 0.4 um Metal3 over the substrate | 0.06934 | 0.07004 | Yuan and Trick, line over a plane | no | +1.0 % |
| interior 0.4 um Metal3 over the substrate, one net at a 2.4 um pitch | 0.02454 | 0.07004 | Yuan and Trick, line over a plane | no | +185.4 % |
| coupled 0.16 um Metal1 over the substrate, ground lines 0.18 um away | 0.24936 | 0.30722 | Sakurai and Tamaru, three lines over a plane | no | +23.2 % |
| coupled 0.16 um Metal1 over the substrate, ground lines 0.36 um away | 0.15183 | 0.17269 | Sakurai and Tamaru, three lines over a plane | no | +13.7 % |
| coupled 0.16 um Metal1 over the substrate, ground lines 0.72 um away | 0.10338 | 0.11954 | Sakurai and Tamaru, three lines over a plane | no | +15.6 % |
| coupled 0.2 um Metal2 over the substrate, ground lines 0.21 um away | 0.24940 | 0.30901 | Sakurai and Tamaru, three lines over a plane | no | +23.9 % |
| coupled 0.2 um Metal2 over the substrate, ground lines 0.42 um away | 0.15079 | 0.16850 | Sakurai and Tamaru, three lines over a plane | no | +11.7 % |
| coupled 0.2 um Metal2 over the substrate, ground lines 0.84 um away | 0.10069 | 0.11300 | Sakurai and Tamaru, three lines over a plane | no | +12.2 % |
| coupled 0.2 um Metal3 over the substrate, ground lines 0.21 um away | 0.24835 | 0.30075 | Sakurai and Tamaru, three lines over a plane | no | +21.1 % |
| coupled 0.2 um Metal3 over the substrate, ground lines 0.42 um away | 0.14921 | 0.16087 | Sakurai and Tamaru, three lines over a plane | no | +7.8 % |
| coupled 0.2 um Metal3 over the substrate, ground lines 0.84 um away | 0.09817 | 0.10562 | Sakurai and Tamaru, three lines over a plane | no | +7.6 % |
| edge 0.16 um Metal1 over the substrate, one net at a 1.96 um pitch | 0.06159 | 0.08552 | Yuan and Trick, line over a plane | no | +38.8 % |
| interior 0.16 um Metal1 over the substrate, one net at a 1.96 um pitch | 0.04370 | 0.08552 | Yuan and Trick, line over a plane | no | +95.7 % |
| edge 0.2 um Metal2 over the substrate, one net at a 2.3 um pitch | 0.05107 | 0.08302 | Yuan and Trick, line over a plane | no | +62.6 % |
| interior 0.2 um Metal2 over the substrate, one net at a 2.3 um pitch | 0.03207 | 0.08302 | Yuan and Trick, line over a plane | no | +158.9 % |
| isolated 0.2 um Metal2 over the Metal1 plane | 0.11674 | 0.11789 | Sakurai and Tamaru, line over a plane | yes | +1.0 % |
| edge 0.2 um Metal2 over the Metal1 plane, one net at a 2.3 um pitch | 0.10476 | 0.11789 | Sakurai and Tamaru, line over a plane | no | +12.5 % |
| interior 0.2 um Metal2 over the Metal1 plane, one net at a 2.3 um pitch | 0.09204 | 0.11789 | Sakurai and Tamaru, line over a plane | no | +28.1 % |
| isolated 0.2 um Metal3 over the Metal2 plane | 0.11349 | 0.11494 | Sakurai and Tamaru, line over a plane | yes | +1.3 % |
| edge 0.2 um Metal3 over the Metal2 plane, one net at a 2.3 um pitch | 0.10105 | 0.11494 | Sakurai and Tamaru, line over a plane | no | +13.7 % |
| interior 0.2 um Metal3 over the Metal2 plane, one net at a 2.3 um pitch | 0.08795 | 0.11494 | Sakurai and Tamaru, line over a plane | no | +30.7 % |
| edge 0.2 um Metal3 over the substrate, one net at a 2.3 um pitch | 0.04214 | 0.08044 | Yuan and Trick, line over a plane | no | +90.9 % |
| interior 0.2 um Metal3 over the substrate, one net at a 2.3 um pitch | 0.02298 | 0.08044 | Yuan and Trick, line over a plane | no | +250.1 % |
| tile 25 um Metal1 over the substrate, open edge | 0.05966 | 0.04022 | half of Yuan and Trick's terms beyond the plate | no | -32.6 % |
| gap 25 um Metal1 over the substrate, edge facing its own net 2 um away | 0.02189 | 0.00000 | no formula for an edge facing its own net; no fringe counted | no | -100.0 % |
| tile 25 um Metal2 over the Metal1 plane, open edge | 0.07638 | 0.05528 | half of Yuan and Trick's terms beyond the plate | no | -27.6 % |
| gap 25 um Metal2 over the Metal1 plane, edge facing its own net 2 um away | 0.03947 | 0.00000 | no formula for an edge facing its own net; no fringe counted | no | -100.0 % |
| tile 25 um Metal2 over the substrate, open edge | 0.05307 | 0.03617 | half of Yuan and Trick's terms beyond the plate | no | -31.8 % |
| gap 25 um Metal2 over the substrate, edge facing its own net 2 um away | 0.01422 | 0.00000 | no formula for an edge facing its own net; no fringe counted | no | -100.0 % |
| tile 25 um Metal3 over the substrate, open edge | 0.04766 | 0.03276 | half of Yuan and Trick's terms beyond the plate | no | -31.3 % |
| gap 25 um Metal3 over the substrate, edge facing its own net 2 um away | 0.01016 | 0.00000 | no formula for an edge facing its own net; no fringe counted | no | -100.0 % |
| tile 25 um Metal3 over the Metal2 plane, open edge | 0.07454 | 0.05401 | half of Yuan and Trick's terms beyond the plate | no | -27.5 % |
| gap 25 um Metal3 over the Metal2 plane, edge facing its own net 2 um away | 0.03788 | 0.00000 | no formula for an edge facing its own net; no fringe counted | no | -100.0 % |

## Magic's rules

Magic's rules set the extracted C. Each rule of the extraction of record and of the kit's technology beside the value it stands for, from the ITF or from the 2-D solution of this run. Only the sidewall rules differ between the two.

| Layer | Rule | Record | Kit's | Reference | Source | Record's difference | Kit's difference |
|---|---|---|---|---|---|---|---|
| Metal1 | area rate to the substrate | 35.02 aF/um2 | 35.02 aF/um2 | 28.68 aF/um2 | ITF parallel plate | +22 % | +22 % |
| Metal1 | fringe rate to the substrate, beside a minimum line's edge | 39.59 aF/um | 39.59 aF/um | 37.70 aF/um | 2-D isolated line of 0.16 um | +5 % | +5 % |
| Metal1 | fringe rate to the substrate, beside a tile's open edge | 39.59 aF/um | 39.59 aF/um | 59.66 aF/um | 2-D edge of a 25 um tile | -34 % | -34 % |
| Metal1 | sidewall rule at 0.18 um | 114.32 aF/um | 221.04 aF/um | 119.86 aF/um | 2-D coupling per side in the alternating section | -5 % | +84 % |
| Metal1 | sidewall rule at 0.36 um | 70.54 aF/um | 92.69 aF/um | 68.70 aF/um | 2-D coupling per side in the alternating section | +3 % | +35 % |
| Metal1 | sidewall rule at 0.72 um | 39.94 aF/um | 42.89 aF/um | 40.06 aF/um | 2-D coupling per side in the alternating section | -0 % | +7 % |
| Metal2 | area rate to the substrate | 18.18 aF/um2 | 18.18 aF/um2 | 16.61 aF/um2 | ITF parallel plate | +9 % | +9 % |
| Metal2 | fringe rate to the substrate, beside a minimum line's edge | 34.80 aF/um | 34.80 aF/um | 34.12 aF/um | 2-D isolated line of 0.2 um | +2 % | +2 % |
| Metal2 | fringe rate to the substrate, beside a tile's open edge | 34.80 aF/um | 34.80 aF/um | 53.07 aF/um | 2-D edge of a 25 um tile | -34 % | -34 % |
| Metal2 | overlap rate to a Metal1 plane | 67.22 aF/um2 | 67.22 aF/um2 | 72.60 aF/um2 | ITF parallel plate | -7 % | -7 % |
| Metal2 | side-overlap rate to a Metal1 plane, beside a minimum line's edge | 49.54 aF/um | 49.54 aF/um | 51.11 aF/um | 2-D isolated line of 0.2 um | -3 % | -3 % |
| Metal2 | side-overlap rate to a Metal1 plane, beside a tile's open edge | 49.54 aF/um | 49.54 aF/um | 76.38 aF/um | 2-D edge of a 25 um tile | -35 % | -35 % |
| Metal2 | sidewall rule at 0.21 um | 114.08 aF/um | 227.67 aF/um | 121.32 aF/um | 2-D coupling per side in the alternating section | -6 % | +88 % |
| Metal2 | sidewall rule at 0.42 um | 72.78 aF/um | 105.08 aF/um | 70.36 aF/um | 2-D coupling per side in the alternating section | +3 % | +49 % |
| Metal2 | sidewall rule at 0.84 um | 42.21 aF/um | 50.59 aF/um | 42.17 aF/um | 2-D coupling per side in the alternating section | +0 % | +20 % |
| Metal3 | area rate to the substrate | 11.99 aF/um2 | 11.99 aF/um2 | 11.29 aF/um2 | ITF parallel plate | +6 % | +6 % |
| Metal3 | fringe rate to the substrate, beside a minimum line's edge | 31.35 aF/um | 31.35 aF/um | 30.92 aF/um | 2-D isolated line of 0.2 um | +1 % | +1 % |
| Metal3 | fringe rate to the substrate, beside a tile's open edge | 31.35 aF/um | 31.35 aF/um | 47.66 aF/um | 2-D edge of a 25 um tile | -34 % | -34 % |
| Metal3 | overlap rate to a Metal2 plane | 67.22 aF/um2 | 67.22 aF/um2 | 67.23 aF/um2 | ITF parallel plate | -0 % | -0 % |
| Metal3 | side-overlap rate to a Metal2 plane, beside a minimum line's edge | 49.54 aF/um | 49.54 aF/um | 50.02 aF/um | 2-D isolated line of 0.2 um | -1 % | -1 % |
| Metal3 | side-overlap rate to a Metal2 plane, beside a tile's open edge | 49.54 aF/um | 49.54 aF/um | 74.54 aF/um | 2-D edge of a 25 um tile | -34 % | -34 % |
| Metal3 | sidewall rule at 0.21 um | 112.74 aF/um | 221.64 aF/um | 121.87 aF/um | 2-D coupling per side in the alternating section | -7 % | +82 % |
| Metal3 | sidewall rule at 0.42 um | 73.93 aF/um | 99.16 aF/um | 71.16 aF/um | 2-D coupling per side in the alternating section | +4 % | +39 % |
| Metal3 | sidewall rule at 0.84 um | 43.78 aF/um | 47.10 aF/um | 43.43 aF/um | 2-D coupling per side in the alternating section | +1 % | +8 % |

## Grid of the 2-D solution

One section of each kind was solved again on a grid with every interval halved; a move of 1 % or more stops the run. The figures above are the first grid's: with a second-order method its own error is about 4/3 of the move.

| Section | C per length (fF/um) | halved | move |
|---|---|---|---|
| isolated 0.16 um Metal1 over the substrate | 0.07999 | 0.07952 | -0.586 % |
| interior 0.16 um Metal1 over the substrate, one net at a 2.16 um pitch | 0.04656 | 0.04646 | -0.214 % |
| edge 0.16 um Metal1 over the substrate, one net at a 2.16 um pitch | 0.06311 | 0.06283 | -0.444 % |
| coupled 0.16 um Metal1 over the substrate, ground lines 0.18 um away | 0.24936 | 0.24810 | -0.509 % |
| tile 0.7 um Metal2 over the substrate, open edge | 0.03747 | 0.03728 | -0.521 % |
| gap 25 um Metal1 over the substrate, edge facing its own net 2 um away | 0.02189 | 0.02185 | -0.191 % |

## Misses

Each miss stands on signoff/pending as closed_form:NAME:FIGURE. These are checks of the extraction, not accuracy gates of the models.

| Structure | Figure | Error | Suspected |
|---|---|---|---|
| s01 | capacitance | +14.3 % against the 2-D solution | Magic's area rate to the substrate +22 %; Magic's fringe rate to the substrate, beside a minimum line's edge +5 %; Magic's fringe shielding between the net's own folds; open: which side of the ITF's Trench layer the substrate lies |
| s02 | capacitance | +12.9 % against the 2-D solution | Magic's area rate to the substrate +22 %; Magic's fringe rate to the substrate, beside a minimum line's edge +5 %; Magic's fringe shielding between the net's own folds; open: which side of the ITF's Trench layer the substrate lies |
| s16 | capacitance | +14.9 % against the 2-D solution | Magic's area rate to the substrate +22 %; Magic's fringe rate to the substrate, beside a minimum line's edge +5 %; Magic's fringe shielding between the net's own fingers; open: which side of the ITF's Trench layer the substrate lies |
| s17 | capacitance | +15.0 % against the 2-D solution | Magic's area rate to the substrate +22 %; Magic's fringe rate to the substrate, beside a minimum line's edge +5 %; Magic's fringe shielding between the net's own fingers; open: which side of the ITF's Trench layer the substrate lies |
| s23 | capacitance | +12.3 % against the 2-D solution | Magic's area rate to the substrate +22 %; Magic's fringe rate to the substrate, beside a tile's open edge -34 %; open: which side of the ITF's Trench layer the substrate lies |
