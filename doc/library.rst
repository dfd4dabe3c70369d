Library design notes
====================

otter-fold cells sit in the kit's 3.78 um CoreSite rows and abut sg13g2_stdcell
cells. We split every transistor into legs of whole width tracks
(t = 0.18 um) and place each leg on a poly slot at a pitch of 0.51 um. Legs of
one size that meet on a net share a strip of diffusion. Which legs sit in
which slot of which row follows the graph model of "Area-Optimal Transistor
Folding for 1-D Gridded Cell Design" (Sect. II).

Folding engine
--------------

``engine/bin/otrfold`` folds a cell's schematic. Every transistor is an edge
between its source and drain nets with a width interval in tracks, and the
legs of size s in row r form the graph G(r, s). We write the MILP of Sect. III
as a CPLEX LP file, with the row maxima of Sect. V-A bounded by the template's
9 tracks and the wire term of Sect. VI as a tie-breaker, and solve it with
HiGHS on one thread, with a fixed seed, no gap and a node limit. Every solve
keeps its own solver log in its own run folder.

The MILP of Sect. III counts the breaks of each G(r, s) from its odd nodes
only, while the exact count adds the Eulerian components (Theorem 3 and
Corollary 1). We put most of that term into the MILP as a trail bound. The
nets that the transistors able to take legs of size s in row r can join form
the clusters of G(r, s). Each cluster in use holds at least one trail and at
least half its odd nets, and the breaks of G(r, s) are at least the sum of
those trails less one. This is exact wherever the legs of a cluster form one
component, so most cases need a single solve.

A solution can still be worse than its MILP area where the legs of one
cluster fall into several pieces. A correction cut then gives each piece in
use a trail of its own for every leg vector whose transistors in use all lie
within one piece each, so it covers the support found and every part of it,
not only the one leg pattern. The area is also bounded
below the best exact area so far. Both cuts hold for every solution, unlike
the exclusion of Sect. IV-A, which can throw away the optimum where the same
graph sits in a row that is not the widest (case ``two_rows``).

The loop runs on the area alone. With the wire term on, the area is then
fixed at its proved value and CostWires of equation (9) is minimised. That
solve stays inside the loop, because at a fixed area the cheapest wiring can
be a folding whose cluster splits (case ``wire_split``: b-c as 3 + 3 costs 8
slots against the proved 7). Its folding is evaluated exactly and cut until
its exact area is the proved one. Proving the weighted sum of area and wire
term in one solve had taken most of the solver's time on 12 to 20
transistors.

The loop stops after 20 solves by default (``--iterations``), and says so. A
solve stopped by its node limit (``--nodes``) ends the loop in state limit,
because its solution is no lower bound. Library cells must fold to state
optimal, area and wire term alike.

Case files take plain decimal widths only, because Tcl would read ``010`` as
octal. A transistor name given twice, a width interval that no legs can meet
and a bridge narrower than a break (the grouping of sizes assumes
``gap diff`` >= ``gap same``) are errors that name the line. So are a width
above 2000 tracks (360 um) in a case file or schematic, a gap below one slot
(strips on different nets would touch), a row named twice in ``rows``, a
second ``rows``, ``size``, ``gap`` or ``wire`` line for the same item, and a
row, net or transistor name that is not a plain name (a letter or underscore,
then letters, digits and underscores, so ``{Z A}`` is refused). A row without
transistors adds nothing to the area.

The chain builder walks each trail with a pointer to the first unused edge of
every node, so its time is linear in the number of legs. A transistor at the
2000-track limit folds in 0.05 to 0.08 CPU s, both solves included, where the
walk that rescanned every edge list had taken about 1 s (14.5 s for four such
transistors).

The chains are a minimum trail cover of each G(r, s). A cell may give its own
slot order in ``cells/CELL/CELL.order``, because the layout description names
slots. otrfold accepts that order only with the same legs and slot count as
its optimal folding, and writes the fold file from it.

Double-height cells
-------------------

A cell with a rows file (``cells/CELL/CELL.rows``) folds on the
double-height template: rows nb, pb, pt and nt from the bottom, and a merged
row m whose strips span pb, the 6-track zone over the VDD rail and pt, as in
Sect. V-C. A merged leg of size s is between 2 + 6 + 2 and Sp(pb) + 6 +
Sp(pt) tracks, and Sn + Sp stays within 9 tracks in each half. The rows file
names the rows each transistor may take. In a case file the same is written
as ``merge m pb pt 6``, a row list such as ``t P1 pb,pt,m ...``, and one
budget line per half (``budget 9 nb pb``). Only rows whose names begin with
p merge.

A merged strip must keep 0.36 um from the cell's sides, where a neighbour's
ntap strip reaches its own edge. Both p rows therefore hold an empty slot
before the merged block and, after it, either their own strips past a bridge
or one more empty slot, and the MILP counts those slots in both rows. The
paper's Fig. 7 puts the merged block at the left edge instead. Our fixed
order can cost one slot against an order that puts own strips on both sides
of the block, which is possible only where both p rows have two pieces that
line up. The engine does not search for that, so its optimum is the optimum
under this order (case ``double/all_merged``: 4 slots, where a block at the
edge would give 2).

Pin access
----------

Metal2 runs vertical on this platform, so a router that drops Via1 on a pin
pad needs a vertical Metal2 patch of the minimum area (0.20 by 0.72 um)
there, 0.21 um clear of the cell's other Metal2. Every signal pin keeps such
a landing, or carries a Metal2 shape of that area in its own PORT, which is
reached from Metal3. ``tests/lef.test`` holds every committed LEF to this,
with a clearance in x or y, which is stricter than the kit's deck at corners.

In release 2 the A0 and A1 pads of otr_mux2_2 sat between the xb strap and
the S strap, 0.715 um apart, so each had its own Metal2 of 0.21 by 0.715 um
over a Via1, which added about 0.3 fF to their input capacitance. In the
9-slot cell of release 3 the two straps are 0.895 um apart, which leaves a
router's landing on both pads, but the detailed router's pin access then
took 112 CPU s for one orientation of the sweep (R0) against 47 s with a
patch of the minimum area (0.20 by 0.895 um) on each pad, so the patches
stay.

Every cell also keeps its Metal2 at least 0.21 um inside both side edges.
Metal2 runs on a 0.42 um pitch that does not follow the 0.48 um site grid,
so a neighbour's wiring can run on a track right at the shared edge. With
the X strap of otr_mux2_2 and the TE strap of otr_einvn_4 0.155 um inside
the left edge, the block's detailed route ended with two Metal2 spacing
markers after 64 passes. Both straps now sit on vias 0.31 um from the edge
(the left-edge strap of otr_mux2_2 carries Sb since release 3), and the p
bus of otr_einvn_4 ends 0.215 um from the right edge.
``tests/lef.test`` holds every LEF to both rules.

A pin is also written on its top layer only, with its lower layers as OBS
(Magic's ``lef write -toplayer``). Where a pin's Metal1 pads lay under its own
Metal2, as TE_B of otr_einvn_4 did, the detailed router generated access
points on the pads whose vias met the pin's Metal2 too closely, and at two of
the seven offsets in x of one row offset no access pattern was left
(DRT-0085 in the block for drive_b3). ``tests/access.test`` places every
cell as placed (R0) and flipped (MX) at all 7 offsets in x against the
0.42 um Metal2 pitch and all 8 offsets in y against the 0.48 um Metal1 and
Metal3 pitch, and runs OpenROAD's ``pin_access`` on them. The mirrored
orientations MY and R180 add no case, because mirrored Metal2 tracks are
again tracks at one of the seven offsets; a sweep of all four with the old
LEF stranded two offsets in each. The LEF as written before fails the test,
and the committed LEFs pass.

The LEF carries no GatPoly (Magic's ``lef write -nomaster``), as the kit's
does not. No access point is ever on poly, but the router's checks pay for
every shape of an instance, and otr_mux2_2 had 21 poly OBS shapes and 5 to 11
poly shapes per input pin. Without them one orientation of the sweep takes
52 CPU s for otr_einvn_4, 57 s for otr_mux2_2 and 109 s for otr_ebufn_8,
against 150, 107 and 252 s before (README, Pin-access sweep), with the same placements
stranded, none. The redesigned otr_einvn_4 and otr_mux2_2 of release 3 take
62 to 66 s and 46 to 47 s, with none stranded. Magic also writes ``NOWIREEXTENSIONATPIN``, which OpenROAD
warns about once per cell in every step since LEF 5.6, so the template drops
that line. Magic already writes each layer's OBS as merged rectangles.
``tests/lef.test`` reads every committed LEF in OpenROAD and fails on any
warning, on GatPoly, and on two OBS rectangles of one layer that could be
one.

Double-height cells are placed on rows of ``otr_DoubleSite``, which
``initialize_floorplan -additional_sites`` adds beside the CoreSite rows when
``ADDITIONAL_SITES = otr_DoubleSite`` is set and ``lef/otr_sites.lef`` is read
before the cell LEFs. Every second double row is flipped (MX), and VSS lies on
both edges of every double row, as in the cell. A TopMetal1 strap drops its
via stack onto every rail of its own net, so a double-height cell under a
VDD strap gets a 1.84 by 0.29 um Metal2 pad over its middle rail. Cells of
this library keep their signal Metal2 a Metal2 space clear of that pad
(``tests/lef.test``), so no placement rule is needed.

To use the library in an OpenROAD-flow-scripts design on the ihp-sg13g2
platform, give the LEF files in ``ADDITIONAL_LEFS``, the GDS in
``ADDITIONAL_GDS`` and the Liberty files in ``ADDITIONAL_TYP_LIBS`` and
``ADDITIONAL_SLOW_LIBS`` (the platform does not read ``ADDITIONAL_LIBS``).
A bus with several tri-state drivers stops Yosys at ``check -assert``, so
such a design is given as a gate-level netlist in ``SYNTH_NETLIST_FILES``,
with the bus nets (not the driver instances) dont_touch in
``POST_SYNTH_TCL``. ``block/`` is such a design.

Reference solver
----------------

``tests/reference/fold_ref.py`` solves the same case files with OR-Tools
CP-SAT and shares nothing with the engine. Its model is positional: every
strip is a route through legs whose neighbours have one size and meet on one
net, strips are parted by breaks, and widths are tried upwards from one slot
per leg until a row fits, under each cap on the row's greatest leg size and
then under the budget. It never uses Theorem 3, so it also checks the
engine's break count. A second CP-SAT model gives the optimum without the ECC
term, and ``--folding`` counts the exact slots of a folding that the engine
wrote. Every solve runs on one worker with a fixed seed and a conflict limit,
and a solve that is not proved fails.

Double-height cases add ``merge M A B Z``, a merged row over the p rows A and
B (their names start with p) with a zone of Z tracks, transistors whose row is
a list such as ``pb,pt,m``, and ``budget N ROW ...`` lines that bound the
maxima of the named rows only. A merged leg reaches the two rows' maxima plus
the zone. The reference shares each listed transistor's width among its rows
in every way, refusing a case of more than 5000 such splits, and solves every
row as above, the merged row under its own cap. A used merged block sits in
both of its rows after an empty slot and is followed by a bridge and the row's
own strips, or by a second empty slot when the row has none. The cases in
``tests/cases/fold/double`` carry their worked optima in their comments, and the test
counts one small case again by Theorem 3 over every leg vector.

``tests/reference/generate.py`` writes the 30 cases in
``tests/cases/fold/generated`` from a fixed seed: 4 to 14 transistors on two
rows with the template's sizes, budget 9, both gaps 1 and the wire term on,
drawn from the structures of cells (stacks, parallel devices, transmission
gates, loops). In 16 of them the optimum without the ECC term is below the
exact one. ``tests/engine_generated.test`` holds the engine's area and proof
state to the reference on every case, and the reference's slot count of the
engine's folding to the area that the engine claims. Cases of up to 4
transistors are solved a third time by enumeration in the test.

``make bench-engine`` runs both on the 30 cases and on 12 larger generated
ones, one case at a time. The table below is its run of 2026-12-20 on this
machine, otherwise idle, on the commit that added the reference. Column t
counts transistors, the first group is the engine's and the second the
reference's. CPU seconds include the solver processes. The reference spends
about 1 s loading OR-Tools, so its solver column gives the solves alone, and
the ratio is reference over engine CPU seconds. Nodes are the most of any
solve of the case, and iterations count the area and wire solves together.

::

   case             t |    cpu s  nodes  iter state     area |    cpu s solver s conflicts state     area |  ratio
   gen01            4 |     0.11      1     2 optimal      5 |     1.17     0.04         0 optimal      5 |   10.6
   gen02            4 |     0.09      1     2 optimal      2 |     1.02     0.01         0 optimal      2 |   11.3
   gen03            4 |     0.09      1     2 optimal      2 |     1.20     0.02         0 optimal      2 |   13.3
   gen04            5 |     0.13      1     2 optimal      7 |     1.14     0.06         0 optimal      7 |    8.8
   gen05            5 |     0.14      1     2 optimal     11 |     1.29     0.07         0 optimal     11 |    9.2
   gen06            5 |     0.21      1     2 optimal      9 |     1.02     0.04         0 optimal      9 |    4.9
   gen07            6 |     0.07      1     2 optimal      3 |     0.81     0.01         0 optimal      3 |   11.6
   gen08            6 |     0.09      1     2 optimal      3 |     1.05     0.02         0 optimal      3 |   11.7
   gen09            6 |     0.09      1     2 optimal      6 |     0.92     0.02         0 optimal      6 |   10.2
   gen10            7 |     0.15      1     2 optimal     13 |     1.06     0.06         0 optimal     13 |    7.1
   gen11            7 |     0.21      1     2 optimal      7 |     0.80     0.04         0 optimal      7 |    3.8
   gen12            7 |     0.13      1     2 optimal      9 |     1.15     0.07         6 optimal      9 |    8.8
   gen13            8 |     0.27      1     2 optimal      9 |     1.09     0.06         0 optimal      9 |    4.0
   gen14            8 |     0.14      1     2 optimal      7 |     1.11     0.03         0 optimal      7 |    7.9
   gen15            8 |     0.13      1     2 optimal      9 |     0.84     0.07         0 optimal      9 |    6.5
   gen16            9 |     0.71      1     4 optimal      9 |     0.99     0.10         0 optimal      9 |    1.4
   gen17            9 |     0.40      1     2 optimal     10 |     0.98     0.08         0 optimal     10 |    2.4
   gen18            9 |     0.61      1     2 optimal     13 |     1.30     0.46         0 optimal     13 |    2.1
   gen19           10 |     0.23      1     2 optimal     11 |     0.88     0.08         0 optimal     11 |    3.8
   gen20           10 |     0.44      1     2 optimal     15 |     1.09     0.08         0 optimal     15 |    2.5
   gen21           10 |     0.23      1     2 optimal     10 |     1.18     0.10         0 optimal     10 |    5.1
   gen22           11 |    10.30     17     6 optimal     16 |     2.06     1.01       111 optimal     16 |    0.2
   gen23           11 |     0.23      1     2 optimal     12 |     1.11     0.09         0 optimal     12 |    4.8
   gen24           11 |     0.14      1     2 optimal     10 |     1.13     0.07         0 optimal     10 |    8.1
   gen25           12 |     0.24      1     2 optimal     15 |     0.91     0.10         0 optimal     15 |    3.8
   gen26           12 |     0.90      1     2 optimal     13 |     1.02     0.14         1 optimal     13 |    1.1
   gen27           12 |     0.15      1     2 optimal     17 |     1.16     0.13         0 optimal     17 |    7.7
   gen28           13 |     0.16      1     2 optimal     15 |     1.13     0.06         0 optimal     15 |    7.1
   gen29           13 |     0.25      1     2 optimal     18 |     1.10     0.10         0 optimal     18 |    4.4
   gen30           14 |     0.19      1     2 optimal     17 |     1.25     0.25         0 optimal     17 |    6.6
   bench16_1       16 |     0.24      1     2 optimal     13 |     1.32     0.27        26 optimal     13 |    5.5
   bench16_2       16 |     0.16      1     2 optimal     18 |     1.12     0.08         0 optimal     18 |    7.0
   bench16_3       16 |     0.61      1     2 optimal     22 |     1.31     0.32         0 optimal     22 |    2.1
   bench20_1       20 |     0.23      1     2 optimal     21 |     1.54     0.47         0 optimal     21 |    6.7
   bench20_2       20 |     2.03      1     3 optimal     22 |     2.60     1.35        23 optimal     22 |    1.3
   bench20_3       20 |     0.65      1     2 optimal     23 |     1.90     0.84        59 optimal     23 |    2.9
   bench30_1       30 |     0.44      1     2 optimal     29 |     2.08     0.95        20 optimal     29 |    4.7
   bench30_2       30 |     1.38      1     2 optimal     24 |     1.70     0.63         4 optimal     24 |    1.2
   bench30_3       30 |     0.28      1     2 optimal     28 |     1.47     0.28         0 optimal     28 |    5.3
   bench40_1       40 |     1.70      1     2 optimal     44 |     8.70     7.62       275 optimal     44 |    5.1
   bench40_2       40 |     1.08      1     2 optimal     49 |     5.58     4.49        30 optimal     49 |    5.2
   bench40_3       40 |     2.37      1     3 optimal     44 |     9.39     8.47        98 optimal     44 |    4.0

The median ratio of reference to engine CPU seconds was 5.15. Every case
proved optimal in both solvers, and the engine's largest counts were 6
solves and 17 nodes (gen22).

Template
--------

The template's numbers are set in ``layout/template.tcl``, which the engine,
the layout scripts and the tests source. The gridded rules deck is Ruby and
cannot source it, so it keeps copies of the numbers it checks, and
``tests/gridcheck.test`` holds each copy to the template and fails on any other
length literal in the deck. The n strips share
their bottom edge at 0.59 um and the p strips their top edge at 3.18 um. The
greatest n and p leg sizes of a cell, Sn and Sp, add up to at most 9 tracks,
which leaves room between the rows for an n gate contact (level L) below a p
gate contact (level U) in the same slot. Where the n and p legs of a slot share
a gate net, one poly line crosses both rows with a single contact.

Legs come from ``magic::gencell sg13g2::sg13_lv_nmos`` and ``sg13_lv_pmos``
with no gate contacts, vias or ports. After flattening, the template takes the
generator's source and drain contacts out and draws every contact column
itself, because the generator's Metal1 reaches too close to the gate pads. A
cell description then chooses which contact rows each column keeps, so that a
Metal1 track can run along the top of the n strip or the bottom of the p
strip. Straps between the rows and joins of gate nets that cross each other
run on Metal2.

Double-height template
~~~~~~~~~~~~~~~~~~~~~~

otr_ebufn_8 sits on its own site, ``otr_DoubleSite`` (0.48 by 7.56 um, CLASS
CORE, SYMMETRY Y), declared in ``lef/otr_sites.lef``, which
``layout/sites.tcl`` writes from the template. VSS runs on both outer rails
and VDD on the middle rail at 3.78 um, each 0.44 um of Metal1 over its ties,
so the cell is legal in both orientations and VSS meets VSS where OpenROAD
flips every second double row. From the bottom the rows are nb, pb, pt and nt,
with strip edges at 0.59, 3.24, 4.32 and 6.97 um. NWell covers both p rows
and the middle (1.75 to 5.81 um). A merged strip crosses the 6-track zone
between the p rows, and the ntap strip under the middle rail is cut 0.21 um
clear of it. Its lower part takes a = min(Sp(pb), max(need - Sp(pt),
ceil(need / 2))) tracks of need = s - 6, and the upper part the rest, so
13 tracks at Sp 5 / 5 give 4 below the zone and 3 above it.

The generator's contacts of a merged leg are taken out like those of every
leg, and the template contacts each merged column in runs below and above the
rail band. Their Metal1 keeps 0.22 um from the rail, not the 0.18 um of
M1.b, because M1.e asks for more beside a 0.44 um wide rail once a bar is
longer than 1 um. A VDD column is contacted straight through under the rail.

A block's power grid drops a via stack onto a rail of the strap's net at every
crossing with a TopMetal1 strap, with a 1.84 by 0.29 um Metal2 pad centred on
the rail. A double-height cell can sit under any strap column, so no signal
shape of it above Metal1 comes within a Metal2 space of that pad
(y = 3.425 to 4.135 um). In otr_ebufn_8 the lower half's Metal2 ends at
3.105 um and the upper half's begins at 4.495 um. The two halves share
signals only through poly and diffusion: An on the P3 gate lines of slots 5,
6, 9 and 10, TE_B on the P2 lines of slots 4 and 11, and Z through the merged
diffusion of columns 5 and 9, whose two contact runs are one node for LVS and
the extractor. Each half therefore has its own n stack (nmidl, nmidu) and its
own enable inverter (tel, teu). Z is not given as two pin shapes for the
router to join, because OpenROAD connects a pin through any one of its
shapes. Magic's LEF lists shapes of Z and TE_B in both halves, because it
traces the pin through diffusion and poly, and the halves are joined inside
the cell. ``tests/lef.test`` (``lef-strap-*``) holds every double-height LEF
to the keep-out. Via1 cuts of two nets keep more than 0.22 um apart, because
Magic's GDS reader joins cuts at exactly that spacing into one via array,
which had shorted tel to TE_B in extraction.

Gridded rules
-------------

``rules/gridded.drc`` is a KLayout DRC deck in Ruby that holds each cell's
GDS to the template and to the fold file it was drawn from. It reads the kit's
layers Activ (1/0), GatPoly (5/0) and prBoundary (189/4). A gate is GatPoly
over Activ, a strip is an Activ region with a gate in it, and slot k has its
gate centre at x = k P from the boundary's left edge (P = 0.51 um,
t = 0.18 um).

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Rule
     - Statement
   * - GR.1
     - Every gate is 0.13 um long, and its centre lies on x = k P.
   * - GR.2
     - Every strip is one rectangle.
   * - GR.3
     - Every gate crosses its strip from edge to edge, so the legs of a strip
       have one width.
   * - GR.4
     - Every strip is s t high, with s from 2 to the row's greatest size in
       the fold file (Sp + 6 + Sp for a merged strip).
   * - GR.5
     - n strips share the bottom edge y = 0.59 um and p strips the top edge
       y = 3.18 um. In a double-height cell the edges are 0.59, 3.24, 4.32
       and 6.97 um from the bottom row up, and a merged strip spans the zone
       from 3.24 to 4.32 um.
   * - GR.6
     - Every strip end lies within 0.15 um of a contact column, so every
       break is a whole number of slots.
   * - GR.7
     - The layout holds exactly the strips (first slot, legs and size) and
       the slot count of the fold file.

The deck reports every violation as an item with its rule and place, then
the layout's strip, leg and slot counts per row, and ends with the item
count. ``make gridcheck`` runs it on every cell and is part of ``make``. A
cell fails on any item, a deck error (a missing layer or file, a fold file
that does not parse) or a report without its last line. Reports go to
``build/gridcheck``. Distances are compared to 0.5 nm, so a shape 5 nm off
is an item. Rows are told apart by the strip's place in the cell, and the
double-height rows are exercised by otr_ebufn_8.

``make`` folds every cell into ``build/fold`` and draws the layout from that
file. signoff's rebuilt check holds the committed fold files equal to it.

Magic writes the LEF with class CORE, the CoreSite site (otr_DoubleSite for
otr_ebufn_8) and symmetry X Y.
Metal2 of a pin's own net is written into that pin's PORT, and only the Metal2
of inner nets becomes OBS, so a pin joined on Metal2 keeps an access point.
``tests/lef.test`` fails on a signal pin with no Metal2 in its PORT whose
Metal1 lies wholly under OBS Metal2.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Slots
     - Sn / Sp
     - Leg sizes per row
     - Notes
   * - otr_einvn_4
     - 13
     - 4 / 5
     - n 4, p 2 and 5
     - Slot 1 holds the enable inverter, whose 2-track p leg has a strip of
       its own, so slot 2 is empty in both rows. Slots 4, 5, 8, 9 and 12
       hold TE_B over TE, and slot 13 a p leg alone. Both stacks have the
       enable device at Z. Z crosses the rows on Metal2 beside slot 13.
   * - otr_mux2_2
     - 9
     - 3 / 5
     - n 3, p 3 and 5
     - The output p device is 5 + 5 + 3 tracks, and its 3-track leg has a
       strip of its own in slot 9, so slot 8 is empty in both rows. X crosses
       the rows there on Metal1, and that crossing is its pin. Slots 2 and 5
       hold S over Sb and Sb over S. Sb joins its rows on the left-edge
       strap and reaches the slot 5 p gate along the lowest p contact row.
   * - otr_ebufn_8
     - 13
     - 4 / 5 in each half
     - nb 4, pb 5, m 13, pt 5, nt 4
     - Double height. The output p stack is one merged strip of 8 legs of 13
       tracks in slots 4 to 11, with an empty slot of both p rows on each
       side. nb holds 13 legs and nt 11, pb 3 and pt 1.

Output stages take the least whole-track widths that hold their slew rows,
and the other devices are sized from where the supply peak comes from. The
locked spec rows ``slew_*`` hold each cell's loaded output slew at 39 fF per
unit of drive at or below its kit reference's on both edges. The widths of
otr_einvn_4 and otr_mux2_2 come from the output-stage sweep (document
*Supply current*, Output-stage sweep), on the extracted cells in whole tracks:

* otr_einvn_4 has its enable devices at Z in both stacks, which takes its Z
  capacitance with the driver off from 1.29 to 0.74 (typ) and 0.76 (slow) of
  the kit's. The p
  device at Z has 30 tracks (six legs) and the p data device 25: with 25 and
  25 the rise row misses (1.035). The enable inverter's p is 2 tracks, the
  least leg, which holds the VDD row (0.989 at typ). At 3 and 4 tracks the
  inverter charging the n enable gates at the instant of the stack's peak
  leaves the row at 1.040 and 1.079, and at 5 tracks, where it shared the
  stack's strip in release 2, the row stood at 1.146 in that release's run. The n devices stay
  at 20 tracks each. The n enable device at 18 tracks holds the fall row
  by 0.1 % in the sweep, less than the 0.13 % by which the sweep's fall
  slew reads below signoff's, and at 16 it misses. No n width holds both the
  fall row and the VSS row (VSS x fall 1.027 at typ), and no shaping option
  holds the VSS row with the slew rows in 13 slots. The 2-track leg needs a
  strip and a break of its own, so the cell is 13 slots, 15 sites (7.20 um)
  against the kit's 13 sites and release 2's 14. The same weak p turns the
  n enable devices on later, so TE_B to Z with Z falling takes 505 ps
  against the kit's 391 ps at the middle table point at slow (1.29; document
  *Comparison with the kit*), where release 2 took 388 ps. A to Z is within
  1 % of the kit's at typ and 2.1 % at slow.
* otr_mux2_2 has a 13-track output p device (5 + 5 + 3), which holds the
  VDD row (0.996 at typ) and the rise row (0.983 at slow). At 14 tracks the
  VDD row stands at 1.057, and at 12 the rise row at 1.058. Its first stage
  p devices are 5 tracks, one less than release 2's: with the smaller output
  p device the fall row holds (0.984), and the first stage raises xb more
  slowly, which softens the output n device's turn-on and lowers the VSS
  peak from 1.056 (first stage p 6, 10 slots) to 1.019. The 5-track legs
  share one strip with the output stage, so the cell folds into 9 slots, the
  kit's width, with the 3-track leg in a strip of its own. A first stage n of
  2 tracks, which met the VDD row with the old 15-track output p, misses the
  rise row with this one (1.032 at slow) and is 19 % slower from A0 to X.
  Three output n tracks behind a transmission gate bring the VSS row to
  0.999 at 11 slots but leave the fall row at 1.0002 (typ), and the sweep's
  slews read 0.2 % below signoff's, so no shaping option is drawn.

otr_ebufn_8 has 52 tracks (9.36 um) in each output p device, the first width
above the kit's 8.96 um that folds into four equal merged legs, and 40 tracks
(7.20 um) in each n device, half in each n row. The ratios of the
``signoff run`` in the 8-core CI run named in the README, worst corner, are
below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rise slew over the kit's
     - Fall slew over the kit's
   * - otr_einvn_4
     - 0.957
     - 0.955
   * - otr_mux2_2
     - 0.983
     - 0.984
   * - otr_ebufn_8
     - 0.991
     - 0.861

Output capacitance of the tri-state cell
----------------------------------------

With its driver off, Z of otr_einvn_4 loads the bus with 8.62 fF (charge over
swing, typical corner, A low; A high gives 8.61 fF). sg13g2_einvn_4 states
11.8 fF, and the bench of the spec row zcap_einvn_4 measures the kit cell's
own extracted layout at 11.6 fF, so the row stands at 0.74 (typ) and 0.76
(slow). In release 2 the figure was 15.0 fF: the data devices sat at Z, and
with A low the p A legs joined the stack node pmid, with its wiring, to Z.
Both stacks now have their enable devices at Z, which are off with the
driver off whatever A does, so Z sees their drains and no stack node, and
the state of A no longer matters.

Test ``zcap-wiring-1`` removes every wire capacitor of Z from the extracted
netlist, which leaves 5.08 fF in both states of A, so wiring is 3.5 fF and
the devices are the rest. The wiring share grew from 2.9 fF, because Z now
runs on Metal1 bars across both rows to slot 13 and crosses between the rows
on Metal2 there.

Characterisation
----------------

``char/char.tcl`` characterises one corner on the netlists that
``signoff extract`` writes, which are the netlists that signoff simulates
again. Every table is one ngspice run. The input is a straight ramp whose 20
to 80 % time is the index slew. Delays are taken at 50 %, slews from 20 to
80 %. A point's transient ends a settle time after the input ramp, 0.6 ns plus
ten time constants of 16 kOhm over the drive into the load. Its largest time
step is a 400th of the settle time, so it does not grow with the input ramp
(1.7 ps at 1 fF on otr_mux2_2).

Where several side states sensitise a unate arc, we run each at the four
corner points of the table first and sweep every state that is slowest, or
within 2 % of the slowest, at one of them. Each table point takes the slowest
swept state.

The load index follows the kit: 1 fF, then 23.4, 39, 64.8, 108, 180 and
300 fF times the drive. max_capacitance is the last point (1.2 pF for
otr_einvn_4 and 0.6 pF for otr_mux2_2, as the kit's cells of equal drive).

Every point is simulated with its index as the external load, because that is
the load at which signoff re-simulates it. A timing tool adds the pin's own
capacitance to the load that it is given, so it times our tri-state outputs
with their Z capacitance counted twice, once in the table and once on the net.
It is then pessimistic by at most the cell's own Z capacitance in a setup
check and optimistic by the same amount in a hold check. Each transition is
that of the slowest side state, and another state can switch more slowly.
The kit's tri-state tables instead include the cell's Z capacitance in the
index, which signoff would re-simulate 9 to 15 fF heavy.
``tests/sta.test`` holds OpenSTA's A to Z delay, and the slew that it gives a
kit buffer behind the cell, between ngspice's at the external load L and at L
plus the Z capacitance, each within 5 %, at slew 0.329 ns and L = 259.2 fF on
both corners. At the typical corner OpenSTA gives 0.384 ns falling and
0.501 ns rising, where ngspice gives 0.377 and 0.488 ns at L and 0.384 and
0.499 ns at L plus 8.62 fF.

An enabled output starts at the other rail. We hold it there from the
operating point on through a stiff pull that lets go 50 ps before the edge, so
the driver's stack node starts where leakage leaves it on a bus held long at
that rail. In each case that we have run from both starts this gives the
slower delay (here and under Kit references). signoff's arcs check starts Z
floating and pulls it for about 1.5 ns, which leaves charge on the stack
node. On otr_einvn_4, whose enable devices sit at Z, the two starts give
-108.5 and -108.7 ps at the slow corner, 2.507 ns and 1 fF (tests
``enable-idle-1`` and ``enable-idle-2``), and the table keeps -108.5 ps.

The disable delay is the time from the enable pin's 50 % point until the
driver has turned off. We hold Z at half the supply through a 1 S conductance,
so the load carries no current, and the driver is off once its current into
that source has fallen to 10 % of its value before the edge. The delay does
not depend on the load. We run it at the first load and write it across the
row, and we write each disable arc's transition equal to its delay, as the kit
does, so that a timing tool never takes a test edge for a data slew. On
otr_einvn_4 at the typical corner this gives 0.042 to 0.174 ns for 0 to Z over
the slew index (sg13g2_einvn_4: 0.046 to 0.279 ns) and 0.010 to 0.046 ns for
1 to Z, whose p stack is gated by TE_B directly.

Internal energy is the energy drawn from VDD less standing current, less C V^2
of the load on a rising output. A table takes its energy from one fixed state
for every point, so it stays smooth where the slowest state changes. The
select pin of a multiplexer is non-unate, so we sweep both data states and
write its internal power per ``when`` state as the kit does. Its unconditional
group is the state with the greater energy at the middle of the table. Input
capacitance is charge over swing at a 50 ps edge with 1 fF of load, the larger
over the other inputs' states. The output capacitance of a tri-state cell is
charge over swing with its driver off.

signoff's arcs check compares delays, slews, capacitances, energy and leakage
with runs of its own. It does not simulate three-state disable arcs or an
output's capacitance, so ``tests/char_sim.test`` checks those:

* the disable delay of otr_einvn_4 at 23.4 and 234 fF, within 5 %;
* both disable entries at 0.174 and 2.507 ns against a deck that holds Z
  through a 10 Ohm resistor and times the resistor's voltage falling to a
  tenth, within 5 % or 2 ps;
* Z capacitance against an AC simulation at Z, within 5 %;
* a 10 fF load step against 12 fC, and one delay with a ten times smaller
  time step.

``tests/step.test`` runs otr_mux2_2's S to X fall at 2.507 ns and 1 fF, a
34 ps output edge in a 5.1 ns window, with a 0.5 ps step and holds the
typical table's fall_transition to it within 5 % or 2 ps.

Kit references
--------------

The kit's own tables are no fair reference for our cells: signoff's arcs
check finds those of sg13g2_mux2_2 5 to 9 % slower than ngspice on the kit's
extracted layout. We therefore characterise the kit cell of equal drive,
sg13g2_einvn_4, sg13g2_mux2_2 and sg13g2_ebufn_8, with our own characteriser
on the netlists that ``signoff extract`` writes from the kit's layouts with
capacitance. ``char/kitref.tcl`` holds their entries, and ``make kitref``
writes ``build/kitref/kitref_CORNER.lib``. A second sign-off configuration of
kind models, ``signoff/kitref.toml`` with the locked limits, judges that
Liberty. Its reference check holds our tables of the kit cells to the kit's
own, at most 10 % apart in the median; they are 2.5 % apart at
typ_1p20V_25C and 2.0 % at slow_1p08V_125C.

At slow input slews the fall delay of sg13g2_einvn_4 bends sharply below
93.6 fF. In the middle of the first load interval (input slew 1.885 ns,
47.3 fF) the table gave 312.9 ps against ngspice's 371.6 ps, so that cell's
tables take three more load points, at 1/16, 1/4 and 1/2 of the interval.
The same point of otr_einvn_4 lay 14 % below ngspice (294 against 342 ps),
which the arcs check of our own library does not sample, so otr_einvn_4
takes the same points. ``tests/between.test`` simulates that point for the
first data arc of every cell, both edges, in every side state, and holds the
slowest to the table within 5 % or 2 ps.

Three arcs items of the kit references failed, all on the enabling edge of
sg13g2_ebufn_8 at slow_1p08V_125C with 1 fF of load: the delay (116.4 ps
against 103.2 ps) and slew (87.8 against 98.5 ps) at an input slew of 0.641 ns, and the delay
at 2.507 ns (-40.3 against -79.5 ps). The enable p devices and the data p
devices meet on a node that floats while the driver is off. Our
characteriser holds Z low from the operating point, so that node relaxes to
0.20 V before the edge. signoff starts with Z floating at the operating
point (1.07 V) and pulls it low for about 1.5 ns, which leaves the node at
0.36 V. Run from that start, our deck gives 103.5 ps and 97.9 ps. This is
the start described for otr_einvn_4 above, and the same start
gave sg13g2_einvn_4 at slow_1p08V_125C -57.8 ps against the table's
-16.6 ps at 2.507 ns and 1 fF, an item that the check no longer samples
since the load points were added. Kind models admits no pending row for a
missed delay or slew, so the rising edge of the enable arc of sg13g2_ebufn_8
is left out of the slow_1p08V_125C Liberty of the kit references (its
``-omit`` entry in ``char/kitref.tcl``), as signoff's rules for kind models
ask, and listed in ``signoff/pending``. The comparison then has no kit
figure for that edge at that corner.

The enabling edge of sg13g2_einvn_4 with Z falling is left out of the
typ_1p20V_25C Liberty of the kit references in the same way. Between table
points (input slew 1.885 ns, 14.6 fF) signoff's start gives a slew of
64.4 ps against the table's 60.5 ps. Run again on 2026-12-21 with a 1 ps
step, signoff's deck gives 64.5 ps with a delay of 294.9 ps, and the same deck
from a bus held long at VDD gives 61.2 ps with 308.1 ps. The table takes the start of
the slower delay, and its slew is that of this start.

``make compare`` reads our Liberty files and those of the kit references at
an input slew of 0.0966 ns and 39 fF per unit of drive and writes the
document *Comparison with the kit*. ``make check`` builds it again and fails
when it differs from the committed copy.

Views and sign-off
------------------

``make`` writes every view into ``build/``. signoff judges the committed
copies in ``lef/``, ``lib/`` and ``verilog/``, and its rebuilt check fails when
a freshly built view differs from the committed one, so ``make check`` fails
on a stale view.

``char/datasheet.tcl`` writes the datasheets in ``doc/datasheets`` from the
committed Liberty of both corners, the committed LEF, the kit's LEF for the
reference cell, the spec figures (``spec.slew_*``, ``spec.supply_*`` and
``spec.zcap_*``) of signoff's ``report.json``, and the edge figures that the
supply bench printed at typ_1p20V_25C in that run. Those figures exist only
after a sign-off run, which empties its folder first, so the rebuilt check
cannot hold the datasheets. Instead ``make check`` runs ``datasheets-check``
after ``signoff``, and it fails when a built page differs from its committed
copy or has none, or the other way round. ``make supply-check`` holds the
document *Supply current* the same way. The script fails on a missing file,
cell, pin, figure or table entry and on a table that does not match its
template, and never writes a blank field.

A datasheet is one page: at most 60 rendered lines, counting each table row
and heading as one and each paragraph as one per started 100 characters. It
keeps what a cell is chosen by (function, pins, size against the kit cell,
delay and slew at the middle of the tables, energy, leakage, supply peaks and
the spec rows) and leaves the full tables to the Liberty and to *Comparison
with the kit*. ``tests/datasheet.test`` holds every page to that count, reads
a delay against OpenSTA, an energy, the capacitances and the areas against
direct reads of the Liberty and LEF, and the supply figures against a second
reading of the bench's log.

Rules for parts not yet built
-----------------------------

* Every cell gets slew rows against its kit reference at equal load. For
  otr_muxi2_2, whose output is two gated inverters in series, the kit's width
  per device is not enough to meet them.
* Every cell gets a supply bench and, if it is a tri-state cell, a
  Z-capacitance bench, written by ``char/benches.tcl`` from its entry in
  ``char/supply_cells.tcl``. A reference of two kit cells in parallel is
  written with ``-parallel 2``.
