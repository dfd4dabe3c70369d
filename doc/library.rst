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

The MILP counts the breaks of each G(r, s) from its odd nodes only. The exact
count adds the Eulerian components (Theorem 3 and Corollary 1), so a solution
can be worse than its MILP area. Where it is, a correction cut forces the
breaks of that graph up to their exact value whenever the same leg pattern
comes back, and the area is bounded below the best exact area so far. The cut
holds for every solution, unlike the exclusion of Sect. IV-A, which can throw
away the optimum where the same graph sits in a row that is not the widest
(case ``two_rows``). The loop runs at most 20 times. A solve stopped by its
node limit ends the loop in state limit, because its solution is no lower
bound. Library cells must fold to state optimal.

The chains are a minimum trail cover of each G(r, s). A cell may give its own
slot order in ``cells/CELL/CELL.order``, because the layout description names
slots. otrfold accepts that order only with the same legs and slot count as
its optimal folding, and writes the fold file from it.

Template
--------

All template numbers are kept in ``layout/template.tcl``. The n strips share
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

``make`` folds every cell into ``build/fold`` and draws the layout from that
file. signoff's rebuilt check holds the committed fold files equal to it.

Magic writes the LEF with class CORE, the CoreSite site and symmetry X Y.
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
     - 12
     - 4 / 5
     - n 4, p 5
     - Slots 2, 5, 6, 9 and 10 hold TE_B over TE. The A device has six p
       legs against five n legs, so slot 12 holds a p leg alone.
   * - otr_mux2_2
     - 9
     - 3 / 6
     - n 3, p 5 and 6
     - Slots 6 and 9 hold S over Sb and Sb over S. Slot 5 is a break between
       the output strips and the 6-track p stack, and Sb crosses the rows
       there on Metal1.

Output stages are at least as wide as the kit's for the same drive, rounded up
to whole tracks. The locked spec rows ``slew_*`` hold each cell's loaded
output slew at 39 fF per unit of drive at or below its kit reference's on both
edges. At the kit's widths otr_einvn_4 missed its rise row by 0.5 % and
otr_mux2_2 its fall row by 0.1 %, so we gave the A device of otr_einvn_4 a
sixth p leg and the p stacks of otr_mux2_2 6-track legs. The ratios of the
``signoff run`` in the 8-core CI run named in the README, worst corner, are
below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rise slew over the kit's
     - Fall slew over the kit's
   * - otr_einvn_4
     - 0.930
     - 0.847
   * - otr_mux2_2
     - 0.877
     - 0.968

Output capacitance of the tri-state cell
----------------------------------------

With its driver off, Z of otr_einvn_4 loads the bus with 15.0 fF (charge over
swing, A low, which is the larger state). sg13g2_einvn_4 states 11.8 fF. With A
low the p A legs are on and join the stack node pmid to Z, so pmid's wiring
counts too. We moved the TE_B strap from just under the pmid bus to just
above the A via pads at U, which took 0.4 fF off (15.4 fF before).

Test ``zcap-wiring-1`` removes every wire capacitor of Z from the extracted
netlist, which leaves 12.1 fF with A low and 10.3 fF with A high, so wiring is
2.9 fF and the devices are the rest. Our output devices are 3.60 um n and
5.40 um p against the kit's 2.96 um and 4.48 um, because of the slew rows, and
the kit's 11.8 fF scaled by that width is 14.3 fF. The Z columns are already
shared by two legs each, and the two Metal1 bars that join them cannot move to
the outer contact rows, which carry the stack nodes to their Metal2 buses. We
found no further layout change that lowers the figure without changing the
stack order, so it stays on the pending list.

Characterisation
----------------

``char/char.tcl`` characterises one corner on the netlists that
``signoff extract`` writes, which are the netlists that signoff simulates
again. Every table is one ngspice run. The input is a straight ramp whose 20
to 80 % time is the index slew. Delays are taken at 50 %, slews from 20 to
80 %. Where several side states sensitise a unate arc, we run each at the four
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
It is then pessimistic by at most the cell's own Z capacitance and never
optimistic. The kit's tri-state tables instead include the cell's Z
capacitance in the index, which signoff would re-simulate 9 to 15 fF heavy.
``tests/sta.test`` holds OpenSTA's A to Z delay, and the slew that it gives a
kit buffer behind the cell, between ngspice's at the external load L and at L
plus the Z capacitance, each within 5 %, at slew 0.329 ns and L = 259.2 fF on
both corners. At the typical corner OpenSTA gives 0.376 ns falling and
0.500 ns rising, where ngspice gives 0.364 and 0.481 ns at L and 0.377 and
0.501 ns at L plus 15.0 fF.

An enabled output starts at the other rail. We hold it there from the
operating point on through a stiff pull that lets go 50 ps before the edge, so
the driver's stack node starts where leakage leaves it on a bus held long at
that rail. This is the slower start. signoff's arcs check starts Z floating and
pulls it for about 1.5 ns, which leaves charge on the stack node. At the slow
corner, 2.507 ns and 1 fF the two starts give 63.8 and 28.9 ps (tests
``enable-idle-1`` and ``enable-idle-2``), and the table keeps 63.8 ps.
signoff's own run gives 31.4 ps there, so its arcs item stays on the pending
list with the reason.

The disable delay is the time from the enable pin's 50 % point until the
driver has turned off. We hold Z at half the supply through a 1 S conductance,
so the load carries no current, and the driver is off once its current into
that source has fallen to 10 % of its value before the edge. The delay does
not depend on the load. We run it at the first load and write it across the
row, and we write each disable arc's transition equal to its delay, as the kit
does, so that a timing tool never takes a test edge for a data slew. On
otr_einvn_4 at the typical corner this gives 0.054 to 0.312 ns for 0 to Z over
the slew index (sg13g2_einvn_4: 0.051 to 0.286 ns) and 0.019 to 0.089 ns for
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

Views and sign-off
------------------

``make`` writes every view into ``build/``. signoff judges the committed
copies in ``lef/``, ``lib/`` and ``verilog/``, and its rebuilt check fails when
a freshly built view differs from the committed one, so ``make check`` fails
on a stale view. Datasheets will be held the same way.

Rules for parts not yet built
-----------------------------

* A double-height cell joins the two contact runs of a merged column on Metal2
  across the middle VDD rail. A supply strap's via stack lands Metal2 on that
  rail, so a double-height cell must never sit with such a join under a
  strap's via column. The block keeps these cells out of those columns, the
  LEF notes and datasheet state the rule, and a test places one cell beside a
  strap.
* Every cell gets slew rows against its kit reference at equal load. For
  otr_muxi2_2, whose output is two gated inverters in series, the kit's width
  per device is not enough to meet them.
* The supply-current study measures the peak current of both VDD and VSS on
  every output edge against the same edge of the kit reference, and holds the
  largest ratio to 1.0, because a falling edge puts its load charge into VSS.
