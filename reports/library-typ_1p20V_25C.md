# Library at typ_1p20V_25C

This report was written by the main job, `bin/broscil flows/main.tcl -refine`, run at commit 285442b on 2026-12-21 on 8 cores. Every figure below comes from that run: process tt, 1.2 V, 25 C, on the netlists that `signoff extract` writes.

## Index ranges from the shuttle

Each cell's loads run from the smallest input capacitance of any ring cell to the largest wire plus the largest input the cell drives in a ring; its slews from 5 ps to 1.2 times the largest far-end slew of any driver that feeds it, from chains of the structures' full RC (liberty/ranges/typ_1p20V_25C.tcl). max_capacitance is the last load index. The kit's max_capacitance is read from its Liberty of this corner for this comparison only.

| Cell | Loads (pF) | Slews (ns) | max_capacitance (pF) | Kit's max_capacitance (pF) | Load indexes past the kit's |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.0026 to 0.502 | 0.005 to 2.777 | 0.502 | 0.3 | 0.502 |
| sg13g2_nand2_2 | 0.0026 to 0.502 | 0.005 to 5.188 | 0.502 | 0.6 | none |
| sg13g2_nor2_1 | 0.0026 to 0.502 | 0.005 to 5.03 | 0.502 | 0.3 | 0.502 |
| sg13g2_a21oi_1 | 0.0026 to 0.502 | 0.005 to 5.145 | 0.502 | 0.3 | 0.502 |
| sg13g2_mux2_1 | 0.0026 to 0.502 | 0.005 to 2.583 | 0.502 | 0.3 | 0.502 |
| sg13g2_buf_4 | 0.0026 to 0.502 | 0.005 to 1.896 | 0.502 | 1.2 | none |

## What was run

Every table started on a grid of two points a decade over its range and gained geometric midpoints where a simulated midpoint missed the interpolated value by more than the larger of 2 % and 1 ps, in the default table or any side state's; an axis holds at most 6 points a decade of its range and never fewer than 14.

| Cell | Arc | Sense | Side states | Grid (slews by loads) | Capped |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A to Y | negative_unate | none | 11 by 11 | no |
| sg13g2_nand2_2 | A to Y | negative_unate | B=1 | 13 by 11 | no |
| sg13g2_nand2_2 | B to Y | negative_unate | A=1 | 13 by 10 | no |
| sg13g2_nor2_1 | A to Y | negative_unate | B=0 | 13 by 11 | no |
| sg13g2_nor2_1 | B to Y | negative_unate | A=0 | 13 by 11 | no |
| sg13g2_a21oi_1 | A1 to Y | negative_unate | A2=1 B1=0 | 12 by 11 | no |
| sg13g2_a21oi_1 | A2 to Y | negative_unate | A1=1 B1=0 | 12 by 11 | no |
| sg13g2_a21oi_1 | B1 to Y | negative_unate | A1=0 A2=0; A1=0 A2=1; A1=1 A2=0 | 13 by 11 | no |
| sg13g2_mux2_1 | A0 to X | positive_unate | A1=0 S=0; A1=1 S=0 | 10 by 7 | no |
| sg13g2_mux2_1 | A1 to X | positive_unate | A0=0 S=1; A0=1 S=1 | 10 by 7 | no |
| sg13g2_mux2_1 | S to X | non_unate | A0=0 A1=1; A0=1 A1=0 | 10 by 7 | no |
| sg13g2_buf_4 | A to X | positive_unate | none | 10 by 7 | no |

## Step halving

The step is a fiftieth of the faster output edge. At each table's four corners, and at the grid point where the simulated output edges give the fewest steps an edge, every side state was run again at half the step; delay and transition on both edges must move less than the larger of 0.2 % and 0.1 ps. 85 points were halved, and none moved past the bound.

| Cell | Arc | Largest move (ps) | Share of the bound | At (ns, pF) |
|---|---|---|---|---|
| sg13g2_inv_1 | A | -0.148 in transition_fall | 0.28 | 2.777, 0.0026 |
| sg13g2_nand2_2 | A | -0.234 in transition_rise | 0.29 | 5.188, 0.0026 |
| sg13g2_nand2_2 | B | -0.249 in transition_fall | 0.34 | 5.188, 0.0026 |
| sg13g2_nor2_1 | A | -0.239 in transition_rise | 0.30 | 5.03, 0.0026 |
| sg13g2_nor2_1 | B | -0.260 in transition_fall | 0.30 | 5.03, 0.0026 |
| sg13g2_a21oi_1 | A1 | -0.332 in transition_rise | 0.38 | 5.145, 0.0026 |
| sg13g2_a21oi_1 | A2 | -0.289 in transition_rise | 0.34 | 5.145, 0.0026 |
| sg13g2_a21oi_1 | B1 | -0.323 in delay_fall | 0.68 | 5.145, 0.0026 |
| sg13g2_mux2_1 | A0 | -0.255 in transition_fall | 0.56 | 2.583, 0.06115 |
| sg13g2_mux2_1 | A1 | -0.238 in transition_fall | 0.52 | 2.583, 0.06115 |
| sg13g2_mux2_1 | S | -0.189 in transition_fall | 0.43 | 2.583, 0.06115 |
| sg13g2_buf_4 | A | -0.080 in transition_fall | 0.40 | 0.7047, 0.103506 |

A job is reused when an earlier run left its results for the very same deck; the counts below are this run's.

| ngspice runs of char_library | Count |
|---|---|
| started | 7147 |
| reused: finished before, or a point that two uses share | 85 |
| process time, summed | 1411 s |
| wall time of char_library | 235 s |

## Sign-off

`signoff run signoff/broscil.toml` judged the libraries of all three corners and ended with:

    SIGNOFF PASS broscil: 7 passed; not applicable: spec, goals

| Figure | Value | Bound |
|---|---|---|
| kit_median_error_typ_1p20V_25C_extracted_pct | 1.82 % | at most 10 %; the project's goal is 5 % |
| median on the starting grid (1960 entries) | 1.87 % | none |
| median at points refinement added (3652 entries) | 1.77 % | none |
| signed median | -0.38 % | none |

signoff compares the kit's tables at every point of ours. Where our point is not one of the kit's, the kit's value is read from its coarser grid, between its points or past its range (the shuttle's ranges reach below the kit's first slew and past its last slew and load), so that part of the median includes the kit's own interpolation error.

## Notes

### sg13g2_mux2_1 S energy against the kit's

A trial of the earlier code gave S's rise plus fall energy at 18.6 ps and 1 fF as 1.52 times the kit's. A probe of the extracted netlist at that point, with this characteriser's definition of energy, reproduced it: the state of the larger delay (A0=1, A1=0) gives 13.65 and 13.52 fJ against the kit's default group of 9.08 and 8.72 fJ, 1.53 times, where A0 and A1 come to 0.96 and 0.99 times the kit's. The cause is where the select inverter's energy is booked. S switches the inverter and the stack nodes behind it whether or not X moves (7.5 to 7.7 fJ a rise and fall with A0 and A1 equal); the kit books that energy as pin S's own internal_power (4.08 and 4.16 fJ, with no when), and its S to X groups leave it out, while Broscil's arc holds the whole cell's supply charge. The kit's S to X arc plus its pin-S power comes to 26.75 fJ against Broscil's 27.16 fJ (1.5 % apart). The kit's default S to X group is a copy of its !A0&A1 group, not a maximum. Broscil's default arc now holds the largest energy of the two states on each edge (13.65 and 17.19 fJ in that probe), so its S energy reads higher still against the kit's default group. Broscil writes no input-pin internal_power, so in OpenSTA's power an S toggle with A0 and A1 equal costs nothing.
