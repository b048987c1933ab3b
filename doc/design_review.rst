Design review
=============

This is the project's review table. Each row is a finding of the plan's design
review, *Design review of the Broscil plan*, with the failing case, its
severity, the fix or the reason for none, and the test or run that covers it,
or its pending row in signoff/pending where the part is not built yet.

The built parts are the driver waveform, the characteriser on sg13g2_inv_1 and
sg13g2_nand2_2 at typ_1p20V_25C, the chain test, the structures, drawn,
checked and extracted to SPEF with sidewall rules fitted to the 2-D solution,
the closed-form check of their extraction, and the reduction of their nets. They
cover DR-1, DR-4, DR-6, DR-7 for the Liberty, DR-8 for the structure table,
DR-9, and parts of DR-2 and DR-5; every other finding stands as a pending row
until its part is built.
Section names in the Fix column are those of *Broscil architecture*.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The plan called the far capacitor C2, but SPEF's ``*C2_R1_C1`` writes the near one first, so the reduced SPEF would swap them: on a 1 kohm net with 100 fF near and 10 fF far, OpenSTA's Ceff drops from 109.8 fF to 83.4 fF. Behind sg13g2_inv_1 the swap moves the delay 31 % on a 2.5 kohm, 1.7 pF line but only 3.8 % on a 440 ohm, 0.3 pF line, inside the 5 % stage bound.
     - high
     - The code names the capacitors near and far and writes the SPEF slots by position (Reduction).
     - Built. lib/broscil/reduction/reduced_spef.tcl names the capacitors near and far and writes ``*C2_R1_C1`` near first; tests/reduction/reduction.test reads the slot order from a written file, reduces this very net back to itself, and has OpenSTA's ``report_dcalc`` Ceff on a 3 kohm, 200 fF line read as full and as reduced SPEF agree within 1 %. flows/reduction.tcl does the same on every structure with a Ceff in every run. The planted swap, tests/faults/swapped_pi.patch, is a ``[[fault]]`` of signoff/broscil.toml; on it that test fails, OpenSTA's Ceff on the line moving +41 % (rise) and +66 % (fall). The review of the reduction is below (RD-1 onwards).
   * - DR-2
     - sg13g2_inv_1 (about 3 kohm) has tables up to 0.3 pF and 2.507 ns, but a wire of twice its resistance is 2 to 5.7 pF and gives 13 to 24 ns of slew, while unloaded fast-corner rings run 8 to 16 ps, under the 18.6 ps first index. Every delay calculation would extrapolate by up to 10 times without a word.
     - high
     - Structure lengths give a wire-to-driver resistance ratio of 0.02 to 1 for sg13g2_inv_1 at the typical corner and at most 1.5 pF; index ranges come from the shuttle at every corner, down to 5 ps; any read outside a table is an error (Structures; Cell netlists and characterisation).
     - Built. Any read outside a table is an error in Broscil's interpolation: tests/library/table.test has a case just past the last index that must fail. Sizing: ``check_sizing`` in flows/structures.tcl holds every line, comb and serpentine between 0.02 and 1 times sg13g2_inv_1's resistance from Broscil's Liberty, the lowest at most 0.05 and the highest at least 0.5, and ``extract_structures`` refuses a structure over 1.5 pF; tests/structures/structures.test has cases just past each limit in both orders and tests/structures/extraction.test a 2 pF structure that must be refused. Ranges: ``shuttle_ranges`` takes each cell's loads and slews at every corner from chains of the structures' full RC, slews from 5 ps (Corners and ranges in the user guide); tests/library/ranges.test checks every wire, input and far-end slew inside the committed tables of each cell and corner, with a wire just past the largest that must fail, and the reduction now computes a Ceff on every resistive structure.
   * - DR-3
     - A Metal1 plate of about 105 fF and 0.2 ohm behind sg13g2_inv_1 gives d ln f / d ln R of about 1e-5, so the equal-f and equal-IA contours cross at 0.004 to 0.06 degrees and the plan's 10 degree rule stopped the inversion at the first plate. Its linearised delta R of -1.2 to +0.5 kohm was refused as out of range.
     - high
     - Every structure gets its own row; R is marked not resolved where its propagated error exceeds 2 %, and C is then solved from f with R held at the extracted value; delta R is signed (Logic interconnect device method).
     - Not built yet. Pending ``mission:inversion`` (a plate must give "R not resolved" with C within 2 %; a serpentine near the driver's resistance must resolve R within 2 %) and ``mission:linearised``.
   * - DR-4
     - 17 timing groups on a 7 by 7 start grid with midpoint checks are 2,261 runs a corner; refined to about 9 by 9 they are 9,500 runs for three corners, 16 to 46 minutes on 2 cores at a 10 ps step and 75 to 300 minutes at 1 ps. Read as "2 % or 1 ps", the rule refines every nanosecond entry, about 27,000 runs a corner.
     - high
     - Refinement runs only in the main job (``bin/broscil flows/library.tcl -refine``); the refined index lists are committed in liberty/grids/ and CI simulates exactly those; the rule is the larger of 2 % and 1 ps; at most 6 points a decade of an axis and never fewer than 14 (RV-5), and a capped table is a row on signoff/pending (Cell netlists and characterisation; CI).
     - tests/library/table.test (a case just past 2 %, one just past 1 ps, and the cap), tests/library/rules.test (the cap of 6 a decade just past a whole number of points); the CI minutes on 2 cores stated in the README.
   * - DR-5
     - With wire resistance up to twice the driver's, ring periods run from 11 to 343 ns. Eight periods of the longest ring at a fixed 1 ps step are 2.7 million steps (about 3.2 hours) and about 250 GB of saved vectors, and 10 um ports give up to 1,640 sections a stage.
     - high
     - Window and step from an Elmore estimate of the period (step at most a 400th of it); only ring nodes and stage currents saved; 10 to 200 sections a net; step and section count each proven by halving (Rings; Extraction).
     - Partly. Sections are built: each net has 10 to 200, and tests/structures/extraction.test halves the count of one structure a family, moving total R, total C and the Elmore delay by less than 0.5 %. Not built yet: the step and section halving on rings, f and IA within 0.05 %, pending ``mission:rings``.
   * - DR-6
     - For a 0.2 um Metal2 line at 0.21 um spacing, Sakurai and Tamaru give 0.117 fF/um a side, the bare parallel plate 0.085 and Magic's rule 0.232; at 4 times the spacing the formula falls below the parallel plate, as spacing over height (0.09 to 0.35) is outside its fitted range. A 15 % family bound would fail CI without saying which side is wrong.
     - medium
     - Each formula is used only inside its published range; a 2-D Laplace solution of the ITF cross-section is the reference for coupled lines (Closed-form check).
     - Built. ``check_closed_form`` compares every coupled line's C with Broscil's 2-D Laplace solution of its ITF cross-section within 10 %, and shows Sakurai and Tamaru beside it, marked out of range. tests/structures/laplace.test checks the solver against two plates through two dielectrics and a coaxial line (within 2 %) and a halved grid on this very Metal2 section (under 1 %); tests/structures/closedform.test gives the review's 0.117 fF/um in closed form and cases just inside and outside each range. The 2-D solution gives 0.121 fF/um a side here. With the kit's rules, Magic's sidewall rule is 87 to 95 % over the 2-D coupling at the minimum spacing, and 8 of the 9 coupled lines missed; the extraction of record now takes sidewall rules fitted to the 2-D solution (XR-1, XR-2, SR-1), and in the main job at 73e95c9 that wrote reports/closed-form.md all nine coupled lines lie within -7.5 to +5.1 % of it. The closed-form check's own review is below (CF-1 to CF-8), and the extraction of record's (XR-1, XR-2, SR-1 to SR-8).
   * - DR-7
     - For sg13g2_inv_1 at 18.6 ps and 108 fF, C VDD^2 is 0.156 pJ against kit internal energies of about 0.002 pJ. Subtracting it on a falling output gives -0.154 pJ, fails signoff's factor of 1.35, and would make OpenSTA's ring IA about 40 times low.
     - medium
     - Internal energy is VDD times the supply current's integral less leakage, less the load's C VDD^2 only on arcs whose output rises (Cell netlists and characterisation).
     - For the Liberty: tests/library/energy.test (one arc's energy computed from a simulated supply current by trapezoid sums, against the characteriser's figure) and the energy comparison of ``signoff run``. The ring IA from OpenSTA against ngspice is pending ``mission:timing_proof:power``.
   * - DR-8
     - If the layer-below term is nonzero only in even structures, its column in the odd design matrix is zero; tcllib's leastSquaresSVD then returns 0 for it with no error (1.3e11 with 1e-12 in one row). Even plates would be predicted 70 to 90 % low and the fitted permittivity reported as 0.
     - medium
     - Parity is assigned so that every regressor has at least two odd rows; rank and condition are checked with a relative singular-value floor, and a failure names the term (Structures; Logic interconnect device method).
     - Partly. The table is built: ``check_rank`` runs in flows/structures.tcl on the shuttle, squares per layer on the 15 serpentines and coupled lines and the area terms on all 27 structures (structure review SD-4), and names the first missing or dependent term; reports/structures.md gives both condition numbers. tests/structures/structures.test has a term in one odd structure, one even structure, a dependent term in both orders and a condition number just past 1e6, each failing with the term's name. Not built yet: the fit itself, pending ``mission:fit``.
   * - DR-9
     - A 30 um Metal1 plate fed by 0.16 um leads is 1 square (0.11 ohm) in closed form, but extraction sees about 0.18 ohm of spreading resistance at each lead, and with point ports the value grows as the mesh is refined, so the resistance gate fails on every plate.
     - medium
     - R is compared on lines and leads only; plates are not compared, with the reason written, because they are lumped C; ports span the lead width (Extraction; Closed-form check).
     - Built. Extraction has polygon ports across the lead's width (or the Metal1 pad) and cuts along the path: tests/structures/extraction.test refines the mesh on a straight wire (within 0.5 %), checks it against squares counted by hand, and converges an L corner within 0.5 %. reports/closed-form.md shows each plate's R as not compared, with the reason, and compares R within 2 % on the serpentines, coupled lines and comb spines; tests/structures/closedform.test checks the plate row's reason and R just past 2 % on both sides.
   * - DR-10
     - Every chain started at the enable NAND, so with sg13g2_nand2_2 left out of a corner's library after a miss, OpenSTA could link no chain: the proof of five passing cells could not run and CI failed on a permitted miss.
     - medium
     - Chains start after the NAND, the NAND is timed as its own chain, and that corner's ring predictions stand on the list under nand2_2's row (Timing proof).
     - Not built yet. Pending ``mission:timing_proof`` (a library without nand2_2 that still times the other cell and lists the ring prediction).
   * - DR-11
     - On structure 0 the stages next to the enable are slower (NAND 60.9 ps, the stage driving it 64.1 ps, interior 52.8 ps), so the mean-stage formula gave 2,759 ps against 2,711 ps from a direct 51-stage run: 1.8 % off, past its own 1 % check.
     - medium
     - Period = sum of the 11 measured stages + (N - 11) times the interior stage, which gave 2,711.4 ps; IA is built the same way (Rings).
     - Not built yet. Pending ``mission:rings:extrapolation`` (the direct 51-stage run per cell at the typical corner within 1 % in f and IA).
   * - DR-12
     - On a 360 ohm, 100 fF line behind sg13g2_inv_1, d ln f / d ln R and d ln IA / d ln R are both -0.035 while d ln f / d ln C is -0.946, so 0.1 % of noise in IA is 2.9 % in R, and a step change from 1 to 100 ps (f moves 0.23 %) moves R about 6.6 %, though the contours cross at 86 degrees.
     - medium
     - The error is propagated from the simulator's reproducibility through the inverse log Jacobian; grid and shuttle use the same step rule (Logic interconnect device method).
     - Not built yet. Pending ``mission:inversion`` (a round trip at this point that reports the propagated error, and a case just past 2 % that must be marked not resolved).

Second review
-------------

These cases were found by reading the plan and the specification after the
design review; the reviewer simulated nothing. None of the five rules is built
yet: you find each one as a pending row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 14 34 10 42

   * - Case
     - What it found
     - Status
     - Rule and where it stands
   * - CI times two cells
     - CI gates timed paths for sg13g2_inv_1 and sg13g2_buf_4 at the typical corner only, so a sg13g2_nor2_1 chain 14 % off at the slow corner would pass CI.
     - Not built yet
     - CI times at least one chain for every written cell and corner, on the structure with the largest error in the last main job, and fails when a written cell has no path result. Pending ``mission:timing_proof:every_cell_corner``.
   * - Mismatch in the extrapolation
     - Extrapolating an 11-stage ring to 51 stages weights each of the 9 interior stages by 1 + 40/9, which inflates mismatch variance about five times: 269 s^2 against 51 s^2 for 51 independent stages.
     - Not built yet
     - Rings with mismatch are not extrapolated: statistics run on simulated rings with N stated, or all 51 stages are simulated with independent draws. Pending ``mission:variation:no_extrapolation``.
   * - Seeds per die
     - One ngspice seed cannot hold a die's process values fixed while its replicates' mismatch varies.
     - Not built yet
     - Each die's process parameters are drawn once and written as constants into all its decks; mismatch is seeded per die, structure and replicate; a test checks that process values match within a die. Pending ``mission:variation:seeds``.
   * - Plates off the inversion grid
     - The grid's R axis starts at 0.02 times the driver's resistance, so plates lie outside it and their C cannot be solved.
     - Not built yet
     - Every inversion grid has a lumped-C column (R = 0); unresolved structures interpolate in linear R between that column and the first resistive one. Pending ``mission:inversion:lumped_column``.
   * - Keys of the measurement CSV
     - The measurement CSV has no die or replicate column, so a delta cannot be matched to its die.
     - Not built yet
     - Die and replicate columns in the CSV for simulated and silicon data; deltas against structure 0 of the same die; missing or duplicate keys are rejected. Pending ``mission:variation:csv_keys``.

Review of the driver waveform
-----------------------------

The characteriser's findings CR-1 and CR-4 to CR-6 of the plan's review are
built here: every arc is simulated with the driver waveform, a gate's output
edge measured from the six ring cells; pin capacitance is taken per edge;
table points are kept by their jobs; every window is checked for settling.
The build departs from the plan twice. Pin capacitance is the charge while
the input moves between its 20 and 80 % points, over that part of the swing,
not over the whole swing: the gate's edge takes about 3.07 slews from 0 to
100 %, so a whole-edge window still counted nearly all the Miller charge, and
chain stages that drive sg13g2_nand2_2 came out up to 12 % slow in OpenSTA.
And a stacked node's subthreshold tail falls as 1/t, so no window ends with
the supply exactly at leakage; the check bounds the excess current instead.
Decks integrate with Gear's method, because the trapezoidal rule left a
numerical supply current of tens of nA after every edge.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - ID
     - Failing case
     - Status
     - Fix and where it stands
   * - CR-1
     - A straight-ramp input: chains of sg13g2_inv_1 and sg13g2_nand2_2 ran 3 to 8 % fast on paths and up to 9.8 % on stages in OpenSTA.
     - Built
     - The driver waveform, declared as ``normalized_driver_waveform`` in the Liberty and as ``[models] waveform`` in signoff/waveform.toml. tests/library/chain.test gates the paths at 10 % in CI; reports/waveform.md gives both Liberties' chains.
   * - CR-4
     - Pin charge over the whole window made rise and fall equal and counted Miller charge.
     - Built
     - Charge between the input's 20 and 80 % points, per edge; capacitance.test against an ideal capacitor on a pin whose edges differ; the whole edge's figure is reported beside it.
   * - CR-5
     - Points keyed by corner name, slew and load.
     - Built
     - Figures are kept by the job's key and the settling bound; points, estimates and leakage are cleared on each call; char-2.1 redefines a corner at 125 C and must see a new delay.
   * - CR-6
     - The window ended while nand2_2's stack node still settled.
     - Built at typ_1p20V_25C
     - The supply's excess over leakage at each window's end, held for the window's length, must be under 1 % of the edge's supply charge; a window that fails is doubled, at most four times. char-1.2 to 1.6 and 1.12. WR-2 and WR-3 below stand against it.
   * - PC-1
     - A 96.6 ps source into 23.4 fF-loaded cells hid the Miller charge; OpenSTA ran 16 % early where nets carry several inputs.
     - Built
     - Pins sit behind two fanout-four sg13g2_inv_1 stages, outputs at 5 fF; chain-6.x.
   * - PC-2
     - The 20 to 80 % charge ran OpenSTA 11.7 % late on single-input nets at fast and 10.9 % early on five-input nets at slow.
     - Built
     - Pins take their charge by the output's delay crossing; chain-7.x, 8.x.
   * - PC-3
     - Twelve open nand2_2 inputs a net: OpenSTA 11.8 % early at fast; no rise and fall capacitance held that and bare nets within 10 % (best 10.1 %).
     - Built
     - A path through a net of eight or more inputs: 15 %; chain-1.8 to 1.11.

One fresh reader took commit 3b96c38: the waveform, characteriser, Liberty,
chain and test code, the decks, signoff/waveform.toml and the author's notes,
with the plan's Cell netlists and characterisation, Runs and jobs, and
Checks and where they run, and CR-1 and CR-4 to CR-6. It ran the waveform's
measurement, a characterisation on the committed grids, ``signoff run
--only rebuilt``, 27 chain timings (chains of inv_1 alone, of nand2_2 through
B, 1 to 150 fF, 20 to 300 ps), window sweeps from one to 64 windows at typ and
to 16 at slow_1p08V_125C and fast_1p65V_m40C, Gear against the trapezoidal
rule, and four of the test files. Run means the reader ran it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - WR-1
     - The committed Liberty of 3b96c38 held the whole-edge pin capacitance of an earlier state of the code (inv_1 A 3.054 and 2.956 fF against 2.418 and 2.392); ``signoff run --only rebuilt`` failed on 9 entries, and reports/waveform.md was missing (run).
     - high
     - The main job ran again at the fix's commit; its Liberty, grids, waveform and reports are committed together.
     - ``[[rebuilt]]`` in CI.
   * - WR-2
     - At slow_1p08V_125C, nand2_2 B at 18.6 ps and 1 fF ends at 1.98, 1.41, 1.20, 1.09 and 1.03 % of its charge through four doublings: a 1/t tail makes the excess times the window a constant, so the slow corner can't pass the 1 % bound (run).
     - high
     - Not fixed here: this issue builds typ_1p20V_25C only. A settling rule that a 1/t tail can meet at every corner is a part not built yet.
     - Pending ``mission:char:settling_rule``, before the slow corner is characterised.
   * - WR-3
     - The bound is taken against the whole supply charge, the load's C VDD^2 included, while the Liberty holds internal energy: nand2_2 B at 96.6 ps and 23.4 fF passes at 0.36 %, yet its rise energy grows 2.8 % from one to sixteen windows and 3.9 % to 64 (run), as CR-6 found.
     - medium
     - Not fixed here, with WR-2: a rule for the energy of a node that never settles (a stated window, or the ring's half period) belongs with it.
     - Pending ``mission:char:settling_rule``.
   * - WR-4
     - The chain deck read each net's level at the stop itself, and ngspice refused it in 4 of 16 chain runs (run).
     - medium
     - The level is read one step before the stop.
     - chain.test's timed chains.
   * - WR-5
     - The shape is measured behind a 60 ps first stage only: behind 300 ps, a chain of inv_1 at 5 fF has stages 8.7 and 9.2 % slow and the mixed chain 9.2 %, past 5 % or 2 ps; paths stay within 2.1 % (run).
     - medium
     - Not fixed here: the stage bound is the timing proof's gate, which is not built. The shape's dependence on the driving slew is a part not built yet.
     - Pending ``mission:char:waveform_input_slews``.
   * - WR-6
     - chain.test gates whole paths only; with whole-edge pin capacitance it passed at +7.9 % while stages were 12 % slow (run).
     - low
     - None here: the issue asks the chain test to report stages, and the timing proof gates them at unseen points.
     - ``mission:timing_proof``.
   * - WR-7
     - No case just past several limits: the doubling cap, the chain's halving bound, the edge that must fit its window, the flow's 1e-4 waveform comparison, the chain's threshold, derate and voltage checks (read).
     - low
     - Cases added for the doubling cap (char-1.12), the edge that overruns its window (waveform-6.4), the comparison just either side of 1e-4 (waveform-5.5, 5.6) and a Liberty's threshold, derate and voltage (chain-4.6 to 4.8). The chain's halving bound has no case past it.
     - The tests named.
   * - WR-8
     - Gear's delays differ from the trapezoidal rule's by up to 0.010 ps, not 0.001 ps (run).
     - low
     - The guide says 0.01 ps.
     - The reader's run.
   * - WR-9
     - Figures were kept by the job alone, so a lowered settling bound reused figures checked against the old one; the Liberty's waveform rows take the rise thresholds only (read).
     - low
     - Figures are kept by the job and the bound; the Liberty refuses rise and fall slew thresholds that differ.
     - waveform-5.8 for the thresholds; the key by the bound has no test.

The reader found these sound: the shape measured again equal to the
committed one, taken from ngspice gate edges only, never from the kit's
tables; the Liberty's waveform rows and the deck's source spanning one slew
from 20 to 80 %; OpenSTA reading the Liberty with no warning and ABC mapping
it; the 20 to 80 % pin window across eight other chains (paths within -1.0 to
+3.7 %, against +5.4 to +8.6 % with whole-edge values); Gear's slews and
energies (0.01 ps, 0.02 to 0.04 %) and its step halving (0.01 ps); and CR-5's
redefined corner.

Review of the structures
------------------------

The structures added design choices the plan did not spell out: via stacks
from Metal2 and Metal3 down to a Metal1 pin pad, plates of 25 um tiles and
planes of 29 um strips under the kit's slit rule, capacitance spread over the
resistor nodes at Magic's area and fringe rates, a fine network merged to the
section count, and the fit terms computed from the drawing. One fresh reader
took the plan, the design review, the field notes, the code and the last run's
report, and worked cases on the shuttle's own extraction (probes in KLayout,
Magic, OpenSTA and ngspice on one thread). Run means the reader ran it;
estimated means worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SD-1
     - The comb's squares counted its fingers, which carry no current: structure 16 had 9,798 squares against 797.5 on its path. Fitting the odd rows' extracted R put the combs 350 to 770 % off and the even serpentines negative (run).
     - high
     - Squares count the driver-to-load path only; a comb's fingers count for capacitance.
     - tests/structures/structures.test rank-1.14 (structure 16 at 797.5 squares).
   * - SD-2
     - With area over distance alone, C of plates, combs and serpentines is 6 to 57 times epsilon A/h, so a fit of the odd rows on Magic's C predicts the even serpentines 39 to 71 % low and plates up to 163 % high; one or two edge terms still leave -24 to +65 %. Serpentine folds 2 um apart shield each other's fringe inside Magic's 8 um halo (run).
     - high
     - Not fixed here: the fit needs fringe terms and a closure test, and the serpentine spacing may change with them.
     - Pending ``mission:fit``, with the measured figures.
   * - SD-3
     - The via-array term equals 2 on every Metal2 structure and 4 on Metal3, so the fit can tell it from a layer offset only through the intercept: 7.3 ohm of standard deviation at 1 % noise against 2.25 ohm a level (run).
     - medium
     - The via arrays are counted (``via_levels``) but are no fit term; their resistance is the ITF's, a known offset.
     - tests/structures/structures.test regressors-1.16; subtracting the offset is pending ``mission:fit``.
   * - SD-4
     - One matrix held resistance and capacitance terms over every row, so plates and combs, whose R can't be resolved, supported the squares terms (estimated).
     - medium
     - Two matrices: squares per layer on the serpentines and coupled lines, the area terms on every structure.
     - tests/structures/structures.test rank-1.1 and rank-1.15 (an even Metal3 line taken away fails with the term); rows limited to structures whose R resolves are pending ``mission:fit``.
   * - SD-5
     - The section count was never checked after merging; each comb finger kept its junction, so a comb had at least twice its fingers in sections whatever was asked, 303 at 200 asked (run).
     - low
     - Dead-end branches fold into their branch point when a net would exceed its count, which keeps the Elmore delay at the load; every net is checked for 10 to 200 sections.
     - tests/structures/extraction.test extraction-2.7, 2.8 and the halving of an 80-finger comb.
   * - SD-6
     - The OpenSTA read check passes while OpenSTA extrapolates the Liberty: sg13g2_inv_1 sees 0.82 to 0.98 pF on the minimum-spaced coupled lines, against a last load index of 0.3 pF (run).
     - low
     - Not fixed here: the index ranges come from the shuttle in the six-cell work.
     - Pending ``mission:char:shuttle_ranges``; the report says so.
   * - SD-7
     - The report said every pin sat on the structure's own layer, where 18 structures end in via stacks; the plan's plates are under 1 ohm, where these are 7 to 17 ohm with their leads and straps (run and read).
     - low
     - The report's via text is written from the geometry; the plates' resistance goes to the reduction's lumped-C rule.
     - reports/structures.md; pending ``mission:reduction``.

The reader found these sound: KLayout's R against the ITF's sheet resistances
once the comb's squares are corrected (within 0.6 %, run), the via stack at
2.25 ohm a level, R and the Elmore delay unchanged from 10 to 200 sections on
seven structures (run), the C spread (under 0.5 % of Elmore delay, estimated),
Magic's plate C against the kit's rates by hand, DRC attribution by cell and
the slit rule (a 31 um strip flagged in its own cell, run), and structure 0's
zero-ohm net in OpenSTA.

Review of the closed-form check
-------------------------------

The closed-form check added choices the plan did not spell out: one
homogeneous dielectric at an equivalent height for the formulas, Yuan and
Trick beside Sakurai and Tamaru, the 2-D solution as the reference for
serpentines and combs as well as coupled lines, the split of each structure
into parts, and the suspect text. One fresh reader took commit 11964a5: the
solver, the check, the flow's end, the pending rows, both test files, the
architecture's Closed-form check and Extraction, DR-6, DR-9 and a run's
report. It ran small Tcl probes of the solver and the formulas; it did not
run the flow, the tests, Magic or KLayout, and it did not read the papers
behind the formulas. Run means the reader ran it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CF-1
     - Every tile edge took an open edge's fringe, though the tiles face each other 2 um apart: a facing edge keeps 21 to 52 % of an open one. The 2-D total of structure 26 was 48.95 fF where the split gives 43.33, and structure 23's error read +6.0 % where it is +11.8 % (run).
     - high
     - A tile's edges are open or facing; a facing edge takes a 2-D section of the tile row (``gap``), and the closed form counts no fringe there; a strap between tiles counts its area only.
     - tests/structures/closedform.test closedform-8.1 (two Metal3 tiles: 150 um open, 50 um facing). In the main job structure 23 misses at +12.3 %.
   * - CF-2
     - Yuan and Trick carried no range, so every line outside Sakurai and Tamaru's read as inside: they are 25 % over the 2-D solution on the minimum Metal3 line and their tile edge 28 to 33 % under it. A straight Metal3 wire extracted at its own 2-D value missed at -18.9 %, and one 25 % high passed (run).
     - high
     - Yuan and Trick, and the edge split made from them, are never inside a range; where no formula is inside its range the 2-D solution is the reference. No structure of the shuttle lies wholly inside a range, so every C is compared with the 2-D solution and the report's cross-section table puts each formula beside it. Not done: the reader's guard that a closed-form reference lie within 5 % of the 2-D solution, since 5 % is not a limit of the specification and no structure takes the closed form as its reference.
     - closedform-3.7, 3.7b, 4.7b (the Metal3 wire passes at its 2-D value), 4.7c and 4.7d (the closed-form path on parts inside a range).
   * - CF-3
     - The suspect text compared every miss over a plane with the rules to the substrate, and a plate's fringe with a minimum line's: a made-up miss of structure 24 at -12 % was told "none of these lies on the side of the miss", while Magic's overlap rule is 7 % under the ITF (run).
     - medium
     - Magic's overlap and side-overlap rules are read and compared; the fringe rule is compared beside a line's edge and a tile's; each family points at the rules over what lies under it.
     - closedform-8.4, 8.5 and 8.6.
   * - CF-4
     - The comb's R counted the spine's squares alone, but each finger's root takes 0.17 to 0.18 squares off in the extraction, 1.3 % of a Metal1 spine: a 3 % high extraction would pass, and a comb at 5 times the spacing would miss when right (run).
     - medium
     - Each root's squares are solved in 2-D as a drawn sheet with and without the finger: -0.156 squares. The combs' R errors fell from -1.4 % to -0.11 to -0.19 %.
     - closedform-8.2 and 8.3; laplace-2.6 (a sheet's L corner, 0.5545 squares against 0.559) and 2.7 (a straight sheet).
   * - CF-5
     - The pending check compared keys only: a row saying +1.0 % stood for a miss of +19.6 % (run).
     - low
     - Each row starts with its figure's letter and signed error, which must lie within half a point of the run's.
     - closedform-7.2b and 7.2c.
   * - CF-6
     - The solver's tests were one-dimensional or circular; no box edge met an independent value.
     - low
     - A thin strip in air against Hammerstad and Jensen, and a sheet's L corner.
     - laplace-2.5 (within 0.01 %) and 2.6.
   * - CF-7
     - The grid proof bounds the move, not the error: three grids on the isolated Metal1 line put the first grid 0.8 % high where halving moved it 0.58 % (run).
     - low
     - The report states that the first grid's own error is about 4/3 of the move; the figures stay on the first grid, since halving every section costs four to eight times the time.
     - reports/closed-form.md, grid section.
   * - CF-8
     - Stacked pads were counted as free metal, and the lead inside a pad as lead: up to 0.39 fF, 0.9 % of structure 26 (run).
     - low
     - A via stack counts the Metal1 pad's area and the top pad's open edges; the lead inside it is taken off.
     - closedform-8.1, whose sum holds both stacks.

The reader found these sound: Sakurai and Tamaru's constants and ranges as
usually quoted and the hand values of the tests, the equivalent heights and
plates, the coupled section's charge as the coupling to one neighbour, the
array pitches, the corner squares and via count, the open side (doubling it
moved an isolated line 0.1 to 0.5 %, run), and the plane's 2 um margin (2.8 %
of a tile edge over the plane, 0.3 % of structure 24).

Review of the extraction of record
----------------------------------

The extraction of record adds what the plan did not spell out: Magic's
reading of an offset (truncated toward zero to 0.01 um, and a negative one on
that grid read one step nearer zero), so the fit takes its offset on that
grid and the writer writes it half a step further out; a pair of lines per
layer through Magic that proves the written rules read as fitted; the kit's
rules as a second Magic run, reported and never read downstream; and the
closed-form check reading the written rules back. One fresh reader took the
change on top of commit ac964d9: the diff, lib/broscil/sidewall.tcl, its
tests, the changed parts of extract.tcl and closedform.tcl, the kit's Magic
files, the architecture's Extraction, Closed-form check and Checks and where
they run, XR-1 and XR-2, and a structure flow's reports. It ran
tests/sidewall.test on a copy, Magic pairs over offsets from -0.15 to
+0.60 um, 2-D solutions at 1 to 10 times the minimum spacing on Metal1 to
Metal3, alternative fits, and Magic on the run's GDS with refitted rules. It
did not rerun the structure or reduction flows or the other tests, read
Magic's source, or measure offsets on layers other than Metal2. Run means the
reader ran it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - XR-1
     - The plan's case: a rule fitted on two isolated lines leaves Magic 8 to 15 % high on four of six Metal1 and Metal2 coupled sections, since one side of the alternating section couples about 10 % less.
     - high
     - Built. ``fit_sidewall_rules`` fits each layer's rule to the coupling per side of the shuttle's alternating section; the extraction with it is the extraction of record.
     - The closed-form check through Magic with the fitted rules: all nine coupled lines within 10 % of the 2-D solution (-7.5 to +5.1 %) in the main job at 73e95c9, after the refit of SR-1.
   * - XR-2
     - The plan's case: fitted to the solver, the coupled lines would pass by construction, and no solver test placed two conductors side by side.
     - medium
     - Built. The fit takes 1.25, 1.5, 3 and 5 times the minimum spacing (1.5, 3, 6 and 10 until SR-1) and refuses a factor the shuttle draws; the check judges the drawn 1x, 2x and 4x. The solver's side coupling is tested against two thin coplanar strips in closed form (conformal mapping, a ratio of complete elliptic integrals).
     - laplace-4.3 (+0.38 %) and 4.4, the gap doubled (+0.33 %), both within 1 %; sidewall-1.11 (1, 2 and 4 each refused), 1.11b (1.25 taken); the fit's spacings in reports/closed-form.md.
   * - SR-1
     - value / (spacing + offset), fitted at 1.5 to 10 times the minimum, lands 7.6 % (Metal1), 13.4 % (Metal2) and 15.8 % (Metal3) under the 2-D coupling at the drawn minimum, with offsets of +0.13 to +0.30 um; structures 10 and 13 miss at -13.0 and -15.6 % (run). Fitting at 1.25, 1.5, 3 and 5 times the minimum puts all nine coupled lines within -7.5 to +5.1 %, at the cost of 3 to 14 % low per-side coupling at 10 times (run).
     - high
     - Built in the issue 'Sidewall fit over the shuttle's spacing span': the fit takes 1.25, 1.5, 3 and 5 times the minimum, which still excludes the drawn 1x, 2x and 4x; the 1x lines are an extrapolation 20 % below the nearest fit point, and the report says so. In the main job at 73e95c9 the rules are 33.154 / (s + 0.11), 42.211 / (s + 0.16) and 45.094 / (s + 0.19), worst over the fit -2.06, +2.72 and +3.65 %, and the nine coupled lines lie within -7.5 to +5.1 % (structure 10 -5.8 %, 13 -7.5 %); their rows left signoff/pending. A fit takes three spacings at least.
     - reports/closed-form.md, Structures and Sidewall rules; sidewall-1.6 (two spacings refused), 1.6b (three points of 42.211 / (s + 0.16) against the rule worked in closed form, within 0.5 %), 1.11, 1.11b, 1.13, 1.14 and 3.7.
   * - SR-2
     - Magic reads a negative offset that lies on its 0.01 um grid one step nearer zero: -0.03 applies as -0.02, 5.3 % less coupling at 0.21 um than the rule states; the pair tests at 0.63 um with a 2 % bound could not see it (run).
     - medium
     - The writer writes each offset half a step further from zero (-0.035 for -0.03), and ``check_magic_tech`` extracts a pair per layer at the minimum spacing with the written and the kit's rules and stops the run beyond 0.5 %.
     - sidewall-1.3b, 1.3c, 3.3 (pairs at 0.21 um with -0.03 and +0.24), 3.5, and 3.6 (a technology that does not hold the fit must fail); the pair table in reports/closed-form.md.
   * - SR-3
     - signoff/pending kept the reduction rows of the kit's C (679.1 fF on structure 7, rows for 12 to 14), and the structure row's 0.97 pF (reasoned).
     - medium
     - Rows rewritten from the reduction of record; structures 12 to 14 now have a Ceff.
     - flows/reduction.tcl's pending check in every run.
   * - SR-4
     - No test fixed the per-side coupling that the fit, the report and the pair check all take from ``closed::solve``; a doubled coupling would pass every test (reasoned).
     - medium
     - A charge-balance case on the Metal2 section at 0.21 um.
     - closedform-1.12: the two ground lines' charges within 0.1 %, twice the coupling under the total by a positive amount below an isolated line's C.
   * - SR-5
     - Nothing tied the rules Magic read to the fit that the report prints (reasoned).
     - low
     - ``check_closed_form -rules`` reads the written rules back, as Magic applies them, and stops when they are not the fit's.
     - closedform-6.6c.
   * - SR-6
     - The written technology keeps the kit's corner sidewall lines (hrhc, lrhc, hrlc, lrlc) beside the fitted nominal ones: an ``ngspice(hrhc)`` extraction would give Metal1 245 aF/um at 0.18 um against 111 nominal (run, by arithmetic on the file).
     - low
     - Not done: nothing extracts at a corner yet, and how the corners scale is the variation work's to set. Pending ``mission:extraction:corner_sidewall``.
     - none yet.
   * - SR-7
     - The kit's column applied the kit's offsets as written: Metal1 at 0.18 um was reported at 233.62 aF/um where Magic applies -0.05 and gives 221.0 (run).
     - low
     - One procedure, ``sidewall::magic_offset``, gives Magic's reading for both columns and for the read-back.
     - closedform-1.11, 8.7; sidewall-3.2 (the kit's rule through Magic at 0.21 um within 0.5 %).
   * - SR-8
     - Only a block headed exactly ``variants ()`` counted as nominal; a sidewall line in ``variants (),(lvs)`` or ``variants *`` would stay beside the fitted one (reasoned; the kit has none).
     - low
     - The writer parses the variant list and stops on a Metal1 to Metal3 sidewall line in a block that the nominal style shares with others.
     - sidewall-2.7b.

The reader found these sound: only the three sidewall lines and the include
paths differ from the kit's files, every structure without coupled lines has
the same C with both technologies to 1e-4, the record and the kit's column
are not swapped downstream (extraction-5.5, closedform-7.4 and 8.7 would
catch it), a missing include crashes Magic loudly, and the fit's algebra.

Building the coplanar-strip test showed that ``laplace::mesh`` grades each
key interval from 400 equal steps, so a long interval beside a fine line
comes out coarse at that line: the test adds keys growing threefold from the
strip. The sections of the closed-form check were left as they are; their
halving moves (under 0.6 %, reports/closed-form.md) bound the effect.

The fit spacings moved later (SR-1 above), and that work found one more case
itself; the reader did not see it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-9
     - The fitted rule belongs to minimum-width lines among grounded neighbours, and Magic applies it whatever the width. On two isolated 0.5 um lines over the substrate, solved in 2-D in the main job at 73e95c9, it lies 17.6 % (Metal1), 20.2 % (Metal2) and 22.8 % (Metal3) under the coupling at 0.21 um, and 3.6, 18.9 and 29.5 % under it at 3.2 um. The plan quotes +18 % at 3.2 um on Metal1 from another field solver; Broscil's solver moves its Metal1 coupling at 3.2 um by 1.7 % with the side margins doubled and by 1.0 % on a halved grid (run here, not by the reader), and the substrate's place under the ITF's Trench layer, which is open, is one difference between the two set-ups (reasoned).
     - medium
     - The closed-form report states the rule's scope and gives the isolated pairs per layer; the user guide says to use the written technology for the shuttle's wires only.
     - sidewall-3.8 (the pair at 0.21 um between one and two times the parallel plate of its facing sides, 8.854 aF/um x 4.1 x thickness / spacing); reports/closed-form.md, Sidewall rules.

Review of the reduction
-----------------------

The reduction departs from the plan in its Ceff: the plan named Qian,
Pullela and Pillage's ramp driver, which missed the ngspice playback by 14
to 18 % on structure 1, and the build uses Dartu, Menezes and Pileggi's
Thevenin driver in the plan's iteration. It also had to work round OpenSTA's
reading of ``*R_NET``. One fresh reader took commit 6cae5b5: the reduction
library, flow, OpenSTA script, playback deck, tests, fault patch, pending
rows and a run's report, with the architecture's Reduction, Rings and Timing
proof and design review DR-1, DR-2 and CR-4. It ran Tcl probes, OpenSTA's
full-against-reduced check on structures 1, 6, 16 and 22, OpenSTA path
reports on structure 1, and two of the run's playback decks with extra
measures at the load pin; it did not run the flow, the tests or signoff.
Run means the reader ran it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RD-1
     - OpenSTA adds no load pin capacitance to a pi it reads, and the reduced SPEF held the wire alone. The 1 % check ran on structure 1 only, where the pin is 1.2 % of C and the error -0.6 %; on structures 22 and 6 OpenSTA's Ceff on the reduced SPEF was 10.3 % under the full SPEF's, structure 22's driver 6 % fast, and structure 0's pi had no capacitance (run).
     - high
     - The written pi and ``*RC`` hold the load pins' rise capacitance, and the companion file's falling pi their fall capacitance (RF rows below); OpenSTA's check runs on every net with a Ceff.
     - In the run that wrote reports/reduction.md every net agrees to 0.00 %. reduction-5.2 (the C and Elmore delay with the pin by hand), 5.4b (a reduced SPEF without the pin, where it is a tenth of C, must miss 1 %), 5.4c (a net reduced without a Liberty is refused).
   * - RD-2
     - Both checks judged the driver pin only. On structure 1 OpenSTA's arrival at the load pin on the reduced SPEF was 6.0 % (rise) and 5.3 % (fall) early against ngspice with the load cell, its wire delay 11 to 15 % short; an ``*RC`` 1000 times off would have passed (run).
     - high
     - OpenSTA's wire delay to the load pin on the reduced SPEF is judged against the full SPEF's at the same 1 %; the playback measures the load pin's delay and transition in ngspice, and the report puts OpenSTA's arrival beside it. Judging the stage against ngspice is the timing proof's.
     - The planted fault tests/faults/elmore_in_ps.patch (Elmore delays in ps under a ns unit) must fail reduction-5.4; ``signoff run`` plants it. The remaining gap, OpenSTA's Elmore-based wire delay, stands in ``mission:timing_proof`` with the run's figures.
   * - RD-3
     - The full-RC deck ended in the load cell while Ceff counts the Liberty's pin capacitance, which draws as about 2.2 fF, not 3.095, up to the 50 % point: every judged row leaned slow by up to 1.7 %, and structure 0 (10.5 % off) could not fail (run).
     - medium
     - The judged full-RC deck ends in a capacitor of the load pin's Liberty capacitance of the edge, so the playback tests the reduction alone, structure 0 included; the run with the load cell is reported beside it as the pin capacitance's figure.
     - Structure 0 plays back at 0.00 % in the flow. With pin capacitance taken between the slew thresholds (CR-4, built), the driver into it is 3.1 % (rise) and 2.3 % (fall) slower than into the load cell in the main job at d64cebd, against 10.5 and 9.3 % before.
   * - RD-4
     - Every Ceff was played back at 96.6 ps only, while a ring stage on structure 1 sees 1.0 to 1.3 ns; at 0.95 ns the falling Ceff is 9.7 % higher (run).
     - medium
     - Each net plays back again at its slow slew: the slower of its own load-pin transitions at 96.6 ps, held inside the slew index, as a ring stage on it sees.
     - The flow; in the run that wrote reports/reduction.md the worst is +3.0 % at 1.31 ns on structure 1.
   * - RD-5
     - The copy of the rising pi to the falling edge lived in one script, covered max only, and called OpenSTA commands that ``help`` does not list; another script would time a falling stage of structure 1 at 3.1 fF.
     - medium
     - sta/reduced_spef.tcl reads a reduced SPEF with its companion file, which sets the falling pi from Broscil's own falling model, and gives min the wire where OpenSTA holds none; it fails when OpenSTA lacks a command or a driver ends without a pi. The pending row ``opensta:r_net_fall`` says every script must read a reduced SPEF so.
     - reduction-5.4 (both edges within 1 %), 5.8 to 5.8f (refusals), 5.8g (min paths within 1 % on both edges).
   * - RD-6
     - The fixed-point iteration took 15 of its 20 steps behind sg13g2_nand2_2 on structure 1, and the cap was tested with the ramp driver only (run).
     - medium
     - The plan's iteration stands. Lines of 3 to 30 kohm and 100 to 250 fF behind sg13g2_inv_1 and sg13g2_nand2_2 at 96.6 ps and 1.26 ns took 16 steps at most, and fewer at stronger shielding. No fallback to the ramp driver is taken where the ramp cannot be fitted: the net fails.
     - reduction-2.14 and 2.15 (the Thevenin Ceff settling at step 20 and failing past it), 2.18 (a shielding under 0.4 within the cap), 2.10 and 2.11 (the fit just either side of its limit).
   * - RD-7
     - Ceff started at the total C, so a net was refused for that first read alone: structure 9 settles inside the table on both edges (run).
     - low
     - Ceff starts at the lesser of the total C and the last load index; only a read the iteration needs fails, and the row names the load read.
     - reduction-2.16 and 2.17; structure 9 has its Ceff in the run that wrote reports/reduction.md, and seven coupled lines stand as ``reduction:NAME:ceff``.
   * - RD-8
     - The plan's Reduction section still names the ramp driver, and Broscil's Thevenin step follows OpenSTA's, so reduction-5.5 compares the method with itself.
     - low
     - The departure is recorded here and in the guide; the plan is the shared architecture, which this project does not edit. The ngspice playback at two slews is Ceff's second computation; OpenSTA's Ceff is reported beside Broscil's as an agreement check, not judged.
     - reduction-6.3 and 6.4, the flow's playback.

A second fresh reader took commit e7e2889, which gave the reduced SPEF a pi
of each edge: the diff of the library, OpenSTA scripts, decks, flow and
tests, with the plan's Reduction section and RD-1 to RD-8. It ran the
reduction tests, OpenSTA probes of the min and max pi before and after the
companion file, a net with no wire, ten mutations of the code through the
tests, and the test line's playback at two slews with both input shapes; it
did not run the flow. Run means the reader ran it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RF-1
     - OpenSTA keeps an ``*R_NET``'s pi for max only, so min saw no wire on either edge: the test line's min arrival was 46.6 ps against 333.1 ps on the full SPEF (run).
     - medium
     - The falling pi is set for max and min, and min's rising pi from OpenSTA's max where min holds none.
     - reduction-5.8g: min arrivals at the load pin within 1 % of the full SPEF's on both edges.
   * - RF-2
     - A script that read a reduced SPEF without the companion file got a falling edge with no wire and no complaint; ``spef::sta_check`` was such a script (run).
     - medium
     - One entry point, ``broscil_read_reduced_spef``, reads the SPEF and its companion and fails when a driver ends without a pi on either edge in either analysis; both of the project's OpenSTA scripts use it, and ``spef::sta_check`` refuses a reduced SPEF without its companion.
     - reduction-5.3, 5.4 and 5.8g read through it.
   * - RF-3
     - A rise and fall swap inside the pin capacitance reader passed every reduction test, since the line is too large for the 1 % check to see 0.026 fF (run).
     - medium
     - Each edge's pin capacitance is compared with the Liberty's text read apart from the reader. A net with no wire, where the swap shows in OpenSTA, is checked by the flow on structure 0, not by a test.
     - reduction-5.8h.
   * - RF-4
     - A wrong driver name failed with OpenSTA's own TypeError; a delay to a pin off the net was ignored (run).
     - low
     - Both are refused with Broscil's message.
     - reduction-5.8e and 5.8f.
   * - RF-5
     - The playback's verdict moves about 2 points with the input shape at the slow slew: the test line at 1.31 ns plays back at +1.06 % (rise) with the driver waveform and +3.37 % with a straight ramp (run).
     - low
     - The playback drives the related pin with the driver waveform, the input the Liberty was made for; the straight ramp's figure is not reported.
     - The reader's run.
   * - RF-6
     - RD-1 and RD-5 still described the larger pin capacitance and the copy of the rising pi (read).
     - low
     - Both rows are rewritten above.
     - This table.

The second reader found these sound: the pin capacitance of the output's own
edge (a rising output sees each load's rise capacitance, for any sense), the
units through the companion file against OpenSTA's own reduction of the full
SPEF, eight of the ten mutations caught by the tests, and the playback driven
by the driver waveform.

The reader found these sound: the moment recursion and its units, the O'Brien
and Savarino formulas, Broscil's pi with the load pin against OpenSTA's own
reduction of the full SPEF (every printed digit), the Elmore delays in ns
under ``*T_UNIT 1 NS``, the slot order and the swapped-pi fault, the
determinism of the jobs and the branch order, and the step halving on
structure 1 (0.011 to 0.014 ps).

Review of the six cells at three corners
----------------------------------------

The plan's findings on the six cells (RV-1, RV-3 to RV-5) and the
characteriser's CR-2 and CR-3 are built here, with WR-2 and WR-3 of the
waveform's review. The build departs from the plan twice, each on a
measurement. The step is a fiftieth of the faster output edge, not of the
slower edge: at fast_1p32V_m40C a slow input into a light load switches the
output in a fraction of the input's ramp, and halving the slower edge's step
moved sg13g2_mux2_1 S's delay by 137 ps at 7 ns and 1 fF. And the settling
bound is taken against the point's peak supply current, not against the
edge's charge over the window, which a stacked node's 1/t tail holds constant.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - ID
     - Failing case
     - Status
     - Fix and where it stands
   * - RV-1
     - A step from the faster edge, held over the window, costs sg13g2_inv_1 at slow, 5 ps and 1.5 pF about 726,000 steps.
     - Built, changed
     - The input edge is resolved by its breakpoints and never sets the step; the step is a fiftieth of the faster output edge, from estimates at slews two a decade over each grid. Decks tighten ngspice's truncation error control (``trtol=1``, ``reltol=1e-5``), which took mux2_1 S at 5 ps and 0.47 pF from 4.7 ps to 0.18 ps off a 1 ps step. The main job halves the step at each table's four corners and its coarsest point (TR-4) for every side state; the library reports give each arc's largest move. tests/library/rules.test: the step with the input slower and with the output slower.
   * - RV-3
     - A one-cell sample library can't be mapped by ABC, and ABC's "network is combinational" warnings count as Yosys warnings.
     - Built
     - Every sample holds sg13g2_inv_1, sg13g2_nand2_2 and sg13g2_buf_4 (ABC also warns on a library with no buffer), a21oi_1 at typ_1p20V_25C and mux2_1 at fast_1p32V_m40C; tests/library/yosys.test maps the adder to every library with ``abc -liberty`` and ``strash; map``, and a library of two cells must fail with ABC's message.
   * - RV-4
     - nand2_2 is fed by every cell under test, so its slew axis must top at the largest far-end slew over all six rings.
     - Built
     - ``shuttle_ranges`` gives the NAND the largest slew into it from every cell's chain; tests/library/ranges.test checks every far-end slew, the enable NAND's included, inside each fed cell's tables, with a slew just past the last index that must fail.
   * - RV-5
     - A fixed cap of 14 points would cap every slow table.
     - Built
     - Geometric midpoints, at most 6 points a decade of an axis's range and never fewer than 14; tests/library/rules.test and tests/library/table.test, a range just past a whole number of points.
   * - CR-2
     - The transition of a multi-state arc came from the state with the largest delay: a21oi_1 B1's fall transition was 18 % low.
     - Built
     - One ``when`` arc per state and a default arc whose every table holds its own maximum; refinement checks every state's tables. tests/library/states.test picks each table's maximum in both orders, with the largest delay and the largest transition in different states.
   * - CR-3
     - A negative delay stopped the step.
     - Built
     - Only a transition of zero or less, or an output that moves before its input edge starts, stops it; tests/library/rules.test on each edge, and tests/library/states.test reads a negative delay in OpenSTA with no warning.
   * - WR-2
     - At slow_1p08V_125C nand2_2 B's stacked node kept the excess held over the window at 1.03 % of its charge after four doublings.
     - Built
     - The excess at each window's end is bounded at 1 % of the point's peak supply current over leakage; tests/library/char.test and tests/library/rules.test just past and just inside on each window.
   * - WR-3
     - The energy of a node that never settles grows with the window.
     - Built
     - Internal energy is the supply's charge over the stated window, the input edge, the estimated delay and ten output time constants; the tail after it is not counted, as the user guide says.

One fresh reader took commit 7895676 and the working tree while the first main
job of this change ran: the diff, ranges.tcl, the range chain deck, char.tcl,
the arc deck, decks.tcl, liberty.tcl, libread.tcl, table.tcl, the library and
main flows, signoff/broscil.toml, five test files and .ci/run, with the plan's
Corners, Cell netlists and characterisation, CI and Budgets, and RV-1, RV-3 to
RV-5, CR-2 and CR-3. It ran single decks in ngspice, OpenSTA 3.1.0 on copies
of the typical library and on Liberty files of its own, Yosys on both typical
libraries, and ``signoff run --only arcs`` on sg13g2_mux2_1 in a copy; it ran
no flow, no test file and no full signoff. Run means the reader ran it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR-1
     - ngspice prints a measure to six digits, so absolute times past 10 ns lie on a 0.1 ps grid and past 100 ns on 1 ps: mux2_1 S at 2.388 ns and 2.2 fF moved 0.1 ps in its transition on halving (the bound), where trig and targ measures give 0.028 ps (run). The first main job would have stopped on it.
     - high
     - Delay and transition are measured in the deck as differences with ``trig`` and ``targ``; the absolute output time only checks that the output does not move before its input edge.
     - The main job's step halving; tests/library/rules.test reads the difference measures.
   * - TR-2
     - OpenSTA's case analysis picks a ``when`` arc's delay but not its slew, which is the largest over every arc, the default's included, and ``report_power`` weights the ``when`` groups and the default alike: mux2_1 A0's output slews stay at 30.47 and 32.50 ps for either A1 tie, against 27.01 and 29.14 ps in the tied states' own tables (run).
     - medium
     - Not fixed here: it bears on the timing proof and OpenSTA's ring power, which are not built. They need a view of each library that keeps only the ring's tied state.
     - Pending ``mission:timing_proof`` and ``mission:timing_proof:power``, whose rows now name it.
   * - TR-3
     - The peak-current rule passes windows whose supply is far above leakage, so internal energy follows the window: nand2_2 B at 5 ps and 2.2 fF ends at 1.03 uA, 0.24 % of its peak and 17,800 times its leakage; its rise energy grows 11.46, 11.66 and 11.81 fJ over one, four and sixteen windows, and the tables run 4.9 % under a 40 ns window at typ and 6.0 to 6.35 % at slow (run).
     - medium
     - Not fixed here: an energy window common to every point of an arc (a closed-form 1/t tail to a stated time, such as half a ring period) is a part not built yet. The tables hold the charge over each point's stated window, as the user guide says.
     - Pending ``mission:char:energy_window``.
   * - TR-4
     - Halving only at the corners, where the estimates are exact; inside a table the interpolated output slew is coarser, and the step fell to 43.8 steps a fiftieth of an edge (run).
     - low
     - Each side state is also halved at the grid point where its simulated output edges give the fewest steps an edge.
     - The main job's step halving, reported per arc.
   * - TR-5
     - A falling output that has not finished draws no supply current, so the settling rule can't see it (no case found; edges used at most 44 % of their windows, run).
     - low
     - Each window also ends with its output within ``settle_share`` of its rail, or it is doubled.
     - tests/library/rules.test level-1.1 to 1.5.
   * - TR-6
     - At the cap, refinement split intervals from the lowest up, not where the miss was largest (read).
     - low
     - Intervals split in order of their miss, the largest first.
     - tests/library/table.test refine-3.1 and 3.2, the worst interval at the top and at the bottom.
   * - TR-7
     - The chain's enable NAND is driven by a 50 ps ramp, not by a stage: buf_4 on s10 gives a far-end slew 3.1 % higher at typ behind a real stage (run); behind sg13g2_nor2_1 at slow it came to 3.33 ns against 2.22 ns.
     - low
     - The returning NAND drives its own wire into a last stage of the cell, and its far end counts as the NAND's slew into the cell.
     - tests/library/ranges.test reads the five far ends.
   * - TR-8
     - A cell left out of a corner's library stayed in its sample (read).
     - low
     - The sample leaves out the same cells.
     - flows/library.tcl.
   * - TR-9
     - CI's minutes with the three samples were not measured (read).
     - low
     - Measured on a clean clone on 2 cores and stated in the user guide.
     - The user guide's CI paragraph.

Review of the rings
-------------------

One fresh reader took the plan's Rings, Runs and jobs and Budgets, design
review DR-2, DR-5, DR-11, RV-2 and RV-4, and the ring step as first committed
(f93a781): lib/broscil/rings.tcl, decks/ring/ring.sp, flows/rings.tcl and
tests/rings.test. It ran seven rings in ngspice on one thread (sg13g2_inv_1 on
structure 5 at typ, once in chunks and once as one plain transient;
sg13g2_nor2_1 and sg13g2_a21oi_1 on structure 10 at slow; sg13g2_buf_4 on
structure 1 at fast at the step and at half of it), computed the estimate and
step of all 504 full-RC and structure-0 rings without ngspice, and read the
rest. Run means the reader ran it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RG-1
     - CI fails at f93a781: tests/cases/rings_sample.csv is not committed, and the CI run of flows/rings.tcl reads it (read).
     - high
     - The main job writes it and it is committed with its report; CI stops first with a message naming the main job when it is missing.
     - .ci/run on a clean clone.
   * - RG-2
     - The synthetic ring gave every node equal rise and fall delays and equal slews, so naming a stage's figures by its input edge, or swapping rise and fall, would pass; and it ran one plain transient, so the transient run a period at a time had no known answer (read; the naming and the chunking were right in the reader's runs: a chunked and a plain transient agreed to all seven printed digits, run).
     - medium
     - The synthetic ring now has 50 ps rising and 100 ps falling edges and second edges shifted off half a period, so every stage's rise and fall differ, and it runs a period at a time as a ring does.
     - tests/rings/rings.test rings-2.2, 2.3 and 2.5.
   * - RG-3
     - The bound of a 400th of the period was only checked against the estimate, whose rule gives at most an 800th; a ring may run up to three times faster than its estimate, a step of a 267th of its period (read).
     - medium
     - After the run, the step is checked against a 400th of the measured period too.
     - tests/rings/rings.test rings-4.5: a ring at 0.45 times its estimate fails.
   * - RG-4
     - The halving proof covered only full-RC and structure-0 rings, though the lumped load is where ten steps a transition ran 0.8 % fast (read).
     - medium
     - sg13g2_buf_4 on structure 1's pi and lumped loads is halved too.
     - The halving table of reports/rings.md.
   * - RG-5
     - The plan's Budgets table counts 450 short rings and 2.3 s for an 11-stage ring; the main job runs 1,476, and the transition term sets the step on 335 of the 504 full-RC and structure-0 rings, up to about 22,500 steps and 60 s for sg13g2_buf_4 on structure 1 at fast (run).
     - medium
     - The guide states the main job's ring count, process time and wall time; the plan is not this project's to edit, so its table stands as written.
     - The user guide's Rings section.
   * - RG-6
     - The report called the window three times the count of estimated periods where it is 12.5, called the estimate's Ceff the stage's Ceff, did not report the spread of the measured periods, and did not say that a stage's IQ holds the next input's gate current, so that only the ring's total matches the Liberty (inv_1 at typ: 45.0 and 51.6 pA a stage against the Liberty's 65.4 and 31.2 pA, the totals 541.16 and 541.1 pA) (run).
     - low
     - The report says each; the summary gives the worst spread and the steps a period.
     - reports/rings.md.

The reader also found that two ``bin/broscil`` processes in one checkout
collide in ``signoff extract`` ("another run is using build/signoff/..."),
so a test run during a main job can stop it; this is written in the user guide.

Review of the regrouping
------------------------

The package was regrouped a folder a stage (common/, cells/, library/,
structures/, reduction/, rings/), with decks/ and tests/ in the same names,
reduce.tcl, rings.tcl, closedform.tcl and report.tcl split by step, and a check
that every package file is sourced exactly once. One fresh reader took commit
2bd8b43: the diff from 873d34a, lib/broscil/broscil.tcl, common/sources.tcl,
tests/all.tcl, tests/common/sources.test, the fault patches,
signoff/broscil.toml, the README's folder table, the guide's Design and Tests
sections and flows/. It ran the tests of common/, cells/, table, libread,
measure, spef and closedform, ``signoff run signoff/broscil.toml --only faults
-v`` (both faults caught), the old and the new package side by side, and
probes on copies: a file listed twice, a second source of util.tcl, a file left
out, a nested extra file, a swapped load order, a package of the same version
on TCLLIBPATH and a test file one folder deeper. It did not run the main job or
the whole test suite. Run means the reader ran it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - GR-1
     - The structure report's text names tests/library/ranges.test where the committed reports/structures.md still says tests/ranges.test, so a main job with every job reused rewrites a line of reports/ that is not a run stamp (read).
     - medium
     - The report names the test's new path. The main job at 8c62062, every characterisation, reduction and ring job reused, wrote liberty/ byte for byte and reports/ but for the run stamps, the run counts and that line; its reports/structures.md is committed, and the other reports keep the run at 73e95c9 that made their figures.
     - The main job at 8c62062: its diff of reports/ and liberty/.
   * - GR-2
     - sources-1.2 passed without loading the copy: with TCLLIBPATH naming the project's lib/, the loader's ``lappend auto_path`` lost to it, every file of the copy was never sourced, and the loose pattern still matched (run).
     - medium
     - The loader puts the package it is given first on auto_path and fails unless ``package ifneeded`` names that folder; sources-1.2 expects the exact message.
     - tests/common/sources.test sources-1.2 and sources-1.10 (TCLLIBPATH set to the project's lib/).
   * - GR-3
     - With TCLLIBPATH naming the checkout's lib/, ``signoff run --only faults`` caught 0 of 2: the patched copy's tests loaded the unpatched package (run).
     - low
     - bin/broscil and tests/common.tcl put their checkout's lib/ first on auto_path.
     - ``signoff run signoff/broscil.toml --only faults -v`` with TCLLIBPATH set.
   * - GR-4
     - tests/all.tcl matched its pattern against a file's name and its own folder only: a test one folder deeper was missed by ``library``, and no pattern picked structures/structures.test alone (run).
     - low
     - The pattern is matched against the path under tests/ without .test and against every folder in it.
     - A probe file in tests/library/nested/ picked by ``library``, ``nested`` and ``probe``; ``structures/structures`` picks one file.
   * - GR-5
     - The rule that each folder's first file creates its namespace was false: the reduction's, rings' and closed-form report's later files relied on another file of their folder, and reduced_spef.tcl on structures/spef.tcl; a reordered load stopped on an unknown namespace (run).
     - low
     - Each file opens every namespace it defines procedures in.
     - tests/common/sources.test sources-2.1: the files loaded in reverse order give the same procedures and exports.
   * - GR-6
     - Old paths stood in signoff/pending (tests/leakage.test), tests/cases/small.lib (tests/libread.test), the design review's rows, and the plan's Folders and Design tables (read).
     - low
     - The project's files name the new paths; the reviews' accounts of what a reader read or ran keep the paths of their commit. The plan is not this project's to edit.
     - ``git grep`` for the old test and deck paths finds only those accounts.
   * - GR-7
     - The library and the rings called the reduction's helpers for cell and net SPICE lines, Liberty thresholds and the 5 % or 2 ps judge, and the library's ranges called the rings' wire reader (read).
     - low
     - The helpers moved to cells/netlist.tcl, libread, the chain test and extract. Four calls still reach a later stage, by design, and the user guide names them: the ranges read the structures' wires, the Elmore figures use the reduction's moment recursion, the job pool reads the kit, and the pending list's capped-grid check reads the grids. Each stage keeps its report.tcl, and common/report.tcl holds the run stamps and signoff runs that every report uses.
     - tests/common/sources.test sources-2.1; the whole test suite.

The reader found these sound: the job keys (the deck templates moved byte for
byte, and a key hashes only the deck text and the kit and ngspice), the export
list and every ``::broscil::`` name used by the flows, tests and scripts, the
code that runs at load time, each test file run once, the fault command picking
exactly tests/reduction/reduction.test, and both patches applying at their kept
first lines.
