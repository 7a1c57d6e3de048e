Design review
=============

The first review of the Flatch architecture is recorded in "Design review of
the first plan". It was made before any design work by three reviewers who had
only the requirements and the plan, each looking for one kind of failure:
ordinary operation, limits and mode changes, and budgets. Each finding came
with a failing case worked through in numbers, and the plan was changed for
every one. The tables below give our own account of each finding and name the
test or run that covers it where its part is built, and the planned test where
it is not.

In this first step we build ``fl_inv_1``, ``fl_tap``, the template, the rules
reader, the solver driver and the width proof. Every other part is not built
yet, so its row names the planned test together with the pending row that
stands for it in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A cell with no neighbour (a lone cell, the top row of a block, either end
       of a row) has its P active 0.27 um below the top edge and 0.105 um in
       from the sides. If NWell and pSD stop at the outline, NW.c (0.31 um),
       pSD.c (0.18 um) and pSD.i (0.30 um) fail.
     - high
     - NWell is drawn 0.04 um above the top edge and 0.205 um past the sides,
       and pSD 0.03 um and 0.075 um. The N tie of ``fl_tap`` is placed
       0.105 um in from its sides. All of these are derived from the kit's rule
       values.
     - ``signoff run signoff/flatch.toml``, checks ``drc`` on each lone cell
       and ``abutment``. The routed block is pending
       (``todo:block:fifo4x4``).
   * - 2
     - A 39 um tap pitch given to ``tapcell -distance`` puts the first tap one
       distance into each row and none at the row start. A core narrower than
       39 um then gets no tap at all and fails LVS, LU.a and LU.b.
     - high
     - The template passes the largest distance from an active to a tie,
       19.52 um (LU.a and LU.b less half of the 0.96 um tap), as
       ``-distance``, and ``fl_tap`` is also the endcap.
     - Rust test ``template_tap_distance_from_latch_up_rules`` in
       ``tests/template.rs``. The ``routed`` check (DRC and LVS of the block)
       is pending (``todo:block:fifo4x4``).
   * - 3
     - Each Metal1 VDD rail serves one pair of rows and nothing joins the
       pairs, so the block extracts several VDD nets and LVS reports opens.
     - high
     - Vertical straps tie every rail and end in VDD and VSS block pins.
     - ``signoff`` ``routed`` check (LVS of the block), pending
       (``todo:block:fifo4x4``).
   * - 4
     - For ``fl_inv_1`` the lower bound (1.02 um, 3 sites) is already the
       width, so W - 1 was never solved. Where routing sets the width,
       blocking an order whose flips the routing model could not change is
       unsound, and blocking whole assignments runs past 200 orders for
       ``fl_dlhq_1``.
     - high
     - W - 1 is always solved and recorded. The routing model chooses flips,
       diffusion sharing, contacts and positions for a given order, so
       blocking by order is sound. The placement model keeps only constraints
       that every routing implies, and a combined model decides once the
       cell's resource budget is spent.
     - Rust test ``proof_record_needs_unsat_one_site_narrower`` in
       ``tests/proof.rs``, which reads ``build/proof/CELL.json``, and the
       table in ``reports/cells.md``. The combined model came later
       (section "Metal2, cuts and the combined model").
   * - 5
     - With positions taken from the routing model, either its own copy of
       Cnt.f keeps the contacts legal or nothing pulls the columns tight.
       The ``drop_cnt_f`` patch can then leave DRC clean by luck.
     - medium
     - One function writes the spacing constraints for both models. The
       drawing solve minimises the sum of column positions before wire
       length, so every limiting spacing is tight in the drawn cell.
     - Fault ``drop_cnt_f`` (``tests/faults/drop_cnt_f.patch``) in the
       ``faults`` check. It rebuilds ``fl_inv_1``, which must fail ``drc``.
       The patched ``fl_inv_1`` does fail the kit's Cnt.f there, but the
       check stays open while the nine unbuilt cells leave error items in the
       clean run (pending row ``flatch:faults:drop_cnt_f``, reason
       ``tool:``). Until then ``make fault-standin``, run by ``make test``,
       builds the patched copy and measures every diffusion contact against
       poly with ``tests/faults/contact_to_gate.py``: the clean cell must
       have no contact nearer than Cnt.f, the patched one must have one.
   * - 6
     - The latch of ``fl_dlclkp_1`` loads GATE only while CLK is low, and an
       empty stage 1 holds its enable, and so CLK, high. The clock gate keeps
       its power-up X in Icarus and a freeze is never released.
     - high
     - A second ``fl_ckmux2_1`` holds CLK low during reset, a freeze is
       released by reset, and every state element has a defined value after
       reset.
     - Icarus testbench ``tests/fifo/tb_fifo.v`` (power-up and reset, freeze,
       reset, fresh push), pending (``todo:block:fifo4x4``,
       ``todo:cell:fl_dlclkp_1``, ``todo:cell:fl_ckmux2_1``).
   * - 7
     - A measured period compared with ``cycle_ps`` (the slower edge) hides a
       swapped edge. The chain's loop also differs from the formula by 11 to
       30%, so no single tolerance passes the chain and fails the swap.
     - high
     - ``cycle_rise_ps`` and ``cycle_fall_ps`` are compared with the measured
       ``period_rise_ps`` and ``period_fall_ps``, and the latch figures with
       the Liberty D to Q tables.
     - Comparison lines in ``benches/mousetrap.sp``, with a swapped-edge case
       that must fail them, pending (``todo:bench:mousetrap``).
   * - 8
     - A static XNOR with true inputs reaches its output through one stage in
       two loop events and through two in the other two (kit cell 48, 47, 68
       and 71 ps, a 41% spread). A margin read on the first token sees only
       the favourable edge.
     - high
     - The XNOR figures are the four loop events with their side states, and
       each event's own devices are sized so that the four agree.
       ``margin_ps`` is the smaller over both ``done_N`` edges.
     - ``signoff`` spec rows ``xnor_skew``, ``margin`` and
       ``margin_mismatch``, pending (``flatch:spec:xnor_skew``,
       ``flatch:spec:margin``, ``flatch:spec:margin_mismatch``,
       ``todo:cell:fl_xnor2_1``).
   * - 9
     - On two cores, setup and hold tables with 14-step bisections need about
       618 runs a corner for each latch cell, 3.3 times the planned count.
       With the fault copies rebuilt outside the budget, CI runs past
       60 minutes.
     - high
     - Both D edges share a deck, each bracket starts from its neighbour's
       result, one run a point measures both delay edges, and each fault
       rebuilds one cell. Run counts and fault builds are in the CI budget.
     - The characteriser prints its run count and fails above its limit,
       pending (``todo:char:liberty``). ``.ci/run`` prints the elapsed time of
       each stage and is built now.
   * - 10
     - Ratios of like edges miss a falling request with a rising data bit.
       With the kit latch (20 ps between its edges) both ratios can read 1.05
       while the request arrives 5 ps early at tt and 9 ps early at ss.
     - medium
     - One ratio per request edge, over the slowest data path across both
       data edges and every XNOR side state.
     - ``signoff`` spec rows ``ratio_rise`` and ``ratio_fall``, pending
       (``flatch:spec:ratio_rise``, ``flatch:spec:ratio_fall``).
   * - 11
     - A setup or hold near zero bisected to 1 ps is written as 2 ps when the
       true boundary is 1.2 ps. The ``arcs`` check then runs 30% short
       (1.4 ps), the latch still captures, and the item fails.
     - medium
     - Bisection stops when the bracket is under a tenth of the value, with a
       floor of 0.1 ps.
     - ``signoff`` ``arcs`` check on ``fl_dlhq_1``, pending
       (``todo:cell:fl_dlhq_1``, ``todo:char:liberty``).

The review also showed that the FIFO cannot be reset with the central cells
alone, so ``fl_tie`` and ``fl_ckmux2_1`` were moved into the block's step
together with ``fl_fill_1`` and ``fl_buf_2``. On finding 2 one reviewer judged
the 39 um pitch sound under checkerboard placement. The other two read how
OpenROAD places taps and showed the small core that fails, and the plan
follows them.

Second review
-------------

A second review of the plan read the Flatch architecture and the specification
and simulated nothing. None of the parts it concerns is built yet, so we have
not simulated its cases either. We worked each case through the plan, and all
three hold. The rules that the parts must keep when they are built are given
in Rules for parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Stage N-1 is closed with the next token at its inputs when its XNOR
       rises. The request latch, enabled directly, opens at once, and the data
       latches open one ``fl_buf_2`` delay later (about 40 ps into four EN
       pins). The ratio rows time only D to Q through open latches. With a
       108 ps latch, about 120 ps of logic and a ratio of 1.05, the request
       lags by 11 ps and so reaches stage N about 29 ps ahead of its data.
       Stage 4 has no delay cell, so after a stall ``req_out`` leads
       ``data_out`` by the whole buffer delay, and a receiver that samples on
       ``req_out`` takes the previous word.
     - high
     - Every latch of a stage takes its enable from the same buffered net,
       the ratios are also timed from EN rising, and ``req_out`` has a matched
       delay.
     - Spec rows ``ratio_rise`` and ``ratio_fall`` with the EN-rising values,
       and ``tests/fifo/tb_fifo.v`` sampling ``data_out`` on ``req_out``,
       pending (``todo:case:request_latch_enable``).
   * - 2
     - Stage 1 holds a token, so the clock gate's CLK is low and its latch
       follows ``run``. If ``run`` falls just as stage 2 takes the token and
       the XNOR raises CLK, GATE misses its setup and GCLK can give a runt
       pulse. The directly enabled request latch may pass the waiting request
       while the buffered data latches stay closed, and stage 1 sends a new
       request with the old word. The Verilog model resolves the latch
       cleanly, so the freeze test in Icarus passes.
     - high
     - ``run`` may change only while reset is asserted, or while stage 1 is
       empty and the sender withholds ``req_in``. The testbench fails on any
       other change.
     - ``tests/fifo/tb_fifo.v``, pending (``todo:case:run_change``).
   * - 3
     - ``fl_dlclkp_1`` is transparent while CLK is low and captures GATE when
       CLK rises, but the plan gives it ``setup_falling`` and
       ``hold_falling`` like the two latches. OpenSTA then checks GATE only at
       CLK falling, where nothing is captured, and a GATE change 5 ps before
       CLK rises is not reported. The delay arcs still re-simulate correctly.
     - medium
     - GATE is characterised against CLK rising and written with
       ``setup_rising``, ``hold_rising`` and a minimum low pulse width on CLK.
       ``fl_dlhq_1`` and ``fl_c2mos_1`` keep their falling constraints.
     - ``signoff`` ``liberty`` and ``arcs`` checks on ``fl_dlclkp_1``,
       pending (``todo:case:clock_gate_edge``).

By the plan's timing, the lead of case 1 is mostly hidden inside the FIFO,
because the receiving stage's data latches also close one buffer delay after
its request latch. It shows at ``req_out``, where the receiver has no such
delay, and the ratio rows cannot see it at all.

Review of the width proof
-------------------------

After ``fl_inv_1`` and ``fl_tap`` were built, the generator and its proof
were reviewed as recorded in "Design review of the generator's width proof".
The rows below are the findings that concern the models as they stand, with
our fix and the test or run that covers each. Findings 7 to 10 of that review
concern the cut-based search, Metal2 and the per-solver budgets, and are
taken up in the section "Metal2, cuts and the combined model".

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Stacked inverter (two PMOS and two NMOS in series, all on A): every
       column took a gate contact at a 0.48 um pitch, so the model recorded
       3 sites unsat while a 3-site layout with one contact and a strap passes
       the kit's DRC.
     - high
     - Columns choose their pads, neighbours of one gate net may be strapped,
       the pitch at the gap follows from pad or finger, and the lower bound
       uses the bare-finger distance.
     - Case ``stacked_inverter`` at 3 sites (4 before), with drc, lvs and lef
       in ``tests/cases/width/signoff.toml``; its 52 orders routed by
       ``make proofs``.
   * - 2
     - Inverter with NMOS L = 0.13 um and PMOS L = 0.15 um: unequal lengths
       could not share a column, giving 4 sites where 3 pass the kit's DRC.
     - high
     - Each finger is drawn at its own length and unequal lengths share a
       column.
     - Case ``unequal_inverter`` at 3 sites (4 before).
   * - 3
     - NMOS on A and PMOS on B, both L = 0.5 um: the pitch ignored length and
       the two polys merged at the gap, shorting A to B with no DRC marker.
     - high
     - The pitch at the gap is taken from max(pad, L) of the facing sides
       plus Gat.b.
     - Case ``long_gates`` at 5 sites with two GatPoly polygons, counted by
       ``long_gates_keep_one_poly_polygon_per_gate_net`` in
       ``tests/cases.rs``, and drc and lvs clean.
   * - 4
     - ``check-proof`` accepted a record with a hash of 64 'f', a resource
       count of 0 and a missing model, and the proof test read a committed
       copy.
     - medium
     - ``check-proof`` opens every model and checks its SHA-256, refuses a
       zero count, compares the two base relaxations, writes every W - 1
       model again from the schematic and solves every unsat one again. The
       tests build their own records.
     - ``forged_records_are_refused`` and ``proof_of_the_build_replays`` in
       ``tests/proof.rs``; ``make proofs`` on every record.
   * - 5
     - ``tests/solver.rs`` asserted ``contains("sat with")``, which
       "unsat with" also satisfies.
     - medium
     - ``flatch solve`` prints the status word alone, and the test compares
       it whole.
     - ``solver_answers_sat_and_unsat`` in ``tests/solver.rs``.
   * - 6
     - A pad need not be centred on its finger, so two contacted 0.13 um
       gates may sit 0.31 um apart, which the C2MOS stack of the latch needs.
     - high
     - The pad offset is a variable within (pad - L)/2 and split columns are
       listed as a restriction.
     - Case ``c2mos_stage``. It reaches 5 sites, not 4, because one strip of
       X must cross track 3 beside a landing with Metal1 alone. It stands as
       ``todo:case:width:c2mos_stage``, and ``make proofs`` routed its
       30 orders at 4 sites with none routable.
   * - 11
     - A budget that ran out gave "the solver answered unknown canceled"
       instead of a budget message.
     - low
     - The driver counts the check alone, no solve starts with less than
       10,000 units left, and a run-out stops the cell naming the cell, the
       width and the count spent.
     - ``budget_just_below_and_just_above_what_the_inverter_needs`` and
       ``budget_left_under_the_minimum_starts_no_solve`` in
       ``tests/budget.rs``.
   * - 12
     - Metal1 minimum area was required of single rectangles while DRC
       judges a net's merged shape.
     - low
     - M1.d is held on a lower bound of the merged shape: the sum of a net's
       rectangles less an upper bound on every pairwise overlap.
     - ``metal1_area_bound_matches_a_hand_calculation`` in
       ``tests/cases.rs``.

Found while building the width models
-------------------------------------

Small netlists of our own (stacks, NAND, NOR, AOI and OAI gates,
transmission gates, unequal lengths and widths, folded devices) were drawn and
run through the kit's decks with ``signoff``. Each fault below was found that
way, and the cases that show it are kept.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A pad pushed past its strapped neighbour's finger faced the next
       column at 0.14 um, since the gap rule saw only the neighbour's own
       edge (Gat.b in ``c2mos_stage``).
     - high
     - A pad of a strapped run stays inside the run's outer gap edges.
     - Case ``c2mos_stage``, drc.
   * - 2
     - A strap between two columns without pads was drawn low while the next
       strap of the run filled the pad band, leaving a 0.115 um notch beside
       a finger (Gat.b in a three-high stack).
     - high
     - Every strapped run holds a pad, so every strap fills the pad band.
     - Case ``stack3_inverter``, drc.
   * - 3
     - Shared diffusion of unequal widths with no contact: the wider device's
       diffusion ended Gat.d short of the narrower finger but only
       0.11 to 0.18 um past its own gate, below Act.c (0.23 um).
     - high
     - Such neighbours keep L/2 + Act.c + Gat.d + L/2 between their gates,
       with Act.c read from the kit.
     - Case ``taper_stack``, drc.
   * - 4
     - A device narrower than 0.30 um searched every width up to the span
       and failed after two minutes, since a diffusion contact needs
       Cnt.a + 2 Cnt.c.
     - low
     - The generator refuses it at once and names the device. The missing
       dog-bone contact is a listed restriction.
     - ``device_too_narrow_for_a_contact_is_refused`` in ``tests/cases.rs``.
   * - 5
     - Where ``fl_tap`` sits diagonally to a logic cell across a mirrored
       row boundary, the pSD overhangs of the two logic cells meet at a
       corner only, a 0.15 by 0.06 um neck that fails pSD.a.
     - high
     - None yet. It is a matter of the template and the tap, and must be
       mended before the block is placed.
     - ``todo:case:tap_psd_corner`` in ``signoff/pending``.
   * - 6
     - Our LEF ended the MACRO line with a semicolon, as lef21 writes it.
       OpenROAD discarded ``fl_inv_1.lef`` with LEFPARS-1, and lef21 could not
       read its own output. The ``lef`` check of ``signoff`` passed it.
     - high
     - The MACRO line is written bare. OpenROAD then reads ``fl_inv_1``
       (1.44 by 3.36 um, 4 pins) and ``fl_tap``.
     - ``proof_of_the_build_replays`` in ``tests/proof.rs``, whose replay
       reads the LEF back with lef21.

Review of the width models
--------------------------

The change that made the models follow the kit (pads, offsets, straps, the
gap pitch, merged Metal1 area and the replayed proofs) was given to one
reviewer who had no part in it, with the requirements, the plan and the code.
The reviewer drew ten netlists of their own, ran them through the kit's drc,
lvs and lef with ``signoff`` and through ``check-proof``, and found no layout
that the models accept and the kit rejects, and no relaxation constraint that
some routing breaks. Abutment, extraction and cells over six devices were not
part of that work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - On a 0.50 um gate the model fixed the gate contact at the finger's
       centre. A contact moved 0.10 um along the finger, with Cnt.d kept,
       passes the kit's drc and lvs, and the restriction was not listed.
     - low
     - On a finger longer than the pad the contact may move by up to
       (L - pad)/2, and the pad is drawn as the finger.
     - Case ``long_gates``, drc and lvs.
   * - 2
     - ``check-proof`` accepted a record of ``fl_inv_1`` made from another
       schematic (4 sites), and compared no record width with the drawing,
       and did not solve the routed order at W again.
     - low
     - ``check-proof`` takes ``--source`` and requires the cell's own
       schematic there, compares the width with the GDS boundary and the LEF
       SIZE, and writes and solves the routed order at W again.
     - ``record_of_another_schematic_or_drawing_is_refused`` and
       ``forged_records_are_refused`` in ``tests/proof.rs``.

The reviewer also noted that every trunk is drawn at the Via1 landing width
and that a column's poly at the gap is taken at its widest finger. Neither
changes a width we know of, and both are now in the list of restrictions in
Width proof. The plan's symmetry constraints are not built yet; the models
are sound without them and the search is slower.

Metal2, cuts and the combined model
-----------------------------------

This change wrote the routing model once with the order as variables, added
Metal2 crossings and pin access under Metal2, the cut loop from unsat cores,
the combined model, budgets per solver, the symmetry reduction and the CP-SAT
translation. Rows 7 to 10 of "Design review of the generator's width proof"
are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - Row
     - Fix
     - Covered by
   * - 7
     - ``check-proof`` solves every cut again under its core alone, checks
       that every core holds only assumed literals, and compares the final
       relaxation with the base and exactly the recorded cuts.
     - ``cut_with_a_literal_dropped_is_refused`` and
       ``final_relaxation_must_hold_exactly_the_recorded_cuts`` in
       ``tests/proof.rs``.
   * - 8
     - A pin's crossing counts only with no cell Metal2 on its site within a
       Via1 landing plus Mn.b, and every pin keeps two such crossings.
     - ``metal2_on_a_pin_site_takes_that_crossing_away`` in
       ``tests/search.rs`` (just clear and one unit inside), and the LEF OBS
       of ``c2mos_stage`` read by OpenROAD.
   * - 9
     - Budgets by phase and solver, each in its own unit.
     - ``tests/budget.rs``: the z3 part of the cut loop just below and just
       above what ``fl_inv_1`` needs, the CP-SAT part at 1, a part under the
       solve minimum, and a garbled ``--budget``.
   * - 10
     - A run-out in the cut loop is recorded as ``budget_out`` and hands the
       width to the combined model; a run-out of the combined model fails
       the cell with the cell, width, solver and count. A run-out of the
       drawing also failed the cell until the repair in the section "Checked
       cores, staggered breaks and the drawing solve" (row 3), and now draws
       the routed solution.
     - ``cut_loop_run_out_hands_the_width_to_the_combined_model``,
       ``relaxation_run_out_on_cp_sat_hands_both_widths_to_the_combined_model``,
       ``combined_model_run_out_fails_the_cell`` and
       ``drawing_run_out_draws_the_routed_solution_as_it_stands``.

Found while building the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A first driver, which took z3's core as z3 named it with its core
       minimisation on, returned the core ``in_1_2`` for an order of a NOR3
       at 5 sites. Solved under that literal alone, the
       routing model is sat, so the cut excluded routable orders and the
       NOR3 came out at 6 sites instead of 5.
     - high
     - The driver checks the solver's core alone before it takes it, and
       minimises by deletion with a check of every smaller set. A core that
       comes back is always unsat alone. ``check-proof`` solves every cut
       again.
     - ``test_engine_core_that_is_sat_alone_is_not_taken`` in
       ``tests/solver/test_solve.py``; every cut in ``make proofs``.
   * - 2
     - The capacity cut counted every gate net with pads on both sides of a
       column boundary. A net that also reaches diffusion (an inverter output
       that gates another device) can cross the boundary in a diffusion
       region of the other row, so the cut could exclude a real layout.
     - high
     - Only nets of gates alone are counted.
     - Reasoned from the model; no netlist of ours is narrower for it, so
       no case shows it.
   * - 3
     - With the order as variables the drawing solve over a free topology
       cost z3 300 M on ``c2mos_stage`` (the whole drawing budget), of which
       the Metal1 length objective took 300 M alone.
     - medium
     - The drawing keeps the topology of a routing solve (booleans, trunk
       tracks, crossing sites) and optimises positions and lengths within
       it: 3 M on ``c2mos_stage``.
     - ``make cases``, drc and lvs of every case.
   * - 4
     - The first drawn ``fl_inv_1`` carried a Metal2 crossing it did not
       need, which the LEF gives as an obstruction.
     - medium
     - Before drawing, the order is routed again with every second trunk
       assumed absent, and that topology is drawn where it routes.
     - Metal2 counted in the GDS of every cell; only ``c2mos_stage`` and
       ``cross_coupled`` have any.
   * - 5
     - M2.c1 (Metal2 endcap over Via1, 0.05 um) is not in the kit's JSON
       table, and crossings drawn with Mn.c at their ends failed the kit's
       drc on three cases.
     - medium
     - The value is read from the text of the full deck's M2.c1 output, and a
       missing rule names the deck and the rule.
     - ``make cases``, drc.
   * - 6
     - z3 gives its ``rlimit count`` as a floating-point number above 2^32,
       and the reply was refused as having no count.
     - low
     - The driver writes the count as an integer.
     - A 4 G limit on ``fl_xnor2_1`` in the scale run.
   * - 7
     - With every active against the inner edge of its band, a narrow
       device's strip to its rail crossed most of the band (a 0.56 um PMOS's
       VDD strip tracks 4 to 7), so beside a gate pad no trunk could pass the
       column. The orders of ``fl_xnor2_1`` that the relaxation proposed at
       9 to 11 sites were all unroutable, and the core of one named the two
       inverters and the A_N net that had to pass them.
     - high
     - Each device chooses the inner or the outer edge of its band, and
       devices that share diffusion keep the same edge.
     - Case ``cross_coupled`` at 4 sites (5 before), drc and lvs; the probe
       netlists rebuilt and clean.
   * - 8
     - Solved under an order's literals as z3 assumptions, one order of
       ``fl_xnor2_1`` at 9 sites was still open after 100 s; with the same
       literals asserted it was decided in 8 s (88 M).
     - high
     - The driver asserts the literals in a fresh solver and finds the core
       by deletion alone.
     - ``tests/solver/test_solve.py``, cores on both solvers.
   * - 9
     - The 12- and 16-device cells, ``fl_xnor2_1`` among them, are not
       decided within the cell budget. The relaxation proves ``fl_xnor2_1``
       unsat up to 8 sites with 3 M of CP-SAT, but at 9 sites one routing
       check costs z3 about 90 M and minimising its core by deletion up to
       1.2 to 1.6 G more, so the cut loop reaches one or two orders, and the combined
       model runs out too. Orders with seven columns were unroutable at 9
       sites as well.
     - high
     - None in this change. The rows ``todo:cell:fl_xnor2_1`` and
       ``todo:case:scale:*`` stand in ``signoff/pending`` with the counts
       reached.
     - ``reports/cells.md``, sections Schematics not built yet and Scale.

Review of the search
~~~~~~~~~~~~~~~~~~~~

This change was given to one reviewer who had no part in it, with the
requirements, the plan and the code at its first complete commit. The
reviewer built the library, the width cases, two scale cases, the proof
cases and four netlists of their own, ran the kit's drc, lvs and lef on them
(clean), replayed their records with ``check-proof`` and every order of
three of them without the symmetry reduction, and forged records. No layout
that the models allow was found at a width recorded unsat. Abutment,
extraction and cells over six devices were not part of that work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A limit reached while minimising a core turned a decided unsat into
       ``unknown`` (``transmission_gate`` at 3 sites with a limit of 3.5 M),
       so the search took an unroutable order for a run-out.
     - medium
     - The driver answers unsat with the last set checked unsat and marks it
       ``minimal: false``.
     - ``test_deletion_at_the_limit_keeps_the_last_core_checked`` and
       ``test_core_checks_count_within_the_limit``.
   * - 2
     - The drawing kept a second trunk and its Metal2 crossing that carried
       nothing (pin A of ``nand2``), and the LEF obstruction took one of A's
       access points.
     - medium
     - The order is routed again with no second trunk before the drawing,
       and that topology is drawn where it routes.
     - Metal2 counted in every drawn cell; only ``c2mos_stage`` and
       ``cross_coupled`` have any.
   * - 3
     - Restrictions not listed: two trunks a net, Metal2 only between
       trunks, supply nets with no trunk or Metal2, M1.d per trunk, pins on
       trunks only, rectangles of one net that touch without overlapping.
     - medium
     - Listed in Width proof with their reasons.
     - Width proof, section Restrictions.
   * - 4
     - ``check-proof`` accepted a record that named CP-SAT and a count of 0
       for z3 models.
     - medium
     - The solver must be the one of the file, and z3 may not count 0.
     - ``forged_records_are_refused``.
   * - 5
     - ``check-proof`` accepted an invented run-out of the cut loop.
     - low
     - A run-out must leave less than the solve minimum of its part of the
       recorded budget.
     - ``forged_records_are_refused``.
   * - 6
     - The recorded order was not tied to the routed order.
     - low
     - The order must be a valid order and its literals the ones the routing
       solve assumed. The drawing model is checked by its hash only, since
       it fixes a routing solution's values.
     - ``forged_records_are_refused``.
   * - 7
     - The replay minimised every core again, 29 % more work.
     - low
     - Replays ask the driver for the status alone (``--no-core``).
     - ``test_plain_answer_names_every_assumption``; ``make proofs``.
   * - 8
     - The replay's limit was the default budget, not the record's.
     - low
     - The largest part of the recorded budget is used.
     - ``make proofs``.
   * - 9
     - ``budget_out`` named the routing solver when the relaxation ran out.
     - low
     - The solver of the solve that ran out is recorded.
     - ``relaxation_run_out_on_cp_sat_hands_both_widths_to_the_combined_model``.
   * - 10
     - CP-SAT passes its deterministic limit (158 at a limit of 1).
     - low
     - None; stated in Width proof, section Budget.
     - None.
   * - 11
     - ``flatch cells`` and ``check-proof`` use every core the host reports.
     - low
     - ``FLATCH_JOBS`` limits the workers.
     - None beyond ``make test``, which runs with the host's cores.
   * - 12
     - The capacity cut counts fewer nets than the plan names, and the note
       did not give the argument that it holds with Metal2.
     - low
     - The argument is in Width proof; only nets of gates alone are counted,
       for the reason found while building (row 2 above).
     - Width proof.
   * - 13
     - Pin access took V1.c1, the Metal1 endcap, for the router's Metal2
       landing.
     - low
     - M2.c1 from the full deck is used. Both are 0.05 um today.
     - ``metal2_on_a_pin_site_takes_that_crossing_away``.

Ranked orders
-------------

The cut loop of the previous change did not decide ``fl_xnor2_1``: at 9 sites
it spent its z3 part refuting the first orders that the relaxation proposed,
and the combined model ran out after them. This change gives the relaxation
an objective that ranks the orders it allows (the fewest nets across the
busiest column boundary, then the least total span) and lets CP-SAT and the
driver carry one integer objective. ``fl_xnor2_1`` is now drawn at 9 sites,
the kit's area, and passes drc, abutment, lvs, pex, lef and original.

Found while building
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - ``fl_xnor2_1`` at 9 sites: of 339 orders drawn from the relaxation one
       after another, the first 121 were routed and only the 46th and the
       85th routed. Each refutation took 12 M to 306 M of z3, so the cut loop
       never reached a routable order.
     - high
     - The relaxation's objective. The order it ranks first is the 85th,
       and it routes in 180.5 M.
     - ``the_xnor_proposal_costs_what_a_hand_count_gives``; the library stage
       of ``make test``, which draws ``fl_xnor2_1``.
   * - 2
     - The combined model of ``fl_xnor2_1`` with nothing assumed ran out at
       4,000 M of z3 at every width from 9 to 13 sites, though one order
       routes at 10 sites in 177 M.
     - medium
     - None. The combined model stays the fallback after a run-out of the
       cut loop, as the plan has it. The ranking makes the fallback rare.
     - None.
   * - 3
     - ``narrow_nand2``, which showed a cut at W with a literal dropped, now
       routes its first order at 4 sites, so the test had no cut to forge.
     - low
     - The test takes ``first_order_unroutable``, one of 60 netlists drawn at
       random, whose first three orders at 5 sites are cut. ``narrow_nand2``
       stays in with a test that its first order routes.
     - ``cut_with_a_literal_dropped_is_refused``,
       ``narrow_nand2_routes_its_first_order``.
   * - 4
     - The first core of ``first_order_unroutable`` at 5 sites holds
       ``in_4_0``, though ``in_1_1`` and ``in_3_2`` are unsat without it: the
       deletion check passed its cap of twice the first check. The record
       does not say which cores are minimal.
     - low
     - None. A core that is not minimal is still a core, and the proof holds.
     - ``cut_with_a_literal_dropped_is_refused`` drops both literals.
   * - 5
     - The 46 probe netlists of earlier reviews, built with and without the
       ranking: the same width for every one, 39 s against 91 s on three
       workers, and all clean in the kit's drc, lvs and lef.
     - none
     - No change needed.
     - Scratch runs of 2026-12-22, not kept in the repository.
   * - 6
     - The first order of ``fl_xnor2_1`` at 9 sites takes 180.5 M of z3
       (17 s) and 2.5 M of CP-SAT (12 s), so on CP-SAT the cell would meet
       the 100 M of its budget. The same order at 8 sites, with its core,
       takes z3 11 s and CP-SAT 118 s.
     - medium
     - None. The bench now routes cells of up to twelve devices on both
       solvers, and with the core at W - 1 counted z3 stays the faster
       routing engine (``todo:budget:fl_xnor2_1``).
     - Section Solvers of ``reports/cells.md``.

Checked cores, staggered breaks and the drawing solve
-----------------------------------------------------

Three faults were found after the ranked search landed, and "Design review of
the revised width search" gives them as its rows 1 to 3. This change repairs
them without changing the plan's search. The driver now builds a fresh z3
solver for every check that is not an optimisation, the search takes an empty
core only where the routing model with nothing assumed is unsat, a break
between actives against opposite edges of their band needs no Act.b where the
two clear each other vertically, and a run-out in the drawing solves draws
the last routed solution. ``fl_inv_1``, ``fl_tap`` and ``fl_xnor2_1`` keep
their widths of 3, 2 and 9 sites.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The driver made a fresh z3 solver only for a check with literals, so
       the last check of a core's deletion, the one with no literal, ran on
       the solver of the check before it and answered unsat.
       ``stacked_inverter``'s routing model at 3 sites under ``in_1_0`` and
       ``in_0_3`` came back with the core ``[]``, which the search wrote as
       the cut ``false``, though the model with nothing assumed is sat.
     - high
     - A fresh solver for every check that is not an optimisation (the same
       call now returns ``["in_0_3"]``). The search refuses an empty core
       from a solve with assumptions unless the routing model solved with
       nothing assumed is unsat. That solve is the combined model, and it is
       recorded as the width's verdict. The record's form accepts an unsat
       combined model right after an order with an empty core.
     - Driver test ``test_core_shrunk_to_its_last_literal_keeps_it`` (z3 and
       CP-SAT, fails on the old driver); Rust tests
       ``empty_core_stands_where_nothing_assumed_is_unsat``,
       ``empty_core_is_refused_where_nothing_assumed_is_sat`` and
       ``combined_model_closes_a_width_after_an_empty_core``.
   * - 2
     - ``spacing()`` charged Act.b at every break, whatever the edges of the
       two actives. ``staggered_pmos`` (two 0.74 um NMOS on VSS, two 0.56 um
       PMOS of no common net, all gated by A) came out at 5 sites with 4
       unsat in the relaxation, though its PMOS against opposite edges of the
       P band are 0.31 um apart vertically.
     - high
     - A staggered break: where two consecutive devices sit against opposite
       edges and their widths leave Act.b across the band, only Gat.d and
       Cnt.f to the other device's finger are charged. The case is drawn at
       4 sites and passes the kit's drc, lvs and lef.
     - ``staggered_pmos`` (4 sites) and ``overlapped_pmos`` (0.64 um PMOS,
       5 sites) in ``tests/cases/width``, held by ``make cases`` and by
       ``make proofs``, which routes all 52 orders of each;
       ``staggered_break_needs_act_b_across_the_band`` at Act.b and one grid
       step short, both ways round.
   * - 3
     - A 12-device and a 16-device netlist routed an order, then failed when
       the re-route without second trunks or the objective solve ran out of
       the drawing budget of 100 M.
     - high
     - Both solves only improve a routed layout. A run-out of the re-route
       starts the objective solve from the routed solution, and a run-out of
       the objective solve draws its starting solution as it stands. The
       record's ``drawing`` entry gives the solution drawn (``objective``,
       ``re-route`` or ``routed``) and the re-route's status, and the form
       check holds the three consistent.
     - ``drawing_run_out_draws_the_routed_solution_as_it_stands`` (budget
       one unit short, and a budget of 1), ``drawing_record_says_what_was_drawn``,
       ``every_budget_at_one_fails_and_names_the_model``. A scratch run of
       ``fl_inv_1``, ``fl_xnor2_1``, ``staggered_pmos`` and ``c2mos_stage``
       with a drawing budget of 1 passed the kit's drc, lvs and lef
       (``signoff run --only drc,lvs,lef`` on 2026-12-23, configuration not
       kept). The two netlists of the finding are not in the repository and
       were not run again.

Found while building
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 4
     - Read against the kit's deck, ``spacing()`` still charges two distances
       that the geometry does not need: Act.b in full across a break where
       the actives are less than Act.b apart vertically (the deck measures
       Euclidean), and Gat.d to the other device's finger along the whole of
       a staggered break, also where the inner finger's endcap clears the
       other active.
     - low
     - None. Both are listed among the restrictions of the note Width proof
       with their reasons. The second costs no gate pitch.
     - None.
   * - 5
     - The budget messages named the cell and the width but not the model
       that ran out.
     - low
     - The message of a combined model's run-out names the model file.
     - ``undecided_width_without_its_row_fails_the_cell`` (it replaced
       ``combined_model_run_out_fails_the_cell`` when the combined model
       moved to CP-SAT), ``every_budget_at_one_fails_and_names_the_model``.
   * - 6
     - With the staggered choice the relaxation of ``fl_xnor2_1`` at 8 sites
       took 19.8 M of CP-SAT to prove unsat, against 4.4 M before, and the
       cell took about 60 s on one core against 38 s. The first order at
       9 sites is the same, and it routes in 105.4 M of z3 against 180.5 M.
     - medium
     - None. The cell is still decided within its budget, and
       ``todo:budget:fl_xnor2_1`` gives the new counts.
     - Section Cells of ``reports/cells.md``.
   * - 7
     - The first cut of ``first_order_unroutable`` at 5 sites changed from
       ``in_1_1``, ``in_3_2`` and ``in_4_0`` to ``in_1_1`` and ``in_4_0``,
       because the routing model at a break changed.
     - low
     - The test takes the new core. Without ``in_1_1`` the order still
       routes and without ``in_4_0`` it still stays unsat, so both ways of
       refusing a dropped literal are held as before.
     - ``cut_with_a_literal_dropped_is_refused``.

Finding first, proving after
----------------------------

"Design review of the revised width search" (rows 4 to 7) asked for a search
that finds a routed width first and proves only W - 1, with the combined
model on CP-SAT. The search now rises from the lower bound routing at most
three proposals a width under a per-order limit, then proves W - 1 by the
relaxation, the cut loop and the combined model, and steps down where W - 1
routes. The cut loop hands over after three refuted orders at a width. An
undecided W - 1 is drawn only under a hand-written ``todo:proof`` row, fault
builds draw without a proof, and ``check-proof`` has two second checks of the
CP-SAT translation. The solver interface moved to ``src/solver.rs``, above
``smt.rs`` and ``cpsat.rs``, which no longer import each other.
``fl_inv_1``, ``fl_tap`` and ``fl_xnor2_1`` keep 3, 2 and 9 sites, and the
12-device ``c2mos_latch`` is decided at 9 sites with 8 closed by the combined
model.

One reviewer with no part in the change read commit 1108439 against its
parent and probed it with small builds and forged records. Rows 1 to 12 are
its findings, and rows 13 to 18 turned up while building.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - ``fl_inv_1`` built with ``order:z3=321280``, ``cuts:z3=1`` and
       ``combined:cp-sat=9999`` under a ``todo:proof`` row was drawn at 4
       sites with 3 undecided, and ``check-proof`` passed it although its own
       enumeration routed all three orders at 3 sites.
     - high
     - ``check-proof`` fails every record with an order routed at W - 1, and
       fails an undecided record whose enumeration decides W - 1, asking for
       a new build and the row's removal.
     - ``undecided_width_under_its_row_is_drawn_and_refused_where_the_enumeration_decides_it``.
   * - 2
     - A decided record with its status set to ``undecided`` and a
       ``combined_out`` added passed under a row, also with no models and
       with a recorded combined budget of 1.
     - medium
     - An undecided W - 1 now needs a hand-over, a run-out of its cut loop or
       an empty core, and may not end in an unsat model. A decided W - 1 may
       not carry ``combined_out``. No floor is put on the recorded budget:
       the records that CI checks come from the build under the cell budget,
       and a record made under a smaller one is drawn only under a
       ``todo:proof`` row, which the build never writes.
     - ``proof_record_needs_unsat_one_site_narrower``.
   * - 3
     - Where the combined model routed W, only its CP-SAT solution was fixed
       in the z3 model, which catches a translation that is too loose. No
       z3 routing was fixed in the CP-SAT model, the direction that catches
       one that is too tight.
     - medium
     - A W routed by the combined model also has its order routed on z3, and
       that solution is fixed in the CP-SAT model, so every record gets the
       z3 to CP-SAT check. The check runs at W only, because W - 1 has no
       routing to fix. The note Width proof says so.
     - ``routed_solution_must_satisfy_the_other_solvers_model`` (both
       directions); the replay of ``first_order_unroutable``, whose W is
       routed by the combined model.
   * - 4
     - The cut loop hands over after three cuts without solving the
       relaxation that holds them, so a width whose three cuts empty the
       relaxation goes to the combined model (seen with both limits lowered
       to 1 in a copy, on ``transmission_gate``).
     - medium
     - None. That relaxation costs ``c2mos_latch`` about 6 M of CP-SAT (two
       such relaxations took 12.6 M in a run before the hand-over), which
       would take the latch past its 60 M. Both widths that hand over here
       (``c2mos_latch`` at 8 sites, ``first_order_unroutable`` at 5) keep a
       sat relaxation with their three cuts, as runs made before the
       hand-over showed, and the combined model still decides such a width.
     - None.
   * - 5
     - After a finding run-out at a width, the cut loop proposed the same
       order and routed it with a z3 part (100 M) smaller than the per-order
       limit (200 M) it had already spent, and the same relaxation was
       solved and counted twice.
     - medium
     - The cut loop's z3 part is 300 M, above the per-order limit, and a
       relaxation that finding solved with the same cuts is not solved
       again.
     - ``width_whose_proposal_runs_out_is_passed_over_and_proven_after``.
   * - 6
     - With ``find:z3`` one unit short, every width up to 15 sites was
       passed over with its relaxation solved, and the message named a model
       never solved.
     - medium
     - A run-out of finding's own part fails the cell at that width and
       names its model. Only the per-order limit passes a width over.
     - ``finding_budget_run_out_fails_at_its_width``,
       ``every_budget_at_one_fails_and_names_the_model``.
   * - 7
     - A ``todo:proof`` row for a cell with no record was never checked.
     - low
     - ``make proofs`` passes ``--all-rows`` on the library's records, which
       fails a row whose cell has no record among them.
     - ``undecided_latch_replays_only_under_its_row``.
   * - 8
     - A route given the phase ``combined``, and ``combined_out`` on a
       decided width, passed the form check.
     - low
     - The combined stage goes with the combined phase only, a decided
       W - 1 carries no ``combined_out``, and ``handed_over`` must count the
       refuted orders of its width. A ``budget_out`` with no model of the
       cut loop stays allowed, because a part with less than one solve's
       minimum left starts no solve.
     - ``proof_record_needs_unsat_one_site_narrower``,
       ``cut_loop_left_under_the_minimum_starts_no_solve``.
   * - 9
     - ``--no-proof`` read the pending list, and can draw a wider cell than
       the library's where finding passes W over.
     - low
     - The pending list is not read without a proof. The width is the
       intended one for a fault build, which judges drc, logic or a
       specification row on the layout drawn, and the note Width proof says
       so.
     - ``drawing_without_a_proof_writes_no_record``.
   * - 10
     - "W - 1 decided by" says cuts where only finding's cuts closed the
       width (``transmission_gate``).
     - low
     - None. The scale table's three steps are relaxation, cuts and combined
       model, and cuts counts finding's and the cut loop's alike.
     - None.
   * - 11
     - ``check-proof`` solved CP-SAT models again under the largest part of
       any solver (1,200 M of z3 read as 1,200 s), compared the order of a
       combined W from a fresh search, and the enumeration took the cut
       loop's budget, which had fallen to 100 M.
     - low
     - Each solver's models are solved again under that solver's largest
       part, a combined W is solved again under the recorded order's
       literals, and the enumeration has its own limit of 300 M.
     - ``make proofs``; ``forged_records_are_refused``.
   * - 12
     - The note Width proof cited ``reports/cells.md`` before the report had
       the new tables, and claimed the tight direction for a combined W.
     - low
     - The report was made again by one ``make report`` run, and the note
       was corrected (row 3).
     - ``reports/cells.md``.
   * - 13
     - The relaxation of ``dlatch_buf`` (18 devices) at 9 sites took the
       whole of finding's 100 M of CP-SAT without a decision, so no wider
       width was tried.
     - high
     - Each relaxation while finding has a per-order limit of 20 M of
       CP-SAT, and a width that reaches it is passed over.
     - ``every_budget_at_one_fails_and_names_the_model``; the scale table.
   * - 14
     - Finding's first refuted order of ``c2mos_latch`` at 8 sites spent the
       whole 200 M per-order limit, most of it in the driver's deletion
       checks of the core, so finding ended at that width after one order.
     - medium
     - Finding takes an unroutable order's literals as its cut, with no
       deletion checks. The cut loop still minimises its cores.
     - ``cut_with_a_literal_dropped_is_refused`` (the first cut is the whole
       order).
   * - 15
     - ``tgmux2`` (12 devices), ``dlatch_buf`` (18) and ``ao222`` (16) route
       no proposal up to twelve sites above their lower bound. Both solvers
       refute ``tgmux2``'s proposal at 10 sites (z3 214 M in 22 s, CP-SAT
       3.2 M in 14 s), and CP-SAT does not decide the combined model of any
       of the three at 12 sites within 60 M.
     - high
     - None in this change. The three stand in ``signoff/pending`` as listed
       misses with the counts reached. Their nets may need more horizontal
       tracks than the Metal1-only routing model offers, which no run here
       has shown either way.
     - ``todo:case:scale:tgmux2``, ``todo:case:scale:dlatch_buf``,
       ``todo:case:scale:ao222``.
   * - 16
     - With the cut loop's z3 part at 100 M for a while, the enumeration of
       ``staggered_pmos`` ran out on one order in ``make proofs``.
     - medium
     - The enumeration has a limit of its own (row 11).
     - ``make proofs``.
   * - 17
     - z3's count is no measure of time: one refutation of ``tgmux2`` took
       214 M in 22 s, where the scale run averaged about 6 M a second.
     - low
     - None. ``reports/cells.md`` gives the seconds per million units of each
       budget part as averages over a run, and budgets stay counts.
     - Section Scale of ``reports/cells.md``.
   * - 18
     - Row 5 of "Checked cores, staggered breaks and the drawing solve" named
       a test that this change removed.
     - low
     - The row names the test that replaced it.
     - None.

The reviewer also found no test that steps the search down more than once.
``search_steps_down_one_site_at_a_time_from_a_wider_first_route`` now passes
``fl_inv_1``'s widths of 3 to 7 sites over with a per-order limit of 214,806,
routes 8 sites, and steps down to 3 with a routed order at each width on the
way. The reviewer read the search, the record form, the replay, the
driver and the note Width proof, skimmed the CP-SAT translation, and did not
read the scale cases or the benches. It ran small builds and forgeries, not
``make test`` or the cases of 12 to 18 devices.

Circuit studies and the central cells
-------------------------------------

The controller, the latch and the matched delay were sized by schematic
studies at tt and ss (note Matched delay), and ``fl_dlhq_1`` and
``fl_dly4_1`` were drawn. ``fl_xnor2_1`` got per-event sizes and separate
pull-up branches, one series pair for each loop event. The generator was not
changed. One reviewer with no part in the work read the driver, the decks,
the tests and the note at commit 4a3b980 and reran the studies. Rows 1 to 7
are its findings, and rows 8 and 9 turned up while building.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The kit's XNOR rerun with ``xnor_a_rise`` and ``xnor_b_fall``
       swapped, and ``xnor_b_rise`` and ``xnor_a_fall`` swapped, still agreed
       with its Liberty within 10% and kept the one-stage events faster. The
       two one-stage arcs differ by 0.3%, so the Liberty check cannot tell a
       swap between events with the same number of stages.
     - medium
     - ``make study-point`` widens each event's devices of ``fl_xnor2_1`` by
       1.5 at tt and requires that this event, and no other, gains most. The
       note says which swaps each check catches.
     - ``Sensitivity`` tests of ``tests/benches/test_study.py``, and the
       sensitivity table of ``reports/cells.md``.
   * - 2
     - ``dly4.sp`` launched data only through open latches. With both latches
       opened by EN after D had changed, ``ratio_rise`` fell from 1.231 to
       1.157 at tt and 1.126 at ss.
     - medium
     - The deck launches each edge a second time by EN rising, through the
       kit's ``sg13g2_buf_2`` schematic standing for ``fl_buf_2``. The sweep
       keeps the sizing whose worst ratio over both launches lies nearest the
       aim, and the point run holds both launches to the specification's
       limits. The delay cell was resized and redrawn (9 sites).
     - ``test_both_launches_by_hand``; ``ratio_en_rise`` and
       ``ratio_en_fall`` in the note and the report.
   * - 3
     - The ``sg13g2_buf_2`` schematic takes 3.3 fF at tt, not the 2.62 fF of
       its Liberty pin, so the load is about 4.3 fF, and the Liberty check
       compared a nonlinear load with tables made for a capacitor.
     - low
     - The controller deck measures the charge into its load. The kit's XNOR
       is then run into a capacitor of that value and compared with its
       Liberty at that value. The note gives the measured load.
     - ``test_load_from_charge``; the load row of the report's controller
       table.
   * - 4
     - With the return-code check and the error-line scan removed from
       ``simulate``, every ngspice test still passed, and ``hold_search`` had
       no test.
     - medium
     - A stand-in ngspice on PATH prints a good value and then exits 1 or
       prints an error line, and both runs must fail. A missing ngspice must
       fail. The bisection is tested on a fake pool with known holds in both
       orders and with a hold outside the bracket. The same mutation now fails
       two tests.
     - ``Ngspice`` and ``Hold`` tests.
   * - 5
     - The note gave 216 latch sizings (324 were run), 576 delay runs (288),
       a kit delay ratio of about 1.8 that no run printed, and single-finger
       widths that ``fl_dly4_1`` does not keep.
     - low
     - Corrected from the ``make studies`` and ``make study-point`` runs, which
       now print the kit's request ratio.
     - the note, read against ``reports/cells.md``.
   * - 6
     - The ratio's ceiling is taken against the slower data edge. Against the
       faster edge the ratio was 1.295 at tt.
     - low
     - None. The specification defines each ratio over the slowest
       latch-plus-logic path, and the ceiling keeps its meaning there.
     - the specification's rows ``ratio_rise`` and ``ratio_fall``.
   * - 7
     - A spec row with ``maximum`` for ``max`` read as no limit, a second row
       for a figure replaced the first, ``corners`` was ignored, duplicate
       corners overwrote each other and ``--jobs -1`` ended in a traceback.
     - low
     - Each of these now stops the driver with a message. A hung ngspice has
       no time-out, because runs are bounded by count, and CI's own limit
       stops it.
     - ``Limits`` and ``Corners`` tests.
   * - 8
     - The latch sweep over the full band chose 0.77, 1.43 and 0.77 um
       devices, which the search passed over from 8 to 12 sites, routed at 13
       and left undecided at 12. The controller with 0.77 um input inverters
       came out at 11 sites.
     - medium
     - The sweeps stop short of the band edges, and ``fl_dlhq_1`` and
       ``fl_xnor2_1`` are decided at 9 and 8 sites. The search's handling of
       a device as wide as its band stays open.
     - scale case ``latch_full_band``, row ``todo:case:scale:latch_full_band``.
   * - 9
     - With per-event sizes, the joined AOI22 pull-up was drawn at 12 sites
       in one probe run and passed over every width up to 14 sites in
       another, with no device as wide as its band.
     - medium
     - Separate pull-up branches, logically the same XNOR because A_N and
       B_N are true complements, each a series pair of one width.
     - ``tests/cases/scale/logic.py`` on ``cells/fl_xnor2_1.spice``; the
       cell's drc and lvs in ``signoff run``.
   * - 10
     - Driven by the request latches, the controller's spread exceeds 15% at
       tt and ss, against the note's claim. The 4.7 fF EN pin of
       Characterisation was the smallest case.
     - medium
     - Notes and pending row corrected.
     - row ``flatch:spec:xnor_skew``.

Metal1 wide lines and records held to their own solves
------------------------------------------------------

Six faults were found on main at b3e960f by a probe of the width proof and by
a random draw of 30 netlists of 3 to 6 devices (seed 20261224). The first is
a drawn cell that fails the kit's M1.e. The others weaken the replay that the
plan promises without making a width claim false. This change puts M1.e in
every model that places Metal1, keeps every solve of the search in its record
with its serial, limit and count, and replays every solve as it was made.
The twelve netlists of the probe are in ``tests/fixtures/replay`` with their
widths in ``tests/cases/replay/expected.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - ``rf_20261224_6`` (4 devices, 8 sites) failed the kit's M1.e at
       (1.49, 1.667), where two merged Metal1 shapes face each other at
       M1.b over more than 1 um beside a band wider than 0.3 um. No model
       charged M1.e and no note listed it or M1.f.
     - high
     - Every band of two vertical shapes of one net wider than M1_e_w is kept
       to M1_e_cr, read from the kit's rule file (width proof, "Wide
       Metal1"). M1.f and M1.g are listed as rules no cell can meet. The cell
       is drawn at 8 sites again and passes drc, lvs and lef.
     - ``tests/wide_lines.rs``; ``rf_20261224_6`` in ``make cases``.
   * - 2
     - ``check-proof`` routed every order of a small cell at W - 1 and at W on
       z3 under 300 M, and one undecided order failed the replay:
       ``rv2_core``, ``rand7_8``, ``stagger_chain`` and seven random
       netlists, every one of them at W, and ``rf_20261224_5`` gave no
       answer in 20 minutes.
     - medium
     - W needs one routable order, which the routed order solved again shows,
       so only W - 1 is enumerated. An order that z3 leaves undecided goes to
       CP-SAT (20 M), and the replay fails only where both leave it
       undecided, naming the order and both counts. All twelve records
       replay, and ``rf_20261224_5``'s 1248 orders at 7 sites are refuted on
       z3 alone.
     - ``make proofs``;
       ``enumeration_hands_an_undecided_order_to_the_other_solver``.
   * - 3
     - A record of ``rand7_14`` (8 devices) claiming run-outs of the cut loop
       and of the combined model at 7 sites, with its budget shrunk to fit,
       was accepted under a ``todo:proof`` row, though its relaxation decides
       7 sites unsat in 51,457 micro deterministic seconds.
     - medium
     - Every solve, run-outs included, is recorded and made again under its
       recorded limit: a decided one must spend exactly its count, a run-out
       must run out again. The record's budget must be the build's, and an
       undecided W - 1 must have a sat relaxation with every recorded cut.
     - ``undecided_claim_for_a_width_its_relaxation_decides_is_refused``;
       ``undecided_width_under_its_row_is_drawn_and_refused_where_the_enumeration_decides_it``.
   * - 4
     - ``fl_dlhq_1``'s record with a proposal and its refuted order deleted
       at 8 sites and a cut-loop run-out claimed was accepted.
     - medium
     - A claimed run-out must be a recorded solve that ran out, at the total
       that the ledger gives, and it is solved again under its limit. The
       test makes the same forgery on ``first_order_unroutable``, which
       builds in seconds, and the relaxation that was claimed to run out is
       sat within its limit.
     - ``cut_loop_run_out_claimed_for_a_deleted_proposal_is_refused``.
   * - 5
     - A record whose relaxation at W - 1 said phase ``find`` instead of
       ``cuts``, whose models at W all said 17 sites with a count of 1, and
       whose ``spent`` and ``lower_bound_sites`` were changed, was accepted.
     - medium
     - ``check_record`` holds every model to its section's width, each width
       to the search's order of phases, the ledger to the budget and every
       total to the sum of its solves. The replay holds each count to the
       solve made again and ``lower_bound_sites`` to the schematic.
     - ``record_fields_are_held_to_the_solves``;
       ``search_steps_down_one_site_at_a_time_from_a_wider_first_route``.
   * - 6
     - ``separated`` in ``src/route/metal1.rs`` keeps M1.b along x or y, where
       the deck measures it corner to corner, and the restriction was not
       listed.
     - low
     - Listed as a restriction with its reason. Corner distances are
       quadratic in the models' coordinates, and we did not measure what
       allowing them would change.
     - the width proof's list of restrictions.

Found while building
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 7
     - The plan's rule, each pair at most 0.3 um wide together or
       overlapping by at most 1.0 um, does not hold in a block. A band of VSS
       or VDD runs through the shared rail, and the mirrored row's band of
       the same cell lies on the same line, so two bands of 0.9 um make one
       wide line of 1.8 um. Found by reasoning, with no drawn case.
     - high
     - A supply band may reach only M1_e_cr/2 past the cell edge. Every
       supply node strip reaches 0.55 um, so no supply band is drawn.
     - ``tests/wide_lines.rs``, the VSS pair of a grounded gate's landing
       and a node strip.
   * - 8
     - The pair rule also misses a band that ends inside a trunk of its net,
       whose wide part runs on across the trunk, and a shape of a band that
       overlaps another vertical shape at its own x, whose wide part runs on
       along it. Found by reasoning, with no drawn case.
     - medium
     - Both are forbidden for a shape of a band, and listed as a
       restriction.
     - None that draws such a case; the restriction list.
   * - 9
     - The first form of the band rule, with its ends as minimum and maximum
       terms, made ``fl_xnor2_1``'s drawing solve run out of its 100 M.
     - low
     - Shapes of a band join only where one spans the other, so the shorter
       length is compared directly. The drawing took 31.5 M.
     - the library build.
   * - 10
     - ``fl_dlhq_1``'s combined model at 8 sites took 51.0 M of CP-SAT with
       the rule, of a 60 M part, against 46.4 M before.
     - low
     - None in this change. The margin is noted in the width proof, and a
       larger part would move every record's budget.
     - the library build and ``make proofs``.
   * - 11
     - Replaying every solve as it was made doubled the records' solving, and
       ``check-proof`` ran records one at a time.
     - low
     - Records replay side by side in one run of ``make proofs``, and the
       solver holds its processes to one a worker.
     - ``.ci/run``'s stage times.

Review of this change
~~~~~~~~~~~~~~~~~~~~~

One reviewer with no part in the change read commits 24721c1 to 005f322, the
kit's Metal1 deck and the width proof's sections on wide Metal1, the
restrictions and the checks. The reviewer built the change, replayed
``fl_inv_1`` and ran two forgeries, but ran no ``signoff`` probe and no
``make test``. No Metal1 layout that breaks M1.e was found by reading; the
mirrored supply bands meet at exactly M1_e_cr, which holds because the deck
flags a run above it. KLayout's corner mode in ``sized`` was not checked.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - In ``rf_20261224_14``'s record, a model of a width outside the proof
       given a SHA-256 of zeros and its width's status changed to ``sat``
       replayed, because the hash loop read only W, W - 1 and the drawing,
       and nothing read such a status. The files were still written again,
       so no verdict could be forged this way.
     - low
     - Every width's models are hashed, and each other width's status must
       be the one its solves leave.
     - ``widths_outside_the_proof_are_held_to_the_search``.
   * - 13
     - The form allowed a combined model at any width after three orders
       refuted in finding, where the search never proves. Replayable
       combined solves at a lower width could spend the combined part, so
       that W - 1 runs out for real and a record claims it undecided. Not
       demonstrated, since no record at hand refutes three orders in finding
       at such a width.
     - medium
     - The widest width must be routed by finding, the cut loop and a
       hand-over stand only at the widths that the search proves, a combined
       model needs a hand-over or run-out there or an empty core right
       before it, and every width up to the widest has a section.
     - ``widths_outside_the_proof_are_held_to_the_search`` (the widest width
       left out, a combined model below the lower bound with and without a
       hand-over).
   * - 14
     - The comment on ``ENUMERATED_DEVICES`` still said that every order is
       routed at W - 1 and W, and the width proof said that every model is
       hashed.
     - low
     - Both corrected.
     - reading.

The reviewer also noted that the cut loop's budget is shared across the
widths that the search proves, so a verdict at one width depends on what a
wider one spent (``rf_20261224_22``). The width proof's section Budget now
says so.


Characterisation
----------------

``flatch char`` and the Liberty and Verilog writers came in commit 879f077
(the note Characterisation). One reviewer with no part in the change read
that commit, the plan's section on characterisation and ``signoff help
models``, rebuilt the Liberty on two workers (equal to the committed files),
ran the characteriser's tests and checked figures in about 90 decks of its
own at tt. It did not check the second edge at ss, and did not read the
proof code beyond the worker pool.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Each deck ran the falling input as a second edge in the same copy of
       the cell, so ``fl_xnor2_1``'s stack nodes started where the first edge
       left them. A with B low at 10 ps and 8 fF read 89.99 ps against
       97.20 ps from the operating point (-7.4%), and the arc without a
       ``when`` held the B-high state (93.38 ps) where B low is slower.
       ``signoff`` passed it only because the gap was under 5%.
     - high
     - Two copies of the cell in each deck, each with its own input, load
       and supply, one edge each from its own operating point, at the same
       run count.
     - ``falling_input_starts_from_its_operating_point`` (the deck against a
       single edge from the operating point, within 1%).
   * - 2
     - No test could see a swapped edge or sense, a wrong sign of energy or
       a negative capacitance; reversing ``follows()`` passed every test.
     - medium
     - Each measure given a distinct value, and the tables compared with
       figures that the test derives from the definitions,
       energy included, for a negative and a positive cell. A charge over
       swing of zero or less fails the cell.
     - ``edges_map_to_tables``,
       ``unsettled_outputs_and_negative_charges_fail``.
   * - 3
     - The run-count tests checked a formula apart from the job list that
       ``characterise`` enforced, and the limit test passed literal numbers.
     - medium
     - One plan of runs (``runs``) feeds both the count and the decks. The
       limit is the cell's own, and a test lowers it on a copy of the cell.
     - ``run_counts_from_grid_and_states``,
       ``run_count_at_its_limit_passes_and_one_past_fails``,
       ``run_count_past_its_limit_fails_before_any_run`` (with a stand-in
       that would fail any run, and no run folder made).
   * - 4
     - ngspice clips a measure's window to the run and prints a value
       without an error, so a later change of timing could shorten the
       charge and leakage windows silently.
     - low
     - Each deck lists its windows, and the echoed ``from`` and ``to`` must
       agree within one time step.
     - ``windows_cut_short_fail``.
   * - 5
     - No time-out on an ngspice run.
     - low
     - None. Limits are by count, and a time-out would make the verdict
       depend on the machine's load. A hung run stops ``make`` visibly.
     - none.
   * - 6
     - The note blamed the window's length for the gap between our A
       capacitance of ``fl_xnor2_1`` and ``signoff``'s. The gap is our pick
       of the larger side state (B low, 6.49 fF at the time), where ``signoff`` reports
       the B-high state (5.54 fF).
     - low
     - The note says so.
     - reading.
   * - 7
     - The Liberty's first line named a ``make lib`` target that does not
       exist, the note's figures differed from the report's run, and the
       note said energy is written only for arcs with a ``when``.
     - low
     - The line names ``make char``, the figures come from the report's
       final run, and the energy row names one-input cells.
     - reading.
   * - 8
     - The budget of 2 minutes had no benchmark.
     - low
     - ``make char-report`` is the benchmark. The report gives the run
       count, the seconds and the budget.
     - ``reports/characterisation.md``.
   * - 9
     - Leakage took the absolute value of the inputs' current, which would
       add a current that a source absorbs.
     - low
     - The power is what the supply and the high inputs' sources deliver,
       with signs.
     - ``arcs`` leakage items in ``signoff run``.
