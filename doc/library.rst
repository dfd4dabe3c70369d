Library design notes
====================

otter-fold cells sit in the kit's 3.78 um CoreSite rows and abut sg13g2_stdcell
cells. Every transistor is split into legs of whole width tracks (t = 0.18 um),
each leg on a poly slot at a pitch of 0.51 um, and legs of one size that meet
on a net share a strip of diffusion. The fold of each cell, meaning which legs
sit in which slot of which row, follows the graph model of "Area-Optimal
Transistor Folding for 1-D Gridded Cell Design" (Sect. II).

Folding engine
--------------

``engine/bin/otrfold`` folds a cell's schematic. Every transistor is an edge
between its source and drain nets with a width interval in tracks, and the
legs of size s in row r form the graph G(r, s). The MILP of Sect. III, with
the row maxima of Sect. V-A bounded by the template's 9 tracks and the wire
term of Sect. VI as a tie-breaker, is written as a CPLEX LP file and solved by
HiGHS with one thread, a fixed seed, no gap and a node limit.

The MILP counts the breaks of each G(r, s) from its odd nodes only. The exact
count adds the Eulerian components (Theorem 3 and Corollary 1), so a solution
can be worse than its MILP area. Where it is, a correction cut forces the
breaks of that graph up to their exact value whenever the same leg pattern
comes back, and the area is bounded below the best exact area so far. The
cut is valid for every solution, unlike the exclusion of Sect. IV-A, which
can throw away the optimum where the same graph sits in a row that is not the
widest (case ``two_rows``). The loop runs at most 20 times. A solve stopped by
its node limit ends the loop in state limit, since its solution is no lower
bound; library cells must fold to state optimal.

The chains are a minimum trail cover of each G(r, s). A cell may instead give
its own slot order in ``cells/CELL/CELL.order``, because the layout
description names slots; otrfold accepts it only with the same legs and slot
count as its optimal folding, and writes the fold file from it.

Template
--------

All template numbers are kept in ``layout/template.tcl``. The n strips share
their bottom edge at 0.59 um and the p strips their top edge at 3.18 um. The
greatest n and p leg sizes of a cell, Sn and Sp, add up to at most 9 tracks,
which leaves room between the rows for an n gate contact (level L) below a p
gate contact (level U) in the same slot. Where the n and p legs of a slot
share a gate net, one poly line crosses both rows with a single contact.

Legs come from ``magic::gencell sg13g2::sg13_lv_nmos`` and ``sg13_lv_pmos``
with no gate contacts, vias or ports. After flattening, the template takes
the generator's source and drain contacts out and draws every contact column
itself, because the generator's Metal1 reaches too close to the gate pads.
A cell description then chooses, per column, which contact rows it keeps, so
that a Metal1 track can run along the top of the n strip or the bottom of the
p strip. Straps between the rows and joins of gate nets that cross each other
run on Metal2.

``make`` folds every cell into ``build/fold`` and draws the layout from that
file, and signoff's rebuilt check holds the committed fold files equal to it.

Magic writes the LEF with the cell's class CORE, the CoreSite site and
symmetry X Y. Metal2 of a pin's own net is written into that pin's PORT, and
only the Metal2 of inner nets becomes OBS, so a pin joined on Metal2 keeps an
access point. ``tests/lef.test`` fails on a signal pin with no Metal2 in its
PORT whose Metal1 lies wholly under OBS Metal2.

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
     - 12
     - 4 / 5
     - n 4, p 5
     - Slots 2, 5, 6, 9 and 10 hold TE_B over TE. The A device has six p
       legs against five n legs, so slot 12 holds a p leg alone.
   * - otr_mux2_2
     - 9
     - 3 / 6
     - n 3, p 5 and 6
     - Slots 6 and 9 hold S over Sb and Sb over S. Slot 5 is a break
       between the output strips and the 6-track p stack, and Sb crosses the
       rows there on Metal1.

Output stages are at least as wide as the kit's for the same drive, rounded up
to whole tracks. Both cells were widened further until their loaded output
slew at 39 fF per unit of drive was no worse than the kit reference's on both
edges (spec rows ``slew_*``). otr_einvn_4 first missed its rise row by 0.5 %
with five 5-track p legs per stack device, and otr_mux2_2 its fall row by
0.1 % with 5-track p stacks.

Characterisation
----------------

``char/char.tcl`` characterises one corner on the netlists that
``signoff extract`` writes, which are the netlists that signoff simulates
again. Every table is one ngspice run that sweeps 7 input slews and 7 loads.
The input is a straight ramp whose 20 to 80 % time is the index slew. Delays
are taken at 50 %, slews from 20 to 80 %. Where several side states sensitise
an arc, each is first run at the four corner points of the table, and every
state that is slowest, or within 2 % of the slowest, at one of them is swept.
Each table point takes the slowest swept state.

An enabled output starts at the other rail, held there by a pull that lets go
50 ps before the enable edge. A disable delay runs from the enable pin's 50 %
point until the output, pulled through 10 kOhm towards the other rail, has
moved 10 % of the way from the level that its driver held. Internal energy is
the energy drawn from VDD less standing current, less C V^2 of the load on a
rising output. Input capacitance is charge over swing at a 50 ps edge with
1 fF of load, the larger over the other inputs' states. The output
capacitance of a tri-state cell is charge over swing with its driver off.

signoff's arcs check compares delays, slews, capacitances, energy and leakage
with runs of its own. It does not simulate three-state disable arcs or an
output's capacitance, so ``tests/char_sim.test`` checks those against a hand
calculation and a second simulation, and also checks the characteriser's own
measurement with a 10 fF load step and with a ten times smaller time step.

Views and sign-off
------------------

``make`` writes every view into ``build/``. signoff judges the committed
copies in ``lef/``, ``lib/`` and ``verilog/``, and its rebuilt check fails
when a freshly built view differs from the committed one, so ``make check``
fails on a stale view. Datasheets will be held the same way.

Rules for parts not yet built
-----------------------------

* A double-height cell joins the two contact runs of a merged column on
  Metal2 across the middle VDD rail. A supply strap's via stack lands Metal2
  on that rail, so a double-height cell must never sit with such a join under
  a strap's via column. The block keeps these cells out of those columns, the
  LEF notes and datasheet state the rule, and a test places one cell beside a
  strap.
* Every cell gets slew rows against its kit reference at equal load. For
  otr_muxi2_2, whose output is two gated inverters in series, the kit's width
  per device is not enough to meet them.
* The supply-current study measures the peak current of both VDD and VSS on
  every output edge against the same edge of the kit reference, and holds the
  largest ratio to 1.0, because a falling edge puts its load charge into VSS.
