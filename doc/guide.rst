Broscil user guide
==================

Broscil turns the kit's standard cells into Liberty from its own ngspice runs,
draws, checks and extracts the wire structures that load its rings, and
reduces each structure's net to a pi model and an effective capacitance, and
simulates the rings of each cell on every structure. You
write a run script in Tcl; ``bin/broscil SCRIPT.tcl`` loads the package in
lib/broscil/ and sources it. flows/library.tcl measures the driver waveform
from the ring cells' own output edges and characterises the six ring cells
(sg13g2_inv_1, sg13g2_nand2_2, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1
and sg13g2_buf_4) with it at typ_1p20V_25C, slow_1p08V_125C and
fast_1p32V_m40C, on index ranges taken from the shuttle; flows/structures.tcl
draws, checks and extracts the shuttle; flows/reduction.tcl reduces its nets;
flows/rings.tcl simulates the rings; flows/main.tcl runs all four.

Design
------

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Reads
     - Writes
   * - Kit
     - ``load_kit``, ``set_operating_condition``
     - $PDK_ROOT/ihp-sg13g2
     - kit files, LEF areas
   * - Cell netlists
     - ``read_cells -config signoff/broscil.toml``
     - kit GDS through ``signoff extract``
     - build/extracted/CELL.spice
   * - Driver waveform
     - ``measure_waveforms``, ``choose_waveform``, ``write_waveform``,
       ``set_driver_waveform``
     - decks/library/waveform.sp
     - liberty/waveform.tcl, signoff/waveform.toml, reports/waveform.md
   * - Shuttle ranges
     - ``shuttle_ranges``, ``write_ranges``, ``read_ranges``, ``check_ranges``
     - build/structures/spef/, decks/library/ranges.sp
     - liberty/ranges/CORNER.tcl
   * - Characterisation
     - ``define_template``, ``define_cell``, ``char_library``
     - decks/library/arc.sp, decks/library/capacitance.sp,
       decks/library/leakage.sp
     - build/char/CORNER/jobs/KEY/
   * - Grids
     - ``write_grids``, ``char_library -grids``
     - liberty/grids/CORNER.tcl
     - liberty/grids/CORNER.tcl
   * - Liberty
     - ``write_library``
     - the tables, the driver waveform
     - build/lib/broscil_CORNER.lib and broscil_sample_CORNER.lib, copied to
       liberty/ by the main job
   * - Chain test
     - ``time_chain``, ``judge_chain``
     - tests/cases/chain.v and chain.sp, or another chain's .v and .sp
       there; a Liberty
     - build/chain/CORNER/
   * - Report
     - ``run_signoff``, ``write_report``
     - build/signoff/broscil/
     - reports/library-CORNER.md
   * - Reduction
     - ``reduce_nets``, ``write_reduced_spef``, ``check_reduction``
     - build/structures/spef/, the Liberty
     - build/reduction/spef/NAME.spef, reports/reduction.md
   * - Rings
     - ``simulate_rings``, ``predict_ring``, ``check_ring_tables``,
       ``write_ring_table``, ``write_rings_report``
     - build/structures/spef/ and pex/, decks/rings/ring.sp, each corner's
       Liberty
     - build/rings/rings.csv and stages.csv, reports/rings.md,
       tests/cases/rings_sample.csv

The package in lib/broscil/ has a folder a stage and a file a step, and
decks/, flows/ and tests/ use the same stage names. lib/broscil/broscil.tcl
lists the files in the flow's order; each file creates the namespaces it
defines procedures in, so none needs another loaded first.

.. list-table::
   :header-rows: 1

   * - Folder
     - Files
     - Commands
   * - common/
     - util, sources, measure, jobs, report, pending
     - ``set_var``, ``run_signoff``, the job pool, the pending list
   * - cells/
     - itf, kit, cells, netlist
     - ``load_kit``, ``set_operating_condition``, ``define_cell``,
       ``read_cells``
   * - library/
     - decks, table, waveform, char, liberty, libread, ranges, chain,
       report
     - ``measure_waveforms``, ``char_library``, ``write_library``,
       ``shuttle_ranges``, ``time_chain``, ``write_report``
   * - structures/
     - laplace, spef, structures, extract, closedform, closedform_report,
       sidewall, report
     - ``define_structure``, ``write_structures``, ``extract_structures``,
       ``check_closed_form``, ``fit_sidewall_rules``
   * - reduction/
     - pi_model, ceff, reduced_spef, playback, report
     - ``reduce_nets``, ``write_reduced_spef``, ``check_playback``,
       ``check_reduction``
   * - rings/
     - rings, table, report
     - ``simulate_rings``, ``predict_ring``, ``check_ring_tables``,
       ``write_rings_report``

A stage calls its own code, common/ and the stages above it in the table, with
four exceptions: the library's ranges read the structures' wires (the main job
extracts them first), the extraction's Elmore figures use the reduction's moment
recursion, the job pool reads the kit's .spiceinit, and the pending list's
capped-grid check reads the characteriser's grids.

decks/ holds library/ (arc.sp, capacitance.sp, leakage.sp, ranges.sp,
waveform.sp), reduction/ (playback.sp) and rings/ (ring.sp). flows/ holds a
run script a stage (cells.tcl, library.tcl, structures.tcl, reduction.tcl,
rings.tcl), main.tcl and pending.tcl.

Arcs come from each cell's function: for every input, Broscil lists the
states of the other inputs in which that input moves the output, and the
sense in each. A nand2 input needs the other input high; a mux2 select is
non-unate. Where several side states are allowed (a21oi_1 B1 over three A1
and A2 states, mux2_1 S over two data states of opposite senses, mux2_1 A0
and A1 over the other data input), the Liberty holds a ``timing`` and an
``internal_power`` group for each state under its ``when`` and ``sdf_cond``,
with that state's unate sense, then a default pair with no ``when`` whose
every entry is the largest over the states, table by table (design review
CR-2). OpenSTA 3.1.0 times every arc unless case analysis makes one ``when``
true, so a path with no constants takes the default's worst state.

Driver waveform
---------------

A stage in a real path is driven by a gate, whose edge has a long upper tail,
not by a straight ramp. Broscil drives every related pin with one shape, the
driver waveform, scaled so that its 20 to 80 % time is the index slew.

The library flow measures it first. Each of the six ring cells drives a stage
of its own kind and a lumped load of 5, 40 and 150 fF; the middle of three
stages is timed at 1, 5, 10, 20, ... 90, 95 and 99 % of its swing on both
edges. Each edge is normalised to its 50 % point and its 20 to 80 % time, and
the shape is the median at each share; its ends at 0 and 100 % continue the
first and last measured segments by a quarter of their length. The shape is
never fitted to the kit's tables.

.. list-table::
   :header-rows: 1

   * - File
     - Holds
   * - liberty/waveform.tcl
     - ``set_driver_waveform broscil_gate -shares ... -times ...``, sourced by
       the flow before characterisation
   * - signoff/waveform.toml
     - the same points as ``[models] waveform``, included by
       signoff/broscil.toml, so that ``signoff run`` simulates the same edge
   * - the Liberty
     - ``normalized_driver_waveform`` with a row per index slew, named on every
       input pin by ``driver_waveform_rise`` and ``driver_waveform_fall``

The main job writes both files; CI measures the shape again and stops when it
differs from liberty/waveform.tcl or signoff/waveform.toml by more than 1e-4
of the 20 to 80 % time. reports/waveform.md gives the measured edges, the
chosen shape with its scatter, the pin capacitance, the chains and the kit
median before and after.

Corners and ranges
------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - CI's sample
   * - typ_1p20V_25C
     - tt
     - 1.20
     - 25
     - inv_1, nand2_2, a21oi_1, buf_4
   * - slow_1p08V_125C
     - ss
     - 1.08
     - 125
     - inv_1, nand2_2, buf_4
   * - fast_1p32V_m40C
     - ff
     - 1.32
     - -40
     - inv_1, nand2_2, mux2_1, buf_4

Every deck sets ``.temp`` and the corner's transistor models itself. Wire
parasitics are the kit's typical stack at every corner; the kit's ITF has no
temperature coefficient, so wire resistance does not follow temperature.

A cell's tables must hold every load and slew that the shuttle puts on it.
``shuttle_ranges`` cuts each ring open after its enable NAND and runs a chain
for every cell, arc, side state and structure: the NAND (A, with B high),
three stages of the cell, the NAND again and a last stage of the cell, each
driving one copy of the structure's full RC from its SPEF. The first NAND is
driven by a 50 ps edge; the second by a stage of the cell, as in the ring, so
its far end is the NAND's slew into the cell. The far-end slew into each stage gives the
slews; the extracted wires and the inputs' measured capacitance give the
loads.

.. list-table::
   :header-rows: 1

   * - Axis
     - From
     - To
   * - Load (index_2)
     - the smallest input capacitance of any ring cell, rounded down to
       0.1 fF
     - the largest wire plus the largest input the cell drives in a ring
       (its own and the NAND's; every cell's for the NAND)
   * - Slew (index_1)
     - 5 ps
     - 1.2 times the largest far-end slew of any driver that feeds the cell;
       the NAND is fed by every cell (design review RV-4)

The main job writes liberty/ranges/CORNER.tcl with each structure's wire, the
largest far-end slew into each cell on each structure and the driver that
gave it, and each cell's axes. tests/library/ranges.test checks that every wire plus
every input, and every far-end slew, lies inside the committed tables of its
cell at each corner, and that the SPEF which CI extracts gives the committed
wires. max_capacitance is the last load index; the library report marks the
load indexes past the kit's own max_capacitance.

Normal operation
----------------

Run the main job, then commit what it wrote::

    bin/broscil flows/main.tcl -refine
    git add liberty/ signoff/waveform.toml reports/ tests/cases/rings_sample.csv

The main job first extracts the structures, since the ranges read their
SPEF, and measures the driver waveform at typ_1p20V_25C and writes it (see
Driver waveform above). At each corner it then finds the shuttle's ranges,
starts every table on a grid of two points a decade over them, simulates the
geometric midpoint of each interval and the centre of each grid cell, and
adds a point where the simulated value differs from the bilinear
interpolation by more than the larger of 2 % and 1 ps, in the default table or
in any side state's. It stops when no grid grows. An axis holds at most 6
points a decade of its range and never fewer than 14 (design review RV-5); a
capped axis is named in the report, and the main job stops unless
signoff/pending lists it as ``char:capped:CORNER/CELL/OUTPUT/RELATED`` with
its measured miss. It proves the step by halving it at each table's four
corners and its coarsest point, writes the refined index lists, the library
of all six cells and the sample, and after the last corner runs
``signoff run``, writes a library
report per corner, and times the chains of the chain test with the new
Liberty and with the straight-ramp one. Then it runs the structure flow with
its reports, the reduction, and the rings (see Rings below).

.. list-table::
   :header-rows: 1

   * - Written by the main job
     - Holds
   * - liberty/broscil_CORNER.lib
     - all six cells at the corner; ``signoff run`` judges these
   * - liberty/broscil_sample_CORNER.lib
     - the corner's sample cells, the same tables
   * - liberty/grids/CORNER.tcl
     - the refined index lists
   * - liberty/ranges/CORNER.tcl
     - the shuttle's wires, far-end slews and axes
   * - reports/library-CORNER.md
     - ranges, grids, step halving, runs, the kit median

CI runs ``bin/broscil flows/main.tcl`` without ``-refine``: it measures the
driver waveform again, rebuilds each corner's sample on exactly the committed
grids and writes build/lib/broscil_sample_CORNER.lib, which must equal the
committed sample; the ``[[rebuilt]]`` entries of signoff/broscil.toml check
it.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Delay
     - Input at ``delay_inp_*`` of VDD to output at ``delay_out_*`` (50 %).
   * - Transition
     - Output from ``slew_lower_*`` to ``slew_upper_*`` (20 % to 80 %).
   * - Input edge
     - The driver waveform from rail to rail, scaled so that its 20 % to 80 %
       time is the index slew.
   * - Internal energy
     - VDD times the supply charge over the edge's window, less the supply's
       leakage in the state the edge leads to over the same window, less the
       load's C VDD^2 only where the output rises.
       A falling output can give a small negative figure: the input and
       output edges push charge back into the supply through the cell's
       coupling capacitance. Rise plus fall is what a cycle costs.
   * - Pin capacitance
     - For each input edge, the charge through a probe into the pin from the
       edge's start until the cell's output crosses its delay threshold,
       over the pin's swing by then, the largest over side states; written
       as ``rise_capacitance`` and ``fall_capacitance``, and their mean as
       ``capacitance``. The pin is one of four inputs on the second of two
       sg13g2_inv_1 stages, each with a fanout of four, the first driven by
       the driver waveform at ``capacitance_slew`` (96.6 ps); the cell and
       every other input's sg13g2_inv_1 carry ``capacitance_load`` (5 fF).
       Miller charge that arrives after the output has switched no longer
       delays the pin's own cell. How much of it lands inside the driver's
       edge follows the net, and one figure per edge cannot: in the chain
       test's decks at fast_1p32V_m40C (a probe run outside the tests,
       2026-12-21), an sg13g2_nand2_2 A pin takes 4.2 to 4.5 fF by a bare
       net's delay threshold, and 7.75 to 7.79 fF between the slew
       thresholds of a net of twelve such inputs with open outputs, against
       5.59 fF (rise) and 5.72 fF (fall) written. So the chain test judges a
       path through a net of eight or more inputs at 15 %, not 10 % (design
       review PC-3).
       The report gives the written figure, the slew window's and the whole
       edge's.
   * - Leakage
     - Power from every source at the operating point, the inputs' gate
       current included, for every input state.

Each arc deck holds both edges: the related pin rises, settles, and falls.
Long estimate runs per side state, at the smallest and largest load and at
slews two a decade over the grid's range, give each point's expected output
slews and delays: linear in load, and in slew the estimate at the largest
estimated slew at or below the point's. Each edge's window is its input edge,
the estimated delay and ``settle_constants`` output time constants.

The maximum step is ``step_fraction`` (a fiftieth) of the faster output edge,
counted as a straight ramp of its slew. A fast input edge is resolved by its
own breakpoints and does not set the step. The plan took the step from the
slower edge; with a slow input into a light load the output switches in a
fraction of the input's ramp, and halving that step moved sg13g2_mux2_1 S's
delay by 137 ps at 7 ns and 1 fF at fast_1p32V_m40C. Decks integrate with
Gear's method, with ``trtol=1`` and ``reltol=1e-5``: the trapezoidal rule
leaves a numerical supply current of tens of nA after an edge, and the
default tolerances let mux2_1's internal nodes, which switch faster than its
output, move its delay 4.7 ps at 5 ps and 0.47 pF. Delay and transition are
measured in the deck as differences (``trig`` and ``targ``), since ngspice
prints six digits and absolute times past 100 ns would lie on a 1 ps grid.
The main job halves the step at each table's four corners, and at the grid
point where the simulated output edges give the fewest steps an edge, for
every side state; every delay and transition must move less than the larger
of 0.2 % and 0.1 ps, and the library report gives the largest move of each
arc.

Every window must end with the supply back at leakage and the output at its
rail: the supply's excess over leakage at each window's end must be under
``settle_share`` (1 %) of the point's peak supply current over leakage, and
the output within ``settle_share`` of VDD of its rail. A window that fails is doubled on
that edge and run again, at most four times; then the step stops. Internal
energy is the supply's charge over the window; a stacked node's subthreshold
tail after it is not counted. sg13g2_nand2_2's stacked node charges by a
current that falls as 1/t, so its charge grows with the log of the window and
never ends: its B arc's rise energy at 96.6 ps and 23.4 fF at typ_1p20V_25C
grew 2.8 % from one window to sixteen (design review WR-3). The earlier bound,
the excess held for the window against the edge's charge, is what such a tail
keeps constant, and slow_1p08V_125C could not meet it (WR-2). Each point has
its own window, so the tail left out differs from point to point: at 5 ps
and 2.2 fF nand2_2 B's tables run 4.9 % under a 40 ns window at
typ_1p20V_25C (design review TR-3). An energy window common to an arc is not
built yet (``mission:char:energy_window``).

A negative delay is legal: a slow input into a light load crosses 50 % after
the output does (design review CR-3). Only a transition of zero or less, or an
output that moves before its input edge starts, stops the step.

Table points are kept by the job's key, which hashes the whole deck, so a
corner redefined at another temperature in one process runs new jobs and
gets new delays.

Jobs
----

Every deck runs in build/char/CORNER/jobs/KEY/ with a copy of the kit's
.spiceinit and ``set num_threads=1``. Decks carry the cell netlist's text,
so a later extraction can't change a job. KEY hashes the deck with the kit's
model and OSDI files, the .spiceinit and the ngspice version, so a rerun
reuses a finished job and a changed input makes a new one. A job is
finished when its results.txt exists, and that file is read as strictly as
a log; a job that failed is run again. The pool runs as many ngspice processes as the machine
has cores (``-workers`` sets another count) and prints progress.

Run one ``bin/broscil`` flow or test run at a time in a checkout:
``signoff extract``, which reads the cell netlists, refuses a second run that
uses build/signoff/ at the same time, and the flow that meets it stops.

A job that exits with an error, a measurement that failed or is missing,
an error line in the log, or a delay, transition, capacitance or leakage that
is not positive stops the step with the job's folder and the last lines of
its log. No value is ever substituted.

Special cases
-------------

A cell or arc whose model misses is left out of the written library with
``write_library -exclude {CELL ...}`` and listed on signoff/pending by
signoff's key, ``broscil:liberty:CELL/CORNER/present``, with its measured
error.

A read outside a table is an error, never an extrapolation.

tests/library/yosys.test maps a 4-bit adder to every library written, samples
included, with ``abc -liberty`` and the ABC script ``strash; map``, and the
netlist may use only that library's cells. ABC refuses a Liberty of fewer than
three cell classes, and warns on one with no buffer, so every sample holds
sg13g2_inv_1, sg13g2_nand2_2 and sg13g2_buf_4. The script leaves out ABC's
sequential steps, whose "network is combinational" warnings Yosys counts.

Structures
----------

A structure is one ring stage's wire: a signal net from the driver's pin to
the next stage's input pin, with grounded neighbours or a grounded plane.
structures/shuttle.tcl is the shuttle's table; each line is a
``define_structure`` command.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Tool
     - Writes
   * - Table
     - ``define_structure``, ``check_rank``
     - none
     - the structures in memory
   * - Drawing
     - ``write_structures FOLDER``
     - KLayout (layout/structures.py draw)
     - FOLDER/shuttle.txt, FOLDER/shuttle.gds
   * - DRC
     - ``check_structures -gds GDS FOLDER``
     - the kit's run_drc.py, ``--no_density``
     - FOLDER/drc/
   * - Sidewall rules
     - ``fit_sidewall_rules``, ``write_magic_tech -rules FIT FOLDER``
     - Broscil's 2-D solver
     - FOLDER/tech/ihp-sg13g2.tech, FOLDER/tech/ihp-sg13g2-extract.tech
   * - Extraction
     - ``extract_structures -list -gds -liberty -driver -load -tech FOLDER``
     - KLayout pex (R), Magic twice (C), OpenSTA (read check)
     - FOLDER/spef/NAME.spef, FOLDER/spef/NAME.v
   * - Sizing
     - ``driver_resistance``, ``check_sizing``
     - none
     - the resistance ratios
   * - Report
     - ``write_structure_report``
     - none
     - reports/structures.md
   * - Closed form
     - ``check_closed_form``, ``write_closed_form_report``
     - Broscil's 2-D solver
     - reports/closed-form.md

.. list-table:: Families
   :header-rows: 1

   * - Family
     - Options of ``define_structure``
     - Shape
   * - ``serpentine``
     - ``-width_factor -runs -run_length``
     - a meander 1x or 2x the minimum width, folds 2 um apart, no neighbour
   * - ``coupled``
     - ``-spacing_factor -runs -run_length``
     - a minimum-width meander with a grounded line between every two runs
       and outside the first and last, at 1x, 2x or 4x the minimum spacing
   * - ``comb``
     - ``-fingers -finger_length -under``
     - a spine with minimum-width fingers ten minimum spacings apart, over
       the substrate or a grounded plane one layer down
   * - ``plate``
     - ``-tiles -tile -under``
     - square tiles joined by minimum-width straps, over the substrate or a
       grounded plane one layer down
   * - ``none``
     - none
     - structure 0, the reference: no wire

Every structure also takes ``-layer`` (Metal1, Metal2 or Metal3), ``-lead``
(5 um) and ``-sections`` (10 to 200). Widths and spacings are the kit's
minimum from its ITF. No metal is wider than 29 um, inside the kit's slit rule
(30 um), so a large plate is several tiles and a plane is a strip. A
structure above Metal1 ends at each pin in a 0.7 um pad on every layer down
to Metal1, joined by 2 by 2 via arrays; the pin is the Metal1 pad, as a
cell's pin is.

Running the structure flow
~~~~~~~~~~~~~~~~~~~~~~~~~~

``bin/broscil flows/structures.tcl`` runs every step: the rank test, the
drawing, the kit's DRC deck on the GDS (every structure is a cell of it), the
sidewall fit, the extraction, the sizing check, the closed-form check and two
reports in build/structures/. The main job writes them to reports/structures.md and
reports/closed-form.md. Each SPEF is read back by
Broscil's reader and by OpenSTA with a Verilog of the driver and the load
(sg13g2_inv_1 both) and Broscil's committed Liberty; a warning or an
unannotated driver fails the run.

.. list-table:: Extraction
   :header-rows: 1

   * - Figure
     - How it is taken
   * - Resistance
     - KLayout's RNetExtractor on the signal polygon, cut by strips one
       database unit thick across the conductor into pieces; each pin's port
       spans the lead's width, or is the Metal1 pad. A straight piece with a
       port across each end is exact on any mesh; corners, junctions and the
       pieces over a via stack are meshed at an eighth of the width. Each
       piece is reduced to its ports exactly, so the net is a tree.
   * - Sections
     - The fine network has about four sections for each one asked for;
       chains are merged to the count, each removed node's C going to its
       two kept neighbours in proportion to its resistive position, which
       keeps the Elmore delay of a chain. Where a comb's fingers would still
       exceed the count, each finger folds into its branch point, which keeps
       the Elmore delay at the load. A net outside 10 to 200 sections stops
       the run.
   * - Capacitance of record
     - Magic with the technology that ``write_magic_tech`` wrote: the
       kit's, but for the sidewall rules of Metal1 to Metal3, which are
       fitted to the 2-D solution (see Sidewall rules below).
       ``extract all``, ``ext2spice cthresh 0``: the signal's total C to
       every other node, grounded neighbours and planes included. It is
       spread over the resistor nodes by the metal area and edge length each
       node stands for, at the kit's area and fringe rates of the layer.
       The SPEF and every later step read it.
   * - Capacitance, kit's rules
     - the same Magic run with the kit's technology unchanged, kept as
       ``kit_capacitance`` for the reports' second column; no later step
       reads it
   * - Resistance ratio
     - R from driver pin to load pin over sg13g2_inv_1's resistance at
       typ_1p20V_25C, taken from Broscil's own Liberty: the delay's slope
       with load over the last load interval at the first slew, over ln 2,
       averaged over both output edges.

The structure flow's steps took, on 8 cores in the main job at 73e95c9 (each
tool on one core but the DRC deck):

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - drawing 27 structures (layout/structures.py draw)
     - 0.4 s
   * - the kit's DRC deck on the whole GDS, one thread
     - 20 to 30 s
   * - KLayout resistance of 27 structures
     - about 35 s, most of it meshing corners, junctions and via stacks
   * - the sidewall fit, twelve 2-D sections
     - about 25 s
   * - Magic capacitance of 27 structures, twice
     - about 2 s
   * - SPEF write, read back and OpenSTA, 28 structures
     - a few seconds

When the structure flow stops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``check_rank`` fails, naming the term, when a fit term is nonzero in fewer
than two odd or two even structures, when the odd matrix with an intercept is
rank deficient, or when its condition number exceeds 1e6. It checks squares
per layer (along the driver-to-load path) on the serpentines and coupled
lines, and same-layer, layer-below and substrate area over distance on every
structure. The via arrays in series are counted but are no fit term: their
resistance is the ITF's. Renumber the structures until it passes.

``check_sizing`` fails when a line, comb or serpentine lies outside 0.02 to 1
times the driver's resistance, when the lowest ratio is above 0.05 or the
highest below 0.5, and ``extract_structures`` refuses a structure above
1.5 pF. Plates lie below the range on purpose: they are the capacitance
references.

A DRC violation stops the flow and names the structure's cell. Density and
slit density are chip rules met by fill; the deck runs with ``--no_density``
and the report says they were not checked. The deck runs on one thread
(``--density_thr=1``, which also sets its main deck's threads): with a thread
a CPU, KLayout 0.30 crashed once (signal 11) and hung once in it, and a DRC
run that leaves no result database stops the flow. One thread took the same
23 s on the shuttle.

Sidewall rules
~~~~~~~~~~~~~~

The kit's Magic rules put the sidewall coupling of minimum-spaced lines at
about twice Broscil's 2-D solution of the ITF cross-section. So the structure
flow fits its own rules before it extracts, and the extraction with them is
the extraction of record: the SPEF, the reduction and every later step read
it. The kit's rules run beside it as a comparison column.

Magic couples facing edges of one layer at value / (spacing + offset) aF per
um (``defaultsidewall``). For each of Metal1 to Metal3, ``fit_sidewall_rules``
solves the shuttle's own alternating section (minimum-width signal and ground
lines over the substrate, the ``coupled`` section below) at 1.25, 1.5, 3 and
5 times the minimum spacing, and fits value and offset to the coupling per
side by least squares in relative error. The shuttle draws coupled lines at
1, 2 and 4 times the minimum; the fit never uses those spacings, so the
closed-form check judges the rules where they were not fitted (design review
XR-1, XR-2), and the lines at the minimum are an extrapolation 20 % below the
nearest fit point. An earlier fit at 1.5, 3, 6 and 10 times fell 13 and 16 %
under the 2-D coupling at the minimum on Metal2 and Metal3 (SR-1). Magic
truncates an offset toward zero to 0.01 um, and reads a negative offset that
lies on that grid one step nearer zero (-0.03 as -0.02); so the fit takes its
offset on the grid, the writer writes it half a step further from zero, and
the kit's rules are applied as Magic reads them (-0.057 as -0.05).

``write_magic_tech`` then writes two files under build/structures/tech/: the
kit's extraction rules with only the nominal (``variants ()``) sidewall lines
of Metal1 to Metal3 replaced, and the kit's main technology file with its
include lines naming the kit's files by full path and the written rules in
place of the kit's. Each file says that it is generated and from what; the
kit is not edited. ``check_magic_tech`` then extracts two minimum-width lines
at the minimum spacing on each layer with Magic, once with the written and
once with the kit's technology, and stops the run when a coupling lies more
than 0.5 % off its rule as Magic applies it. Magic applies no sidewall
between a net's own folds, fingers or tiles, so serpentines, combs and plates
keep the kit's C.

.. list-table::
   :header-rows: 1

   * - Command
     - Takes
     - Returns
   * - ``fit_sidewall_rules ?-layers LAYERS? ?-factors FACTORS?``
     - the layers (Metal1 to Metal3) and the fit spacings in minimum
       spacings (1.25 1.5 3 5)
     - per layer: the fitted value and offset, the 2-D couplings, each
       spacing's error, the worst, the kit's rule at the same spacings, and
       the rule against two isolated 0.5 um lines (``scope``)
   * - ``write_magic_tech -rules FIT ?-extract FILE? ?-tech FILE? FOLDER``
     - the fit, and the kit's rules and main file unless given
     - the written main file (``tech``), rules (``extract``) and the
       replaced lines
   * - ``check_magic_tech -rules FIT -tech FILE FOLDER``
     - the fit and the written main file
     - the fit with each layer's pair figures (``pair_record``,
       ``pair_kit``)

The fit stops on fewer than three spacings (two fit any rule exactly), a
garbled factor list, a spacing below the layer's minimum, a factor the
shuttle draws, a coupling that is not a positive number, or a best offset at
the edge of its search. The writer stops when a
layer has no nominal sidewall line, has two, or has a garbled one, when a
block that the nominal style shares with other variants (``variants *`` or
``(),(lvs)``) holds one, when an offset is off Magic's grid, and when the
main file does not include the rules exactly once. ``check_closed_form``
reads the written rules back and stops when they are not the fit's.

The fitted rule is the shuttle's, not a general rule of the layer: it is
fitted to minimum-width lines among grounded neighbours, and Magic applies it
to facing edges whatever their width. ``fit_sidewall_rules`` also solves two
isolated 0.5 um lines over the substrate at 0.21 and 3.2 um, and the
closed-form report sets the rule beside them. In the main job at 285442b the
rule lay 18 to 23 % under their coupling at 0.21 um on every layer, and 4 %
(Metal1), 19 % (Metal2) and 30 % (Metal3) under it at 3.2 um. Use the
written technology for the shuttle's wires only.

Closed-form check
~~~~~~~~~~~~~~~~~

The structure flow ends with ``check_closed_form``. It compares each
structure's extracted R and C with values computed from the kit's ITF stack
and with Broscil's own 2-D Laplace solution of the wire's cross-sections. The
main job writes reports/closed-form.md; CI writes
build/structures/closed-form.md.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference
     - Limit
   * - R of serpentines, coupled lines and comb spines
     - sheet resistance times the centre line's squares, a square corner at
       0.56 squares, each comb finger's root at its 2-D junction squares,
       half a pad square to each via array, and the via arrays at the ITF's
       RPV
     - 2 %
   * - R of plates
     - not compared: the tiles' spreading resistance, and the net is a
       lumped C (design review DR-9)
     - none
   * - C of coupled lines
     - the 2-D solution (design review DR-6)
     - 10 %
   * - C of the other families
     - the closed form where every part's formula is inside its range,
       else the 2-D solution
     - 10 %

A structure's C is the sum of its parts. Runs, turns, leads, fingers and
spines are each their drawn length times a cross-section's C per length.
Tiles, straps and via stacks are each a parallel plate through the ITF's
dielectrics plus the fringe of their edges: a tile's edge facing the next
tile takes the fringe of that facing section, a strap between tiles counts
its area only, and a via stack counts the Metal1 pad's area and the top pad's
open edges, with the lead inside it taken off.

The closed forms are Sakurai and Tamaru's line and three-line formulas, used
inside their range as the formulas are usually quoted (the papers were not
read here), and Yuan and Trick's, whose range was not read either, so their
values are always out of range. The formulas assume one dielectric, so the
stack under a conductor becomes the permittivity the conductor is embedded
in, at the height that keeps the stack's parallel plate. No formula holds
neighbours of the line's own net, which shield its fringe (serpentine folds,
comb fingers), nor a tile's edges, so no structure of this shuttle lies
wholly inside a range: the 2-D solution is every C's reference, and the
closed form stands beside it without a bound. The report's cross-section
table puts each formula beside the 2-D solution of the same section.

The 2-D solver (lib/broscil/structures/laplace.tcl) solves Laplace's equation by finite
volumes on a graded grid: lines fall on every conductor edge and dielectric
interface, 0.01 um apart at conductor edges and growing by 1.3 to at most
1 um. It holds the whole ITF stack with the substrate at its base as ground,
symmetry walls at the sides and a no-flux top, and solves by conjugate
gradients with an incomplete Cholesky preconditioner to a residual of 1e-10.
C per length comes from the field energy; the charge on each conductor is
kept too. Given boxes of a medium, the same solver gives a drawn sheet's
squares between two ports, which is how a comb finger's root is counted.

.. list-table:: Cross-sections of the 2-D solution
   :header-rows: 1

   * - Kind
     - Section
     - Used for
   * - ``isolated``
     - half a line at a symmetry wall, open for 8 times the line's top
       height
     - leads, turns of serpentines, spines, straps
   * - ``interior``
     - half a line and half a gap between symmetry walls: an endless array
       of one net
     - inner runs of serpentines, inner fingers of combs
   * - ``edge``
     - the outer of three lines of one net, open on one side
     - the outer run or finger at each side
   * - ``coupled``
     - a line between two grounded half lines
     - runs and turns of coupled lines
   * - ``tile``
     - half a conductor, open on one side; its C less the parallel plate
       is one open edge's fringe
     - open edges of tiles (25 um) and of the top via pad (0.7 um)
   * - ``gap``
     - half a tile and half the gap to the next tile between symmetry
       walls
     - tile edges that face each other across a strap's gap

.. list-table:: Commands
   :header-rows: 1

   * - Command
     - Takes
     - Returns
   * - ``check_closed_form -results RESULTS -sidewall FIT -rules FILE ?-halve KINDS?``
     - the result of ``extract_structures`` (the record's and the kit's C);
       the fit of ``fit_sidewall_rules`` and the rules file that
       ``write_magic_tech`` wrote; the kinds whose first section is solved
       again on a halved grid
     - a row per structure, the halving proofs, the misses
   * - ``write_closed_form_report -command -check -minutes FILE``
     - the command line, the check and its minutes
     - the report

The report gives each structure's extracted, closed-form and 2-D values with
their errors, and the kit's rules' C with its error against the same
reference; each family's median and worst for both; text histograms of the
errors; the sidewall fit per layer and per spacing, fitted and kit's rules
beside the 2-D coupling; each formula with its range and the structure's own
ratios; the cross-section table; Magic's area, fringe, overlap, side-overlap
and sidewall rules, the record's and the kit's, beside the ITF's parallel
plate and the 2-D solution; the grid proofs; and the misses with the side
suspected of each. Only the record is judged.

A miss is a structure outside its limit. Each one needs the row
``closed_form:NAME:FIGURE`` on signoff/pending, whose reason starts with the
figure's letter and its signed error in percent (``C +14.3 %``); the flow
stops when a miss has no row, when a row's error is more than half a point
off the run's, or when a row has no miss under it. These are checks of the
extraction, not accuracy gates of the models, so they stand on the list
while their cause is open. The flow also stops when halving the grid moves a
section's C by 1 % or more.

In the main job that wrote reports/closed-form.md (commit 285442b), the check
took 2.0 minutes on one core. Every line's R lies within 0.2 % of its closed
form.

.. list-table:: Sidewall rules of that run
   :header-rows: 1

   * - Layer
     - Fitted rule (aF, um)
     - Worst over the fit
     - Kit's rule, as Magic applies it
     - Kit's worst over the fit
   * - Metal1
     - 33.154 / (s + 0.11)
     - -2.06 %
     - 28.735 / (s - 0.05)
     - +64.4 %
   * - Metal2
     - 42.211 / (s + 0.16)
     - +2.72 %
     - 40.981 / (s - 0.03)
     - +73.9 %
   * - Metal3
     - 45.094 / (s + 0.19)
     - +3.65 %
     - 37.679 / (s - 0.04)
     - +66.0 %

With the fitted rules, all nine coupled lines lie within 10 % of the 2-D
solution:

.. list-table:: Coupled lines in that run
   :header-rows: 1

   * - Structure
     - Layer, spacing
     - C of record (fF)
     - Error against 2-D
     - C, kit's rules (fF)
     - Kit's error
   * - 7
     - Metal1, 1x
     - 434.98
     - -3.7 %
     - 820.01
     - +81.6 %
   * - 8
     - Metal1, 2x
     - 384.23
     - +4.5 %
     - 490.80
     - +33.5 %
   * - 9
     - Metal1, 4x
     - 330.45
     - +5.1 %
     - 348.16
     - +10.7 %
   * - 10
     - Metal2, 1x
     - 496.50
     - -5.8 %
     - 974.89
     - +84.9 %
   * - 11
     - Metal2, 2x
     - 376.83
     - +3.1 %
     - 532.31
     - +45.6 %
   * - 12
     - Metal2, 4x
     - 307.09
     - +0.1 %
     - 357.54
     - +16.5 %
   * - 13
     - Metal3, 1x
     - 277.73
     - -7.5 %
     - 539.86
     - +79.8 %
   * - 14
     - Metal3, 2x
     - 279.95
     - +3.1 %
     - 371.04
     - +36.7 %
   * - 15
     - Metal3, 4x
     - 237.83
     - -0.7 %
     - 253.80
     - +6.0 %

Five structures miss in C, all Metal1 over the substrate (structures 1, 2,
16, 17 and 23), by +12.3 to +15.0 %: Magic's area rate there is 22 % over
the ITF's parallel plate, and which side of the ITF's Trench layer the
substrate lies is open. With the kit's rules eight of the nine coupled lines
miss, by +10.7 to +84.9 %.

Reduction
---------

``bin/broscil flows/reduction.tcl`` reduces each structure's net to a pi
model and an effective capacitance for its driver, writes a reduced SPEF a
structure, and checks both against OpenSTA and ngspice. The main job runs it
after the structure flow and writes reports/reduction.md; CI writes
build/reduction/reduction.md. It reads the SPEF and Verilog in
build/structures/spef/, Broscil's committed Liberty, and the cell netlists
that the library flow read.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is computed
   * - Moments
     - y1, y2 and y3 of the net's driving-point admittance, one pass from
       the leaves of the RC tree: a subtree of moments a1, a2, a3 behind a
       resistor R becomes a1, a2 - R a1^2, a3 - 2 R a1 a2 + R^2 a1^3, and
       siblings add. A loop, a node no resistor joins to the driver, or a
       moment that is not positive stops the step.
   * - Pi model
     - O'Brien and Savarino: Cfar = y2^2/y3, R = -y3^2/y2^3,
       Cnear = y1 - Cfar at the driver. A net whose every node lies under
       1 ohm from the driver is a lumped C.
   * - Elmore delay
     - driver pin to each load pin on the full tree: each resistor on the
       path times the capacitance below it.
   * - Ceff
     - for each related pin and output edge, at the input slew, from the
       driver's delay and transition tables and the pi with the load pins'
       capacitance of that edge. The driver is Dartu, Menezes and Pileggi's
       Thevenin model: a ramp behind a resistance Rd, ln 2 times the delay's
       slope with load between 0.75 and 0.825 of the total C, as OpenSTA
       takes it. The ramp is fitted to the table's 50 % and 20 % times at
       the present Ceff; the next Ceff draws the same charge as the pi over
       the table's full ramp time (at most 1.4 times the ramp). Ceff starts
       at the total C, or at the table's last load where the total lies past
       it, and stops when a step moves it less than 0.1 %; 20 steps without
       that fail. A read outside a table fails (design review DR-2).
   * - Ceff, ramp driver
     - Qian, Pullela and Pillage: the same iteration, the driver a voltage
       ramp and the charge matched at the output threshold. It is reported
       beside the Thevenin Ceff and not used.
   * - Reduced SPEF
     - one ``*R_NET`` a reduced net: ``*DRIVER``, ``*CELL``, the pi in
       ``*C2_R1_C1`` by slot position, near capacitor first (design review
       DR-1), and each load's Elmore delay in ns in ``*RC``. The pi and the
       Elmore delays hold the load pins' rise capacitance, which a rising
       output sees, because OpenSTA adds none to a pi it reads; so the file
       suits the Liberty it was reduced with. A companion file beside it,
       NAME.falling.tcl, gives each driver's falling pi and Elmore delays with
       the pins' fall capacitance. Nets not reduced (the port nets) are
       written as they were read.

Ceff follows the Thevenin driver because the ramp driver, which the plan
named, missed the ngspice playback: on structure 1 (3.2 kohm, 260 fF) its
Ceff made sg13g2_inv_1 14 % (rise) and 18 % (fall) fast at 96.6 ps, and 7
to 12 % on structure 3, past the 5 % bound; a voltage ramp with no source
resistance takes too little charge into the far capacitor before the 50 %
point when the wire's resistance is near the driver's.

.. list-table:: Commands
   :header-rows: 1

   * - Command
     - Takes
     - Returns
   * - ``reduce_nets ?-liberty FILE ?-slew NS?? ?-nets NAMES? SPEF``
     - a SPEF; with a Liberty, its load pins; with a slew too, Ceff
     - a dict a net: driver, loads, C, largest resistance, moments, pi,
       Elmore delay a load pin, the pi and delays to write, and Ceff by
       related pin and edge
   * - ``write_reduced_spef -design -spef -reduced FILE``
     - the full SPEF and the result of ``reduce_nets`` with a Liberty
     - the reduced SPEF and its companion file of falling pi models
   * - ``check_reduced_spef -liberty -verilog -full -reduced -design -driver -related -load -slew -folder``
     - a net's two SPEF files
     - OpenSTA's pi, Ceff, wire delay and arrival from each, an entry an
       edge
   * - ``check_playback -spef -net -reduced -liberty -slew -run ?-halve?``
     - a net and its reduction at that slew
     - the driver's delay into the full RC and into Ceff, the load pin's
       delay and transition, an entry an edge
   * - ``check_reduction -spef -liberty -slew -driver FOLDER``
     - the structures' SPEF folder
     - every row, the OpenSTA comparison and the playback
   * - ``write_reduction_report -command -check -minutes FILE``
     - the check
     - the report

The flow's checks:

.. list-table::
   :header-rows: 1

   * - Check
     - How
     - Limit
   * - OpenSTA on the reduced SPEF
     - every net with a Ceff, read by OpenSTA as the full and as the
       reduced SPEF, ``report_dcalc`` and ``report_checks`` with
       dmp_ceff_elmore: the driver's Ceff and the wire delay to the load pin
       on each edge
     - 1 %
   * - Playback
     - ngspice: sg13g2_inv_1 driven by the driver waveform into a capacitor of
       each edge's Ceff, against the same driver into the full RC whose load
       pin is a capacitor of its Liberty capacitance, as Ceff counts it;
       delay from input to driver pin at the Liberty's thresholds, on every
       net with a Ceff, at 96.6 ps and at the net's slow slew: the slower of
       its own load-pin transitions at 96.6 ps, held inside the slew index,
       as a ring stage on the structure sees
     - 5 % or 2 ps, whichever is larger
   * - Step
     - the playback of the highest-resistance net again at half the step
       (the characteriser's: the shorter of a straight ramp of the slew and
       the transition over ``step_fraction``)
     - a tenth of the playback bound
   * - Reduced SPEF read
     - ``spef::sta_check`` on every reduced SPEF
     - no warning, every driver annotated

The playback also runs the full RC with the load cell itself at its pin,
and the ramp driver's Ceff; the report gives both without a verdict. The
first measures the Liberty's pin capacitance rather than the reduction: in
the main job at 285442b, on structure 0 at 96.6 ps the driver into the pin's
2.748 fF (rise) and 2.699 fF (fall) is 7.1 % and 5.7 % slower than into the
load cell. The pin capacitance counts the charge up to its own cell's output
crossing, part of which arrives after the driver's own delay point, so this
column reads slow where a net carries one input and no wire; the chain test's
bare sg13g2_nand2_2 chains run late by as much (design review PC-2). The
report also puts OpenSTA's arrival at the load pin beside ngspice's, for the
timing proof to judge.

The flow stops when a check misses, and when signoff/pending disagrees with
the run: a net whose Ceff would read outside the driver's tables needs the
row ``reduction:NAME:ceff``, and the row ``opensta:r_net_fall`` stands while
OpenSTA holds no falling pi of its own, as described below; a row with
nothing under it stops the flow too.

OpenSTA 3.1.0 keeps an ``*R_NET``'s pi under the rising edge only, and finds
none for a falling output, which then sees no wire. sta/reduced_spef.tcl
defines ``broscil_set_falling_pi``, and the reduced SPEF's companion file
calls it for each driver with the falling pi and Elmore delays, for max and,
where OpenSTA keeps it apart, for min. Any OpenSTA script of yours that reads
a reduced SPEF must source sta/reduced_spef.tcl, then ``read_spef``, then the
companion file, or read the full SPEF. The falling pi is Broscil's own, not a
copy of the rising one, because the load pins' rise and fall capacitance
differ: on structure 0, where the pin is the whole load, a copy was 1.09 %
off the full SPEF's falling Ceff.

The report's first input slew is 96.6 ps, the kit's second slew index.

In the main job that wrote reports/reduction.md (commit 285442b), on the
extraction of record and the Liberty of the shuttle's ranges, the reduction
and its checks took 0.4 minutes on 8 cores with 452 ngspice runs. OpenSTA's
Ceff and wire delay on every reduced SPEF equal the full SPEF's to the printed
0.01 %, structure 0 included. The coupled lines at the minimum spacing, whose
wire C the sidewall fit of 73e95c9 raised by 3.0, 8.3 and 9.5 %, come to
385.6, 455.2 and 266.3 fF rising (structures 7, 10 and 13, shielding 0.88,
0.91 and 0.95), inside sg13g2_inv_1's last load index of 0.502 pF. The
worst playback is +2.77 % at 96.6 ps and +1.74 % at 1.31 ns, both on
structure 1.

Rings
-----

``bin/broscil flows/rings.tcl`` simulates the shuttle's ring oscillators in
ngspice. A ring has 11 stages: sg13g2_nand2_2, whose A input closes the ring
and whose B input is the enable, then ten stages of the cell under test. Every
stage drives one copy of the structure's load, whose far end is the next
stage's input. The main job runs every structure (structure 0 included), every
cell and every load model at the three corners and writes reports/rings.md;
CI runs a fixed sample and writes build/rings/rings.md. The flow reads the
SPEF and KLayout's fine networks in build/structures/, and each corner's
committed Liberty.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring pin
     - Tied inputs
   * - sg13g2_inv_1
     - A
     - none
   * - sg13g2_nand2_2
     - A
     - B high
   * - sg13g2_nor2_1
     - A
     - B low
   * - sg13g2_a21oi_1
     - A1
     - A2 high, B1 low
   * - sg13g2_mux2_1
     - A0
     - S low, A1 low
   * - sg13g2_buf_4
     - A
     - none

The plan's cell table leaves mux2_1's A1 open; Broscil ties it low, so that
the ring's state is one of the Liberty's ``when`` states. The deck template is
decks/rings/ring.sp. Stage K drives node near_K, its wire ends at far_K, and its
supply is its own source vstage_K on node supply_K, which also holds its tied
inputs, so every stage's charge is measured.

.. list-table::
   :header-rows: 1

   * - Load model
     - The wire in the deck
   * - full
     - Broscil's SPEF of record, without its load pin: the reference
   * - pi
     - the net's O'Brien and Savarino pi, near capacitor at the driver, the
       next input at the far capacitor
   * - lumped
     - the net's total C at the driver
   * - none
     - structure 0: the next input on the driver's pin

Normal operation
~~~~~~~~~~~~~~~~

``simulate_rings -structures NAMES -cells CELLS -liberty FILE -run FOLDER
?-loads MODELS? ?-stages N? ?-divisor D? ?-sections K? ?-workers W?
STRUCTURES_FOLDER`` simulates each structure and cell at the current corner
on each load model and returns one dict a ring. ``-stages`` sets another odd
count, ``-divisor`` cuts the step, and ``-sections`` merges each net again
from KLayout's fine network with K times its sections; the last three serve
the checks below.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Estimate
     - each stage's delay in Broscil's Liberty of the corner at its Ceff
       (the Thevenin driver on the pi of its load with the next input) and
       input slew, plus the wire's Elmore delay, summed over both edges of
       every stage; the slews go round the ring from the first index. The
       driver's R times C alone is 5 to 11 times low (design review RV-2).
   * - Step
     - 1/800 of the estimated period, or 1/20 of the fastest estimated
       stage transition if less; the plan's bound is 1/400 of the period
       (design review DR-5), checked against the estimate when the deck is
       built and against the measured period after the run. Gear
       integration, trtol 1, reltol 1e-5, as in the arc deck. At 1/400 of
       the period, halving the step moved sg13g2_inv_1's f and IA by 0.035
       to 0.049 %; sg13g2_buf_4 on structure 1's lumped load, at ten steps
       a transition, ran 0.8 % fast; with reltol 1e-4, halving the step
       moved sg13g2_mux2_1 on structure 9 by 0.074 % in IA, and with 1e-5
       by 0.013 %, at 1.5 times the time
   * - Window
     - the enable rises at 10 ps; 1 settling and 2 measured periods,
       counted by rising mid-swing crossings of far_10, the far end that
       feeds the NAND. The window holds that count at three times the
       estimated period, but the transient stops at the end of the
       estimated period in which the count is met (ngspice's ``stop
       when`` and ``resume``), so a ring costs the periods it runs
   * - f
     - 1 over the mean of the two measured periods
   * - IA
     - every stage's supply charge over the measured periods, over their
       length
   * - IQ
     - every stage's supply current at the operating point, enable low
   * - Stage figures
     - an edge followed node by node round the ring twice from the first
       measured crossing: each stage's delay from its input pin to its far
       end and to its own output pin, and its 20 to 80 % slews at its input,
       its output pin and its far end, named by the stage's output edge; the
       walk must come back to the next crossing of far_10
   * - 51-stage prediction
     - the period is the sum of the 11 stages' rise and fall delays plus
       40 times the middle stage's, and the charge likewise; IQ adds twenty
       pairs of the middle stages, since an inverting ring alternates their
       states (design review DR-11)

The ring table is build/rings/rings.csv: die, replicate (0 and 0 for the
simulated shuttle), structure, cell, corner, load, N, source (simulated, or
predicted to 51 stages), f in Hz, IA and IQ in A. build/rings/stages.csv
holds every stage of every ring: delays and slews in s, the charge a period
in C and IQ in A. Neither is committed.

Checks
~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - Where
     - Bound
   * - Every stage's measured input slew and its Ceff and total C of each
       output edge inside its arc's delay and transition tables, the enable
       NAND's included (design review DR-2, RV-4)
     - every full-RC and structure-0 ring
     - no value outside
   * - Measured period against the estimate
     - every ring
     - within 3 times either way
   * - Step against the measured period
     - every ring
     - at most 1/400
   * - IQ against the Liberty's leakage_power of each stage's state over VDD
     - every full-RC and structure-0 ring
     - 1 %
   * - 51-stage prediction against a direct 51-stage ring on structure 11
     - main job: each cell at typ_1p20V_25C; CI: sg13g2_inv_1
     - 1 % in f and IA
   * - Half the step; twice the sections
     - main job: the most resistive structure of each family at
       typ_1p20V_25C, each cell for the step, sg13g2_inv_1 for the sections;
       sg13g2_buf_4 on structure 1's pi and lumped loads for the step
     - 0.05 % in f and IA
   * - CI's sample against tests/cases/rings_sample.csv, which the main job
       writes
     - CI: sg13g2_inv_1 and sg13g2_buf_4 at typ_1p20V_25C on structures 16,
       11 and 1 (low, middle and high resistance), full RC, and the direct
       51-stage ring of sg13g2_inv_1
     - 0.1 % in f, IA and IQ

``[[rebuilt]]`` does not serve the sample: for a file other than Liberty it
asks the committed and the built file to be equal, not within 0.1 %.

A ring that does not oscillate, a failed or missing measure, a walk that
skips a crossing, or a period more than three times off its estimate stops
the step with the job's folder and the last lines of its log. No value is
substituted. A missed check stops the flow after the report is written.

Special cases
~~~~~~~~~~~~~

A cell left out of a corner's Liberty (a ``broscil:liberty:CELL/CORNER/present``
row on signoff/pending) has no ring at that corner; with sg13g2_nand2_2 left
out, no ring runs there. Wire parasitics are the kit's typical stack at every
corner, and the kit's ITF has no temperature coefficient, so wire resistance
does not follow temperature.

Figures
~~~~~~~

The main job at commit 285442b on 8 cores, on the libraries and the
extraction of record that it had just written, ran 1,476 rings (six cells at
three corners on 27 structures with three load models and on structure 0),
six direct 51-stage rings and 36 halving runs, 1,518 ngspice runs in all, in
27.6 minutes, 9,334 s of process time summed. It wrote reports/rings.md and
tests/cases/rings_sample.csv. In that run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - measured period over its estimate
     - 0.901 (sg13g2_buf_4 at fast_1p32V_m40C) to 1.098 (sg13g2_inv_1 at
       fast_1p32V_m40C)
   * - stage edges checked against the tables
     - 11,088, none outside
   * - IQ against the Liberty's leakage
     - within 0.060 % (sg13g2_inv_1 at typ_1p20V_25C)
   * - 51-stage prediction against the direct run on structure 11
     - within 0.052 % in f (sg13g2_mux2_1) and 0.036 % in IA
   * - half the step
     - at most 0.034 % in f and IA (sg13g2_buf_4 on structure 17)
   * - twice the sections
     - at most 0.0017 %
   * - pi load against the full RC, f
     - 0 to 19.4 % fast (sg13g2_buf_4 at fast_1p32V_m40C on structure 1)
   * - lumped load against the full RC, f
     - 0 to 159 % fast (the same ring)

An earlier main job, at f93a781, ran 1,482 rings (1,282 runs, the rest
finished by trials) in 48.4 minutes, with reltol 1e-4 and no guess for the
operating point. It stopped on the IQ of three plate rings at
fast_1p32V_m40C (a wrong operating point, up to 193 uA where the leakage is
1.1 nA) and on sg13g2_mux2_1's step halving on structure 9 (0.073 % in IA);
the deck now guides the operating point and runs at reltol 1e-5.

Tests
-----

``tclsh tests/all.tcl`` runs every .test file in the folders under tests/,
each in its own tclsh, and ends with a line ``N passed, N failed``;
``tclsh tests/all.tcl NAME`` runs those whose name or folder matches NAME
(``reduction`` runs tests/reduction/). The folders are the package's:
common/, cells/, library/, structures/, reduction/ and rings/.

.. list-table::
   :header-rows: 1

   * - File
     - What it checks
   * - library/table.test
     - interpolation on and off the grid, in the last interval, past the
       last index; the refinement rule just past 2 % and 1 ps at geometric
       midpoints, over the default table and each side state's, in both
       orders; the cap on each axis, and at the cap the interval of the
       largest miss split first, at the top and at the bottom; the worst
       side state in both orders
   * - library/rules.test
     - the settling rule just inside and past 1 % of the peak on each
       window; each output just inside and past 1 % of its rail; negative
       delays on each edge, an output before its input edge and zero or
       backward transitions; the step from the faster output edge, with the
       input slower and with the output slower; estimates read at the floor
       slew and in load, past their range and out of order; the geometric
       midpoint; the cap of 6 a decade and never under 14, just past a whole
       number of points; the halving bound just inside and past 0.2 % and
       0.1 ps, the worst move in both orders; an arc deck at
       slow_1p08V_125C with ``.temp 125`` and the ss models; garbled,
       repeated and empty grids files; the kit nokit
   * - library/states.test
     - each default table's maximum over a21oi_1 B1's three states and mux2_1
       S's two, in both orders, with the largest delay and the largest
       transition in different states; the ``when`` and ``sdf_cond`` of each
       conditional arc; S's non_unate default and unate ``when`` arcs; each
       state read back; garbled and repeated ``when``; a negative delay read
       by OpenSTA with no warning
   * - library/ranges.test
     - every shuttle load and slew inside each cell's committed tables at each
       corner, the enable NAND's included, with a wire just past the largest
       that must fail; CI's extraction against the committed wires; a load
       and a slew just past each end on a made-up corner; the largest
       far-end slew in both orders; a slew under 5 ps, a cell no chain feeds,
       garbled, missing and two-corner ranges files
   * - common/measure.test
     - a good ngspice log, and missing and garbled ones that must fail
   * - cells/kit.test
     - the made-up kit nokit, a kit missing its files, operating conditions
   * - common/jobs.test
     - reuse, a changed deck, a failed job run again, a truncated results
       file, the thread setting
   * - cells/cells.test
     - arcs and side states from functions, grids files
   * - library/energy.test
     - one arc's energy against trapezoid sums over the simulated supply
       current
   * - library/leakage.test
     - leakage in both states of sg13g2_inv_1 against the supply and input
       currents of separate runs
   * - library/capacitance.test
     - pin capacitance per edge on sg13g2_nand2_2 B, whose rise and fall
       differ by 7 %, against the probe's current integrated in a second
       run from the window's start to the output's crossing, and between
       the pin's own slew crossings, each edge's figure missing the other's;
       a 4 fF capacitor in the cell's place reads 4 fF on every figure of
       both edges, and one 0.15 % larger misses; a pin held off its rail
       fails
   * - library/char.test
     - the settling check just inside and past 1 % on each window and below
       leakage, the doubling of the window that failed, a window that never
       settles stopping after four doublings, pin capacitance of each edge in
       closed form by the output's crossing and in the slew window, an
       output that crosses before the pin has moved and one just after, a
       pin or output just past 1 % off its rail, a charge that runs the
       wrong way, a missing or garbled measure; a corner redefined at 125 C under the same name that must
       give new delays
   * - library/waveform.test
     - non-rising, missing and garbled shape points; interpolation between
       points, in the last interval and past the rail; the slew scale and a
       falling edge in closed form; an RC edge's normalised shape in closed
       form; the median in both orders of three unequal edges, and the worst
       scatter; garbled edges; a measured shape just either side of 1e-4 off
       the committed one; rise and fall thresholds that differ refused by the
       Liberty; an input edge longer than its window; signoff's TOML read
       back, and the committed TOML equal to the
       committed shape; the arc deck's source in ngspice, 20 to 80 % in one
       index slew on both edges
   * - library/chain.test
     - eight stages alternating sg13g2_inv_1 and sg13g2_nand2_2 at 5, 40 and
       150 fF a stage, a 60 ps driver-waveform input, both edges, timed in
       OpenSTA on the committed Liberty and in ngspice with the step halved
       once; five sg13g2_inv_1 with three sg13g2_nand2_2 fanout loads on each
       output, 2 fF on each inner net and 5 fF on out, the NAND outputs at
       5 fF and open, a 50 ps input; two, three and five sg13g2_nand2_2 on
       bare nets, each net with one input, at 50, 150 and 100 ps; five
       sg13g2_inv_1 with eight sg13g2_nand2_2 inputs on each output (NAND
       outputs 5 fF, 2 fF wire), with five (nothing else), and with eight
       and twelve (NAND outputs open, 5 fF on out), at 50 ps; each at
       the three corners on its committed Liberty (chains written by
       tests/cases/chains.tcl); fails when a path is off by more than 10 %,
       or 15 % through a net of eight or more inputs (design review PC-3),
       and prints every stage's error against 5 % or 2 ps; the path bound
       just past 10 % and 15 %, nets of seven and eight inputs, the widest
       net in either order, a chain with no stage, the worst stage in both
       orders, garbled Verilog, decks and
       OpenSTA logs, fanout loads off the chain or driving an instance,
       per-net loads in OpenSTA's script and the deck, -load and -loads
       together or neither, a load on a net off the chain, a load just below
       zero or garbled; a fanout output off its rail; a Liberty whose slew
       threshold, slew derate or voltage is not the characteriser's
   * - library/yosys.test
     - a four-bit adder mapped with ``abc -liberty`` to each committed and
       built Liberty, with no warning and only its cells; a library of two
       cells that must fail with ABC's message; truncated, missing and
       cell-less Liberty files; a netlist using a cell from outside
   * - common/pending.test
     - the pending list's accuracy rule
   * - common/sources.test
     - every file under lib/broscil/ sourced exactly once as the package
       loads, a copy of the package with a made-up extra file that must fail,
       a file sourced twice, a file left out, a sourced path that is no
       package file, a missing folder and an empty list
   * - common/report.test
     - a report's run stamp: the commit the run started from, a HEAD that
       moved during the run, changes at the start, and git failing
   * - cells/itf.test
     - the kit's stack heights and the parallel-plate capacitance by hand;
       garbled and missing ITF files
   * - library/libread.test
     - the Liberty reader on Broscil's library and a small hand-written one;
       garbled files, each failing on its line
   * - structures/spef.test
     - the SPEF writer and reader round trip; garbled SPEF files; OpenSTA's
       clean read, and its failure on a net the Verilog lacks
   * - structures/structures.test
     - ``define_structure`` limits; regressors by hand; ``check_rank`` with
       deficient, dependent and ill-conditioned tables; ``check_sizing`` just
       past each limit in both orders; the driver's resistance by hand
   * - structures/extraction.test
     - KLayout's R of a straight wire by hand and under mesh refinement, an
       L corner, a via stack; merged networks and Elmore sums by hand;
       halving the sections of one structure a family; Magic's plate against
       the ITF's parallel plate; a structure over 1.5 pF; the DRC deck on a
       spacing 5 nm under the minimum; lower sidewall rules lowering the
       coupled line's C alone, the SPEF holding the record's C, and an
       extraction without or with an unreadable technology, and one that
       Magic cannot load
   * - structures/sidewall.test
     - the fit recovering a made-up value and offset of each sign, its
       offset on Magic's grid; Magic's reading of written offsets and the
       written offset that reads back; a rule's error in closed form; the
       worst error in both orders; one spacing, a spacing just below the
       minimum, a garbled coupling, rising couplings and a drawn spacing
       factor refused; the writer replacing exactly the three nominal
       lines, the main file's includes, and failing on a missing, doubled,
       shared-block or garbled sidewall line and an offset off the grid;
       Magic with the written rules on a Metal2 pair at a fitted spacing
       within 2 % of the fitted rule, the kit's rule at 0.21 um, written
       offsets of each sign at 0.21 um, the ground C left as the kit's, and
       ``check_magic_tech`` passing the written rules and failing a
       technology that does not hold the fit
   * - structures/laplace.test
     - the 2-D solver against two plates through two dielectrics and a
       coaxial line (within 2 %), a thin strip against Hammerstad and
       Jensen, a sheet's L corner against 0.559 squares and a straight
       sheet; a halved grid on a coupled Metal2 section (under 1 %); a wide
       plate against the ITF's parallel plate; two thin coplanar strips
       against the closed form of conformal mapping within 1 %, and with
       the gap doubled; the complete elliptic integral at two known values;
       garbled grids, shapes and layers
   * - structures/closedform.test
     - each closed form, the squares and the via arrays against values worked
       by hand from the ITF; Sakurai and Tamaru's line within its stated 6 %
       of the 2-D solution; cases just inside and outside each range; R and
       C just past 2 % and 10 % on both sides, against the closed form and
       the 2-D solution; a halving just past 1 %; the median and worst in
       both orders; two tiles' open and facing edges; a comb finger's root;
       the suspected Magic rule over a plane and over the substrate; an ITF
       without Metal2 or Via2, garbled Magic rules and results; the coupled
       section's charge balance; results without the kit's rules' C, a check
       without the fit, and written rules that differ from the fit; the
       record's and the kit's sidewall rule; a layer with no fitted rule;
       the Trench question on a Metal1 miss; the pending rows' keys and
       errors; the report's out-of-range mark and the kit's column
   * - rings/rings.test
     - the 51-stage period, charge and IQ by hand on made-up stages whose
       first, last and middle stages differ, and an odd added count refused;
       a synthetic ring of pulse sources of 10 ns period in ngspice, whose
       period, f, stage delays, slews, IA and IQ come back as set; a truncated
       log, a reference node that never rises, a walk that skips a crossing
       and a missing or garbled figure, each failing; an 11-stage ring of
       sg13g2_inv_1 on structure 0 in ngspice within its estimate, its IQ
       within 1 % of the Liberty's leakage, its slews and loads inside the
       tables, a slew just past the NAND's last index and a total C just
       below the inverter's first, each failing, and the ring with its
       enable held low failing with its job folder; the period guard just
       past three times either way; the step rule and a step just past 1/400
       of the period; the worst error and the slowest stage in both orders;
       CI's sample just inside and past 0.1 %, a ring not simulated, and
       garbled, short, repeated, empty and missing sample files
   * - reduction/reduction.test
     - the uniform line's pi by hand (C/6, 12R/25, 5C/6), a two-branch tree's
       moments and Elmore delays by hand in both branch orders, a pi network
       reduced to itself; the lumped limit just either side of 1 ohm; a loop,
       a floating node, no capacitance and garbled values failing; the ramp
       driver's Ceff by hand; Ceff settling at step 20 and failing past it; a
       load and a slew just past the tables' last index; the Thevenin ramp's
       fit, and its failure just past the step response; the pi's ramp
       response against a Runge-Kutta integration; each judge just either
       side of its limit; the highest and the worst picked in both orders;
       report_dcalc's reader on good and garbled text; the reduced SPEF's
       slot order, its C and Elmore delay with the load pin by hand, its
       clean read, its Ceff and wire delay in OpenSTA against the full
       SPEF's, and a reduced SPEF without the load pin that must miss;
       Broscil's Ceff against OpenSTA's within 2 %; the Thevenin resistance
       by hand, its Ceff at step 20 and past it, a start past the last load
       index, and a strong shielding; the companion file's falling pi and
       Elmore delay with the pin's fall capacitance, and the falling pi
       failing when OpenSTA lacks its commands, when a load has no delay and
       when the pi is garbled; a garbled SPEF net; a playback in ngspice,
       driven by the driver waveform, with its step halved; a playback at a
       corner other than the Liberty's, which must fail

CI
--

``.ci/run`` installs Debian's tcl and tcllib where they are missing, checks
that the machine's tools are there, measures the driver waveform again,
rebuilds each corner's sample on the committed grids, draws and checks every
structure, fits the sidewall rules and extracts every structure with them
and with the kit's, checks each against its closed form and 2-D solution,
reduces every net and checks the reduction against OpenSTA and ngspice,
simulates the sample of rings and the direct 51-stage ring of sg13g2_inv_1
and compares them with tests/cases/rings_sample.csv, runs the tests (the
chain test among them), runs ``signoff run signoff/broscil.toml`` (which
plants both faults of tests/faults/) and prints signoff/pending. It fails on
a driver waveform that differs from the committed one, a test failure (a
chain path more than 10 % off ngspice, or 15 % through a net of eight or more
inputs, among them), a missed check of the
reduction or of the rings, a closed-form or reduction miss that
signoff/pending does not list, a signoff verdict other than PASS or OPEN, or
a pending row that names an accuracy check.

On 2 cores (``taskset -c 0,1 bash .ci/run`` in a fresh clone of commit
a6ba5e2 with an empty HOME and a copy of shared/ beside it, 2026-12-21), it
took 24.5 minutes: 903 tests passed and signoff ended SIGNOFF PASS, both
planted faults caught, and the seven sample rings matched the committed
figures within 0.1 %. The chain test's eight- and twelve-input open chains
take over half of that test's time: on two other cores of the same machine it
took 4.0 minutes at f505450, before them, and 8.8 minutes at a6ba5e2. Run
times vary from machine to machine; the same work less those chains took
11.3 minutes at 44a2eec on another machine of this kind.

The main job at commit 285442b on 8 cores, from an empty build/, found the
shuttle's load range moved by the new pin capacitance (0.0022 to 0.5022 pF
became 0.0026 to 0.502 pF at typ_1p20V_25C), refined every grid, made 21,291
characterisation runs (7,147 at typ_1p20V_25C, 7,597 at slow_1p08V_125C and
6,547 at fast_1p32V_m40C), ran the structures and the reduction, and ran 1,518
ring runs, in 48.9 minutes; its ring phase took 27.6 minutes. A main job that finds every job finished took 22.5 minutes at 8c62062,
the ring flow's 5.0 minutes of estimates and report included; most of the
rest is the structure flow, run twice, and ``signoff run``.