Design review
=============

The architecture was first reviewed before any layout was drawn, and again
after each later round of changes. Each finding below names the case that
failed on paper, the change made to the design, and the test or run that now
covers it. Rows whose part of the library is not built yet say so, and the
part stays on ``signoff/pending`` until it is. Rows whose cover is still open
say so too.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Stacked n and p gate contacts in one slot do not fit between 4-track n
       and 6-track p strips at the old track, and shorted TE to TE_B.
     - serious
     - Sn + Sp <= 9 tracks, gate contacts drawn by the template with
       0.315 x 0.30 um Metal1 pads, p-to-n straps on Metal2.
     - ``signoff run`` drc and lvs of otr_einvn_4, whose slots 4, 5, 8, 9
       and 12 hold a TE_B leg over a TE leg, and of otr_mux2_2, whose slot 2
       holds S over Sb and slot 5 Sb over S; template tests ``sizes-*`` and
       ``pads-3``.
   * - R2
     - A 3-track leg at t = 0.185 um is an odd number of 5 nm units and is
       drawn 5 nm wide.
     - serious
     - t = 0.18 um.
     - ``signoff run`` lvs of otr_einvn_4 (5-track p legs, 0.90 um, match
       the schematic); template tests ``strip-*``.
   * - R3
     - ORFS synthesis stops on the tri-state bus with ``check -assert``.
     - serious
     - The block is a generated gate-level netlist given through
       SYNTH_NETLIST_FILES, with the bus nets dont_touch.
     - ``make block`` in every ``make check``: ``block/netlist.tcl`` writes
       the bus-select slice (8 otr_mux2_2, 8 otr_einvn_4 on a 4-bit bus with
       two drivers per bit, 4 otr_ebufn_8 to the receiver side), all 29
       instances survive floorplan, and
       ``signoff run`` routed passes DRC and LVS of the routed block.
   * - R4
     - The mux_swap fault is either not rebuilt or crashes the characteriser.
     - serious
     - The fault's build is ``make layout``; the committed Verilog stands.
     - ``signoff run`` faults: the ``[[fault]]`` mux_swap patches
       ``tests/faults/mux_swap.patch`` into a copy, builds it with
       ``make layout`` and expects logic to fail. It is caught in every
       ``make check`` run.
   * - R5
     - Generator contacts of a merged p leg run under the middle VDD rail.
     - serious
     - Merged legs lose their generator contacts, and each column is
       contacted in two runs whose Metal1 keeps 0.22 um from the rail. The
       runs are joined by the merged diffusion, not on Metal2 (R19).
     - ``signoff run`` drc and lvs of otr_ebufn_8, whose merged Z columns 5
       and 9 join the halves through the diffusion alone.
   * - R6
     - The zone between the p rows is no whole number of tracks, and a merged
       strip in an end slot crowds the neighbour's tap.
     - serious
     - Zone of exactly 6 tracks; merged strips never in end slots (R18).
     - ``make gridcheck`` on otr_ebufn_8 (GR.5 holds the merged strip
       across 3.24 to 4.32 um); ``signoff run`` abutment, whose 7.56 um rows
       place otr_ebufn_8 beside itself in every flip.
   * - R7
     - CI over 60 minutes on 2 cores.
     - serious
     - One run per table, side states screened, windows scaled, CPU time
       printed, faults built with ``make layout``.
     - The README's table of run times: CI time on 8 and 2 cores and the
       CPU seconds of every per-cell part. The pin-access sweep takes less
       than half its former CPU since GatPoly left the LEF. Six more cells
       are not built yet.
   * - R8
     - The planned cases do not catch drop_ecc.
     - serious
     - Cases whose optimum without ECC is strictly below the exact one.
     - ``tests/engine_generated.test``: ``engine-generated-count`` asserts
       from the reference's output that at least 10 of the 30 generated
       cases have their optimum without ECC below the exact one, and
       ``engine-generated-01`` to ``-30`` hold the engine's area to the
       reference's optimum and the reference's slot count of the engine's
       folding to the area claimed. ``tests/engine.test``, tests
       ``engine-ecc-1`` to ``engine-ecc-4`` on the worked cases.
       ``signoff run`` faults: drop_ecc (the ECC term out of the exact area
       and out of the trail bound) runs ``make test-engine`` and must print
       "below the reference's optimum", which only the generated cases
       print.
   * - R9
     - A node-limited MILP was reported as optimal.
     - minor
     - Limit state, never optimal; MILP_AREA <= GRAPH_AREA asserted.
     - ``tests/engine.test``, tests ``engine-nodes-1`` (one node: state
       limit) and ``engine-nodes-2`` (the same case, optimal without the
       limit); ``engine-iterations-1`` (the iteration limit: state limit and
       a message).
   * - R10
     - Nothing judges the off-state capacitance of Z.
     - minor
     - Second simulation (AC at Z with TE_B = 1) within 5 %.
     - ``tests/char_sim.test``, test ``zcap-ac-1``, both states of A.
   * - R11
     - shared_strip has nothing to join in a one-size cell.
     - minor
     - The fault's test asserts a strip of two sizes in the patched build.
     - ``tests/gridcheck.test``, test ``gridcheck-shared-strip``: the patch
       applied to a copy builds otr_mux2_2, whose p row then holds one strip
       with gates of 5 and 6 tracks (found by a KLayout script of its own),
       and the deck reports GR.2 and GR.3 on it. ``signoff run`` faults:
       the ``[[fault]]`` shared_strip builds with ``make layout`` and
       ``make gridcheck`` must print "item GR.2".
   * - R12
     - A mended test case keeps its ``tests:`` row.
     - minor
     - The test runner fails when a listed case passes or does not run.
     - ``tests/run.tcl``, tests ``runner-2`` and ``runner-3``.
   * - R13
     - Magic writes CLASS BLOCK and no SYMMETRY.
     - minor
     - LEFclass CORE and LEFsymmetry "X Y" on every cell.
     - ``signoff run`` lef and rebuilt of every cell (the committed LEFs hold
       CLASS CORE and SYMMETRY X Y, otr_ebufn_8 with SITE otr_DoubleSite).
   * - R14
     - Generator defaults add Metal2 and port labels to every leg.
     - minor
     - viasrc, viadrn, viagate and doports set to 0.
     - ``signoff run`` lef (5 pins, no stray metal) and lvs of otr_einvn_4.
   * - R15
     - Kit widths are no whole number of tracks.
     - minor
     - Output stages take the kit width rounded up to whole tracks.
     - otr_einvn_4 schematic (n stack 20 tracks against 2.96 um, p stack of
       25 and 30 tracks against 4.48 um); fold reader test ``fold-bad-6``;
       engine test ``engine-bad-11`` on a schematic width off the grid.

Second review
-------------

A second reading of the plan raised five cases. Each was checked with the
shortest simulation or test that shows it, and the design changed where it
held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 50

   * - Case
     - Failing case
     - Status
     - Fix and cover
   * - 1
     - In a double-height cell, a Metal2 join of a Z column across the middle
       VDD rail meets the Metal2 landing of a supply strap's via stack.
     - not built yet
     - The rule is in ``doc/library.rst`` and the case is on
       ``signoff/pending`` (``brief:strap_join``) until otr_ebufn_8 and the
       block exist.
   * - 2
     - An output stage at the kit's width per device can still drive more
       weakly than the kit's cell.
     - fixed
     - Locked spec rows hold the loaded output slew of each cell at or below
       its kit reference's on both edges (benches ``slew_*``). The widths
       that meet them and the ratios are in ``doc/library.rst``. otr_muxi2_2
       is not built yet.
   * - 3
     - A peak-current row on VDD alone misses the load current that falling
       edges put into VSS.
     - not built yet
     - The rule (both supplies, every edge, largest ratio at most 1.0) is in
       ``doc/library.rst``; ``brief:supply_current`` stays on the pending
       list.
   * - 4
     - A pin joined on Metal2 loses its access point if that Metal2 is an
       OBS.
     - already handled
     - Magic writes the Metal2 of a pin's own net into the pin's PORT.
       ``tests/lef.test`` fails on a signal pin with no Metal2 PORT whose
       Metal1 lies wholly under OBS Metal2, and passes on both cells.
   * - 5
     - Committed views can go stale while CI passes on fresh ones.
     - fixed
     - signoff reads the committed LEF, Liberty and Verilog, and
       ``[[rebuilt]]`` entries compare each with the one just built, so
       ``make check`` fails on a stale view. Datasheets are not built yet and
       will be held the same way.

Reviews of the changes of 2026-12-20 and 2026-12-21
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - With the kit's convention the load index holds the cell's own Z
       capacitance, and signoff re-simulates every Z entry of otr_einvn_4
       that much heavier than it was measured (-8.2 % on A to Z rising at
       the second load).
     - serious
     - Every point is simulated with its index as the external load. A
       timing tool is then pessimistic by the cell's own Z capacitance in a
       setup check and optimistic by the same amount in a hold check, and
       each transition is that of the slowest side state, as
       ``doc/library.rst`` states.
     - ``tests/sta.test``, tests ``sta-typ_1p20V_25C`` and
       ``sta-slow_1p08V_125C``: OpenSTA's A to Z delays and the slews at a
       kit buffer's input lie between ngspice's at L and at L plus the Z
       capacitance, within 5 %. ``sta-pull-slew`` shows that the view
       before this change fails the slew bound. ``signoff run`` arcs holds
       every table to its index as the external load.
   * - R17
     - At the proved area the wire solve prefers a folding whose cluster
       splits into two Eulerian pieces (one n row, a-b 8, b-c 6, c-d 8:
       b-c as 3 + 3 takes 8 slots against the proved 7).
     - serious
     - The wire solve stays in the cut loop, its folding is evaluated
       exactly and cut until its exact area is the proved one.
     - ``tests/engine.test``, tests ``engine-wire-1`` (case ``wire_split``:
       7 slots with b-c as 4 + 2, found in the third solve after one cut of
       the wire solve) and ``engine-wire-2`` (the returned folding's exact
       area); ``engine-cut-1`` to ``engine-cut-3`` on the cut that a split
       cluster gets.
   * - R18
     - otr_ebufn_8, where merging every p leg is area-optimal and the
       paper's Fig. 7 puts the merged block at the left edge: slot 1's Activ
       would be 0.105 um from the cell's side against the 0.36 um that a
       neighbour's ntap needs.
     - serious
     - The engine counts an empty slot of both p rows before the merged block
       and, after it, the row's own strips past a bridge or one more empty
       slot. The chains and the fold file hold those slots, and the fold
       reader refuses a merged block without them.
     - ``tests/engine.test``, tests ``engine-double-3`` (case
       ``double/all_merged``: 4 slots where the block at the edge would give
       2) and ``engine-chains-6`` to ``-8`` (a slot of both p rows on each
       side, breaks under the block); ``tests/engine_generated.test``, tests
       ``engine-double-*`` against the reference, which counts the same
       slots; ``tests/fold.test`` on fold files with a merged leg in slot 1
       or no slot after the block. The order costs a slot where own strips
       on both sides would do (``tests:engine-double-5``).
   * - R19
     - OpenROAD connects a pin through any one of its shapes, so a router
       would leave one contact run of a merged Z column unconnected if the
       cell relied on it to join them.
     - minor
     - The halves of otr_ebufn_8 are joined inside the cell, Z through the
       merged diffusion, An and TE_B through poly, and no signal shape above
       Metal1 comes within a Metal2 space of a strap's via pad on the
       middle rail.
     - ``signoff run`` lvs of otr_ebufn_8 (one Z node over both halves);
       ``tests/lef.test``, tests ``lef-strap-*`` (Metal2 5 nm inside and
       past the keep-out, a pin over the rail, every committed double-height
       LEF); ``tests/block.test``, test ``block-strap-9`` (two otr_ebufn_8
       of the routed block under the VDD strap, one in a flipped double
       row, with ``block-strap-1`` to ``-8`` on DEF cases 5 nm inside and
       past the strap) and ``signoff run`` routed (DRC and LVS of that
       block).
   * - R20
     - A disable delay timed from the start of the TE_B ramp adds 1.25 ns at
       the largest slew, and no planned check would see it.
     - minor
     - The disable delay is timed from the enable pin's 50 % point to the
       driver's current falling to a tenth, and is repeated by a second
       definition.
     - ``tests/char_sim.test``, tests ``disable-sim-rise-*`` and
       ``disable-sim-fall-*``: both entries at 0.174 and 2.507 ns against a
       10 Ohm sense resistor's voltage falling to a tenth, within 5 % or
       2 ps; ``disable-load-1`` and ``disable-load-2``: two loads a factor of
       10 apart within 5 %. The peak-current half of the finding waits for
       the supply-current study (``brief:supply_current``).
   * - R21
     - In the 10-slot otr_ebufn_8 the poly line that crosses the middle rail
       sits on slot 10's gate position, 0.04 um from the end of a strip in
       slot 9 against the 0.07 um of Gat.d. Keeping slot 9 empty in both p
       rows spends the slot that the option saves.
     - serious
     - The line is routing poly off the gate grid at the cell's right edge,
       its centre at least 0.135 um past the end of the last strip, and the
       template holds that offset as an entry. The ntap strip is cut 0.07 um
       clear of the line, and the piece left at the edge keeps Act.d or is
       removed. 11 slots is the fallback, with the area miss listed.
     - Not built yet. The release-3 redesign of otr_ebufn_8 in 10 or 11
       slots will hold it, with a template entry for the offset and a
       gridded-checker test that the line is not taken for a gate. Until
       then the 13-slot cell stands, at 1.20 times the kit cell's area.
   * - R22
     - The p output devices of otr_ebufn_8 are 52 tracks, with a worst
       rise-slew ratio of 0.991 and a VDD peak ratio of 1.11. The slew row
       needs at least 53 tracks in the new stack order, while the VDD row
       allows at most 50 even with that order's 8 % cut, so width alone
       cannot meet both.
     - serious
     - Each cell's peak is split by device group at the instant of the
       peak, ours beside the kit's, and the sizing works from that split
       (enable inverters, predriver edge rates, crowbar) rather than from
       width alone. A row that still misses is listed with its figures.
     - The split in the document *Supply current* (``make supply-split``) gives
       each cell's peak by device group (output stack, predriver, enable
       inverter, select logic, wiring capacitance) at the instant of its
       peak, ours beside the kit's. signoff runs the supply rows
       ``supply_NAME_vdd`` and ``supply_NAME_vss`` from
       ``benches/supply_NAME.sp``, and every miss is listed on
       ``signoff/pending`` with the group that causes it. The sizing itself
       comes with the redesign of the cells.
   * - R23
     - At the measured rate nine cells take about 90 minutes of CI on
       2 cores (7.8 min per cell and about 20 min that does not grow). Even
       with no pin-access cost they come to 57 min before the supply benches
       are added.
     - serious
     - Everything that grows with the cell count gets 4.4 min per cell on
       2 cores (about 9 CPU minutes). The pin-access sweep is made faster
       first, a supply deck runs both loads in one ngspice run, and the
       README gives the CPU figures per cell.
     - The README's table of run times gives the 2-core time (29 min 59 s
       for three cells, with the sweep's own tests) and the CPU figures per
       cell, the supply and Z-capacitance benches included. The pin-access
       sweep is cut from 1017 to 436 CPU s by the LEF without GatPoly, and
       stands at 439 s with the redesigned otr_einvn_4 and otr_mux2_2.
       Further cuts come with the release-3 cells.
   * - R24
     - The plan held two sizing rules for output stages. otr_mux2_2's p
       output is 13 tracks by the kit width rounded up (R15) and could be 12
       by the least-width rule.
     - minor
     - The rounded-up rule is struck. The architecture keeps one rule, the
       least whole-track widths that meet the slew rows.
     - The redesign of the cells, whose sizes are held by the slew rows
       ``slew_NAME_rise`` and ``slew_NAME_fall``.
   * - R25
     - One of otr_einvn_4's five n data legs driven from a copy of A that
       two minimum inverters on the cell's own rails delay. Their VSS
       current at the peak instant (33 uA at slow) brings the product of VSS
       peak ratio and fall-slew ratio to 1.036, worse than no stagger, where
       an ideal delay gives 0.959.
     - serious
     - A stagger is built only with a delay that is quiet at the peak
       instant, qualified at the slow corner and both loads in whole tracks.
       Otherwise the VSS row is a listed miss.
     - ``make supply-sweep`` (document *Supply current*, Output-stage
       sweep) compares, on the extracted otr_einvn_4 and otr_mux2_2 at both
       corners and both loads, late legs behind a transmission gate and
       behind an n pass device, both on gates charged from outside the
       cell's VSS, and a second enable inverter for late enable legs. On
       otr_einvn_4 the transmission gate lowers the VSS peak ratio from
       1.076 to 1.034 (8 tracks, typ) at two more slots, the pass device
       holds VSS and misses the fall row (1.038), and the second inverter
       raises VSS to 1.166. On otr_mux2_2 three output n tracks behind a
       transmission gate bring VSS to 0.999 at two more slots and leave the
       fall row at 1.0002. No option holds the VSS row beside the slew
       rows, so both VSS rows stand on ``signoff/pending`` with the product
       that bounds them. otr_ebufn_8 comes with its own redesign.
   * - R26
     - Today's stack order holds otr_einvn_4 and otr_ebufn_8 at 1.29 and
       1.20 of the kit's Z capacitance, over their rows. The other order
       raises the VSS product to 1.051 and 1.045 (schematic, typ), and the
       sizing results were measured in today's order.
     - serious
     - The order is chosen per stack, p and n apart, with enable devices at
       Z in the p stack alone as the first option, and the sweeps run in
       the chosen order on extracted netlists. Where rows conflict the slew
       rows hold, then the supply rows, then the Z-capacitance rows, and
       each miss is listed.
     - The output-stage sweep runs otr_einvn_4 in three orders on its
       extracted wiring. Enable devices at Z in both stacks hold every row
       but VSS (Z capacitance 0.74 of the kit's, VSS x fall 1.027), the p
       stack alone 1.24 and 1.092, data devices at Z 1.29 and 1.062, so
       the cell takes both. ``tests/sweep.test`` ``order-1`` and
       ``order-2`` hold the order in the schematic, and ``zcap_einvn_4``
       passes. otr_ebufn_8 comes with its own redesign, and
       ``zcap_ebufn_8`` stays on ``signoff/pending``.
   * - R27
     - No point of the scaling sweep meets all four ratios of otr_ebufn_8.
       The best whole-track point (enable inverter 2 / 2 tracks, predriver
       p 3, rail-side n 33) gives VDD 0.993, VSS 0.982, rise slew 0.990 and
       fall slew 1.001 at typ.
     - medium
     - The claim that otr_ebufn_8 meets both supply rows is struck, and the
       architecture gives that point with its 0.1 % miss.
     - The sweeps of otr_ebufn_8's redesign in the release-3 work, on
       extracted netlists in whole tracks. Today the supply rows and
       ``zcap_ebufn_8`` measure the built cell, and its misses stand on
       ``signoff/pending``.
   * - R28
     - Sizes quoted as fractions of a width cannot be drawn (p stack at
       0.93 is 4.65 tracks a leg, output p at 0.9 is 13.5 tracks). Their
       whole-track neighbours fail the VDD row, otr_einvn_4 at 1.033 and
       otr_mux2_2 at 1.052, until the enable inverter or the first stage n
       goes to 2 tracks.
     - medium
     - Only whole-track points on real leg sets are quoted, and the sweeps
       are held to them.
     - The output-stage sweep takes widths in whole tracks and simulates the
       legs that the folding engine folds them into, with the engine's slot
       count. otr_einvn_4 meets its VDD row with the enable inverter's p at
       2 tracks (0.989) and otr_mux2_2 with a 13-track output p (0.996).
   * - R29
     - On otr_einvn_4's enable edge (TE_B falling, Z falling) A is steady,
       so its VSS peak (1.145 at typ) stays whatever the data legs do, and
       with enable devices at Z this edge is also otr_ebufn_8's worst VSS
       edge. The plan also put otr_ebufn_8's VSS peak at the end of the
       0.161 ns ramp, where it comes at 0.253 ns.
     - medium
     - Each edge whose peak a stagger must lower gets its own delayed path.
       The timing is corrected, and the delay cost of the stack order is
       given as up to 10 % (otr_einvn_4, slow, falling).
     - The sweep's second enable inverter is the delayed path of the enable
       edge; on otr_einvn_4 it raised the VSS peak ratio to 1.166 (typ).
       With enable devices at Z the drawn otr_einvn_4 peaks on A rising, and
       its A to Z delay is 1.006 (typ) and 1.020 (slow) of the kit's, against
       0.943 in release 2's order. otr_ebufn_8's edges come with its
       redesign.
   * - R30
     - The block ends detailed route with Metal2 spacing markers, which the
       route step does not fail on, so every recipe exits 0, the other cells
       are characterised (about 12 min on 2 cores) and routed DRC fails only
       near the end. A DRC error in a central cell passes the gridded checker
       and extraction the same way.
     - serious
     - After the block, ``signoff run signoff/otr.toml --only drawn`` runs
       and CI stops on its FAIL before the other cells are characterised.
       The whole run follows, and the early run's time counts in the budget.
     - Not in ``make check`` yet. The early run comes with the CI work of
       the release-3 cells, together with R23. Until then a drawn or routed
       failure shows only in the whole ``signoff run`` at the end.
   * - R31
     - A landing that moves otr_mux2_2's S strap but leaves its committed LEF
       stale routes the block to the old Metal2 while the GDS holds the new,
       and routed LVS and DRC fail as if the router had.
     - minor
     - The block reads the LEF just built in ``build/lef``, beside
       ``build/gds``. The lef and rebuilt checks still flag the stale
       commit.
     - ``block/config.mk`` takes ADDITIONAL_LEFS from ``build/lef`` and
       ADDITIONAL_GDS from ``build/gds``, and ``make block`` depends on both.
       ``signoff run`` rebuilt compares each committed LEF with the one just
       built.
   * - R32
     - At 2.507 ns and 1 fF the largest step, window over 400, was 12.6 ps,
       and otr_mux2_2's S to X fall_transition read 2.15 ps long.
     - minor
     - Largest step is the settle time over 400.
     - ``tests/step.test`` ``fine-mux-1``.
