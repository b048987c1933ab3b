# Library at typ_1p20V_25C

This report was written by the main job, `bin/broscil flows/main.tcl -refine`, run at commit 82d0ac6 on 2026-12-20 on 8 cores. Every figure below comes from that run.

## What was run

| Cell | Arc | Sense | Grid (slews by loads) | Capped |
|---|---|---|---|---|
| sg13g2_inv_1 | A to Y | negative_unate | 13 by 11 | no |
| sg13g2_nand2_2 | A to Y | negative_unate | 13 by 11 | no |
| sg13g2_nand2_2 | B to Y | negative_unate | 13 by 11 | no |

| ngspice runs | Count |
|---|---|
| started | 0 |
| reused: finished before, or a point that two uses share | 1725 |
| process time, summed | 0 s |
| wall time of char_library | 22 s |

## Sign-off

`signoff run signoff/broscil.toml` ended with:

    SIGNOFF PASS broscil: 7 passed; not applicable: spec, goals

| Figure | Value | Bound |
|---|---|---|
| kit_median_error_typ_1p20V_25C_extracted_pct | 2.24 % | at most 10 %; the project's goal is 5 % |
| median on the starting grid (588 entries) | 1.80 % | none |
| median at points refinement added (1128 entries) | 3.06 % | none |

The kit's tables are compared at every point of ours. Where refinement added a point, the kit's value there is interpolated on its coarser grid, so that part of the median includes the kit's own interpolation error.
