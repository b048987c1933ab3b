# Library at slow_1p08V_125C

This report was written by the main job, `bin/broscil flows/main.tcl -refine`, run at commit 285442b on 2026-12-21 on 8 cores. Every figure below comes from that run: process ss, 1.08 V, 125 C, on the netlists that `signoff extract` writes.

## Index ranges from the shuttle

Each cell's loads run from the smallest input capacitance of any ring cell to the largest wire plus the largest input the cell drives in a ring; its slews from 5 ps to 1.2 times the largest far-end slew of any driver that feeds it, from chains of the structures' full RC (liberty/ranges/slow_1p08V_125C.tcl). max_capacitance is the last load index. The kit's max_capacitance is read from its Liberty of this corner for this comparison only.

| Cell | Loads (pF) | Slews (ns) | max_capacitance (pF) | Kit's max_capacitance (pF) | Load indexes past the kit's |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.0025 to 0.5018 | 0.005 to 4.16 | 0.5018 | 0.3 | 0.5018 |
| sg13g2_nand2_2 | 0.0025 to 0.5018 | 0.005 to 7.948 | 0.5018 | 0.6 | none |
| sg13g2_nor2_1 | 0.0025 to 0.5018 | 0.005 to 7.69 | 0.5018 | 0.3 | 0.5018 |
| sg13g2_a21oi_1 | 0.0025 to 0.5018 | 0.005 to 7.889 | 0.5018 | 0.3 | 0.5018 |
| sg13g2_mux2_1 | 0.0025 to 0.5018 | 0.005 to 3.885 | 0.5018 | 0.3 | 0.5018 |
| sg13g2_buf_4 | 0.0025 to 0.5018 | 0.005 to 2.962 | 0.5018 | 1.2 | none |

## What was run

Every table started on a grid of two points a decade over its range and gained geometric midpoints where a simulated midpoint missed the interpolated value by more than the larger of 2 % and 1 ps, in the default table or any side state's; an axis holds at most 6 points a decade of its range and never fewer than 14.

| Cell | Arc | Sense | Side states | Grid (slews by loads) | Capped |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A to Y | negative_unate | none | 13 by 11 | no |
| sg13g2_nand2_2 | A to Y | negative_unate | B=1 | 19 by 11 | no |
| sg13g2_nand2_2 | B to Y | negative_unate | A=1 | 14 by 10 | no |
| sg13g2_nor2_1 | A to Y | negative_unate | B=0 | 13 by 11 | no |
| sg13g2_nor2_1 | B to Y | negative_unate | A=0 | 13 by 11 | no |
| sg13g2_a21oi_1 | A1 to Y | negative_unate | A2=1 B1=0 | 12 by 11 | no |
| sg13g2_a21oi_1 | A2 to Y | negative_unate | A1=1 B1=0 | 12 by 11 | no |
| sg13g2_a21oi_1 | B1 to Y | negative_unate | A1=0 A2=0; A1=0 A2=1; A1=1 A2=0 | 13 by 11 | no |
| sg13g2_mux2_1 | A0 to X | positive_unate | A1=0 S=0; A1=1 S=0 | 10 by 7 | no |
| sg13g2_mux2_1 | A1 to X | positive_unate | A0=0 S=1; A0=1 S=1 | 10 by 8 | no |
| sg13g2_mux2_1 | S to X | non_unate | A0=0 A1=1; A0=1 A1=0 | 10 by 7 | no |
| sg13g2_buf_4 | A to X | positive_unate | none | 10 by 7 | no |

## Step halving

The step is a fiftieth of the faster output edge. At each table's four corners, and at the grid point where the simulated output edges give the fewest steps an edge, every side state was run again at half the step; delay and transition on both edges must move less than the larger of 0.2 % and 0.1 ps. 85 points were halved, and none moved past the bound.

| Cell | Arc | Largest move (ps) | Share of the bound | At (ns, pF) |
|---|---|---|---|---|
| sg13g2_inv_1 | A | -1.660 in transition_fall | 0.26 | 4.16, 0.5018 |
| sg13g2_nand2_2 | A | -2.183 in transition_rise | 0.34 | 7.948, 0.5018 |
| sg13g2_nand2_2 | B | -2.332 in transition_fall | 0.34 | 7.948, 0.5018 |
| sg13g2_nor2_1 | A | -0.460 in transition_rise | 0.34 | 7.69, 0.0025 |
| sg13g2_nor2_1 | B | -2.205 in transition_fall | 0.27 | 7.69, 0.5018 |
| sg13g2_a21oi_1 | A1 | -0.471 in transition_rise | 0.33 | 7.889, 0.0025 |
| sg13g2_a21oi_1 | A2 | -0.441 in transition_fall | 0.34 | 7.889, 0.0025 |
| sg13g2_a21oi_1 | B1 | -0.533 in delay_fall | 0.62 | 7.889, 0.0025 |
| sg13g2_mux2_1 | A0 | -0.457 in transition_fall | 0.62 | 3.885, 0.06019 |
| sg13g2_mux2_1 | A1 | -0.321 in transition_fall | 0.45 | 3.885, 0.06019 |
| sg13g2_mux2_1 | S | -0.044 in transition_rise | 0.42 | 3.885, 0.0025 |
| sg13g2_buf_4 | A | -0.138 in transition_fall | 0.43 | 1.022, 0.102279 |

A job is reused when an earlier run left its results for the very same deck; the counts below are this run's.

| ngspice runs of char_library | Count |
|---|---|
| started | 7597 |
| reused: finished before, or a point that two uses share | 85 |
| process time, summed | 1537 s |
| wall time of char_library | 255 s |

## Sign-off

`signoff run signoff/broscil.toml` judged the libraries of all three corners and ended with:

    SIGNOFF PASS broscil: 7 passed; not applicable: spec, goals

| Figure | Value | Bound |
|---|---|---|
| kit_median_error_slow_1p08V_125C_extracted_pct | 1.44 % | at most 10 %; the project's goal is 5 % |
| median on the starting grid (1728 entries) | 1.43 % | none |
| median at points refinement added (3752 entries) | 1.44 % | none |
| signed median | +0.20 % | none |

signoff compares the kit's tables at every point of ours. Where our point is not one of the kit's, the kit's value is read from its coarser grid, between its points or past its range (the shuttle's ranges reach below the kit's first slew and past its last slew and load), so that part of the median includes the kit's own interpolation error.
