Width proof
===========

Every cell that ``flatch cells`` draws comes with a record,
``build/proof/CELL.json``, that the cell fits W sites and does not fit
W - 1. The claim is about our placement and routing models. Where the models
allow less than the kit's rules, a narrower layout may still exist in the
kit, and the restrictions below say where. Within them the proof holds.

The models
----------

One function, ``layout()`` in ``src/place.rs``, writes the part that every
model shares: each device's slot as a variable (``in_DEVICE_COLUMN`` and
``slot_DEVICE``) and its active edge (``outer_DEVICE``), the columns with
their pads, offsets, straps and finger lengths, neighbours in a row,
diffusion sharing and every spacing that depends on the order
(``spacing()``). On top of it:

- the relaxation adds the capacity cut, the cuts found so far and the
  objective that ranks the orders;
- the routing model (``src/route/``) adds the Metal1 strips, trunks and rails
  (``metal1.rs``), the Metal2 crossings with their vias (``metal2.rs``) and
  pin access (``pins.rs``);
- the drawing model is the routing model with one order asserted, its
  topology fixed and the drawing objectives.

The routing model is written once a width with the order as variables.
Routing one order solves it with that order's literals assumed, and the
combined model is the same model solved with nothing assumed. The relaxation
and the combined model are solved by OR-Tools CP-SAT and the routing of one
order by z3, chosen by the measurement in ``reports/cells.md`` (section
Solvers, which runs both solvers on every model kind of the scale cases).
On ``c2mos_latch`` at 8 sites one CP-SAT worker decides the combined model in
41.6 M (41.6 s of deterministic time). CP-SAT runs one worker with a fixed
seed, so a model gives the same answer and count on every run. Several
workers would need two runs that agree in both before their count could
stand in a record, and no such pair of runs has been made. CP-SAT ranks the
relaxation of the AOI22 form of ``fl_xnor2_1`` at 9 sites and decides the unsat one at 8 sites
about three times faster than z3, and z3 routes faster, cores included. CP-SAT also returns
the best order found when its limit ends the ranking, where z3's optimiser
returns no order at all.

How a width is decided
----------------------

The search first finds a width that routes and then proves that one site
narrower does not. The lower bound it starts from takes the row with more
fingers: consecutive fingers of a row sit at least Gat.a + Gat.b (0.31 um)
apart whatever the columns, and each outer finger needs a diffusion contact
outside it, 0.51 um from the cell edge.

Finding. The width rises from the lower bound. At each width:

1. The relaxation proposes an order, or is unsat, which decides the width:
   no layout of that width exists. Of the orders it allows, it proposes the
   one with the fewest nets across its busiest column boundary and then the
   least total span of the nets in columns (see "Which order comes first").
2. The routing model is solved under the order's literals (each device in
   its column). Sat fixes W.
3. Unsat excludes that order from the relaxation, and the loop returns to
   step 1. Finding takes the order's literals as the cut as they stand, with
   no deletion checks.

Each solve runs under a per-order limit (200 M of z3 for a routing, 20 M of
CP-SAT for a relaxation). A width at which three proposals are refuted, or
at which a solve reaches its per-order limit, is passed over undecided,
because only W - 1 needs a proof. Where finding's own budget runs out, the
cell fails at that width, because every wider width would be passed over in
turn. The per-order limit matters most on the largest cases.
The relaxation of ``dlatch_buf`` (18 devices) at 9 sites was still open after
100 M of CP-SAT, and before the limit it took the whole budget of finding at
that width.

Proving W - 1. The relaxation, the cut loop and the combined model decide
W - 1 in turn, each stronger and dearer than the last:

1. The relaxation at W - 1 is unsat. Every library cell ends here.
2. The cut loop goes on from the cuts that finding left at W - 1. It routes
   each proposal under the cut loop's budget and cuts by the core that the
   driver returns, a subset of the order's literals under which the routing
   model is still unsat.
3. The combined model, the routing model at W - 1 solved on CP-SAT with
   nothing assumed, decides the width where the cut loop hands over.

A routable order at W - 1, from the cut loop or the combined model, steps
the search down: that width becomes W and the one below it is proven in
turn. A combined model that runs out of its budget leaves W - 1 undecided
(see "Undecided widths").

Hand-over
~~~~~~~~~

The cut loop hands the width to the combined model after three orders have
been refuted at that width, finding's included, or when its budget runs out.
The scale cases set that point. On ``c2mos_latch`` (12 devices) finding
refuted three orders at 8 sites, and a fourth order, routed in the cut loop
with its core checked, took 218.8 M of z3 to refute (a scale run of
2026-12-23 made before the cut loop had a limit in orders). Each such cut removes only
orders that hold its core, a handful of the thousands that the relaxation
still allows. The combined model decided the same width in 41.6 M of CP-SAT.
On the small cases the hand-over costs little: ``first_order_unroutable``
hands 5 sites over after three refuted orders, and the combined model routes
it in 0.23 M, where the cut loop had needed two more cores (46.6 M of z3)
before it routed. Where finding did not refute three orders at W - 1, which
is where a solve reached the per-order limit, the cut loop routes with its
own budget (300 M of z3, 100 M of CP-SAT). Its z3 part is larger than the
per-order limit, because its first proposal is the order that finding ran
out on. A relaxation that finding solved with the same cuts is not solved
again.

Undecided widths
~~~~~~~~~~~~~~~~

A cell whose W - 1 is not decided within its budget is drawn at W only where
``signoff/pending`` holds a row ``todo:proof:CELL`` with the counts reached.
The build never writes that row. The record then gives W - 1 as
``undecided``, with the combined model's run-out and its count, and
``flatch check-proof`` checks everything else in it. ``check-proof`` fails a
record that is undecided without its row, and a row whose record is
decided, so the row can't outlive its reason. Every other undecided W - 1
fails the cell (section "Budget" gives the message). An unknown is never
recorded as unsat.

Fault builds (``make fault-cell``) judge drc, logic or a specification row,
never the proof, so they draw the patched cell at its first routed width
(``flatch cells --no-proof``) and write no proof record. That width is wider
than the library's where finding passes the proven width over, and the fault
is then judged on the wider layout.

Solving
~~~~~~~

W - 1 always goes through the same steps, even where it lies below the lower
bound, and its models are kept. The flips are not assumed. The routing model
chooses them for the order, as it chooses sharing, contacts, pads, straps,
positions and wiring, so one cut excludes an order with every flip. A flip
literal in the core would make each cut exclude one assignment of flips at a
time, while the routing solve settles them within one call.

Every z3 check that is not an optimisation runs in a fresh solver, and an
order's literals are asserted in it, not assumed, because z3's preprocessing
then simplifies the model under them. One order of the AOI22 ``fl_xnor2_1`` at 9 sites
was decided in 8 s (88 M) this way and was still open after 100 s as
assumptions. An earlier driver made a fresh solver only for a check with
literals, so the last check of a core's deletion, the one with no literal,
ran on the solver of the check before it, which still held that check's
literal. It answered unsat, and the driver returned an empty core for a
model that is sat with nothing assumed.

The driver returns a core only after checking it. It starts from the core
that the solver names, keeps it if a check of the core alone is unsat, and
then drops literals one at a time, keeping a literal where the check without
it is sat or is not decided within twice the count of the first check. The
core that comes back is therefore always unsat on its own, and minimal except
where a check hit that cap or the solve's limit, in which case the reply says
``minimal: false``. A first driver, which took z3's core as z3 named it with
its core minimisation on, returned a core that was sat on its own (``in_1_2``
of a NOR3 at 5 sites), which is why no solver's core is taken unchecked.

An empty core says that the routing model is unsat whatever the order. The
search takes it only after the combined model, the routing model solved on
CP-SAT with nothing assumed, comes back unsat. That solve is then recorded as
the width's verdict, and where it is sat the cell fails with a message that
names the model. Its run-out leaves the width undecided.

Which order comes first
-----------------------

The relaxation carries an objective, the one a gate matrix is laid out by:
for every signal net on two or more devices, its leftmost and rightmost
column; at every column boundary, the nets whose span crosses it; and the
largest of those counts, weighted above any total span, plus the sum of the
spans. A diffusion terminal is counted at its device's column, so the counts
are estimates of the tracks an order needs, not a bound. The objective only
ranks the orders that the constraints allow. It takes no order away, so an
unsat relaxation is unsat whatever the objective, and the proof is unchanged.
The ranking has a limit of its own, 5 M of CP-SAT's deterministic time a
solve, so that one relaxation can't take the cut loop's whole CP-SAT part.
Where the ranking is cut short with an order found, that order is proposed
and its record says ``"optimal": false``. It is the same order on every run
with the same budget (one worker, a fixed seed, a deterministic limit), but
a smaller budget can give another order. Where the ranking finds no order and
proves none impossible within its limit, the rest of the solve's allowance
goes to the relaxation without its objective, so the ranking never turns a
decidable width into a run-out. Ranking costs CP-SAT more than the plain
relaxation: 2.5 M for the first order of the AOI22 ``fl_xnor2_1`` at 9 sites, where the
plain relaxation took 0.06 M, and 4.4 M for the unsat relaxation at 8 sites,
where it took 2.8 M (section Solvers of ``reports/cells.md`` before and after
this change). With the staggered break the same two ranked solves take 3.7 M
and 19.8 M (``make report`` on 2026-12-23). A cell that needs many cuts at one width therefore gets fewer
proposals from the cut loop's CP-SAT part than before.

Without it the relaxation proposed orders in whatever sequence CP-SAT found
them. On the AOI22 ``fl_xnor2_1`` at 9 sites, 339 orders were drawn one after another
from the relaxation with each excluded in turn, and the first 121 were routed
with 600 M of z3 each: two routed, the 46th and the 85th, and the others
took 12 M to 306 M each to refute. Ranked by the objective, the 85th comes
first, and it is the order that the search proposed first and routed
(180.5 M). The enumeration and the 121 routings were run on 2026-12-22 by a
scratch driver that is not in the repository. With the staggered break in the
models the search still proposes that order first (the same slots in a build
before and after the change), and it routes in 105.4 M; ``reports/cells.md``
gives the search's own counts.

Symmetry reduction
------------------

Interchangeable devices (the same row, length, width, gate and pair of
drain and source nets, either way round) keep their index order from left to
right. A layout and its mirror image differ in slots only, since the
template, the track grid, the site-centre Metal2 tracks and the pin rule are
symmetric about the cell's centre line. Of the two, only the one whose
devices gated by the first device's gate net lean left is kept: the sum of
their leftmost and rightmost slots is at most the number of used columns less
one. No swap of interchangeable devices changes those two slots, so the two
reductions together keep one layout of every class. Both the relaxation and
the routing model hold them, and the second computation below routes every
order in a routing model without them.

What the models allow
---------------------

- Each device's active sits against the inner or the outer edge of its
  band, a choice of the models. A narrow device beside its rail leaves the
  tracks over the rest of the band free of its supply strip.
- A column holds at most one finger in each row, and an N and a P finger
  share a column only on one gate net. Each finger is drawn at its own
  length, so unequal lengths share a column.
- Each column chooses whether it takes a gate contact on track 3. Its pad
  may sit off the finger's centre by up to (pad - L)/2, 0.085 um for a
  0.13 um gate, as long as it covers the widest finger of the column. On a
  finger longer than the pad (0.30 um), the pad is the finger itself and the
  contact may move along it by up to (L - pad)/2 with Cnt.d kept.
- Neighbouring columns of one gate net may be strapped in the N to P gap.
  Every strapped run holds at least one pad.
- Unstrapped neighbours keep Gat.b at the gap between what each draws
  there: its pad, or its widest finger.
- Consecutive devices of a row that do not share diffusion keep Act.b
  between their actives, except where they sit against opposite edges of
  their band and their widths leave at least Act.b (and Cnt.b between their
  contacts) across the band. Such a staggered break needs no Act.b. The
  finger of the device against the outer edge crosses the other's part of the
  band on its way to the gap, so each active keeps Gat.d, and its contact
  Cnt.f, from the other device's finger. Two 0.56 um PMOS then sit 0.54 um
  apart, gate to gate, where a break across Act.b takes 1.02 um.
- Diffusion is shared between consecutive fingers of a row when the facing
  nets agree, with or without a contact, and also across a column that holds
  only a finger of the other row. Shared diffusion of unequal widths keeps
  Act.c from the wider gate to its width step and Gat.d from the step to the
  narrower finger.
- A net may have a second Metal1 trunk on another track, joined to its first
  by a Metal2 crossing: an Mn.a wide segment on a site centre with a Via1 on
  each trunk. The trunks take the vias with V1.c and V1.c1, the Metal2 keeps
  M2.c1 past each via, Mn.d in area and Mn.b to a crossing of another net on
  the same site.
- A pin's crossing of a Metal2 site track counts for access only if no
  Metal2 of the cell lies on that site within a Via1 landing
  (V1.a/2 + V1.c1) plus Mn.b, because the LEF gives the cell's Metal2 as an
  obstruction.
- Metal1 minimum area is judged on the merged shape of a trunk and the
  strips that join it, bounded from below by the sum of the rectangles less
  an upper bound on every pairwise overlap.
- Metal1 wider than M1_e_w (0.3 um) is allowed as a band of two vertical
  shapes of one net (next section), so M1.e never applies to a cell's
  Metal1.

Wide Metal1
-----------

M1.e asks M1_e (0.22 um) beside a line wider than M1_e_w (0.3 um) over a
parallel run above M1_e_cr (1.0 um). The deck finds the wide part by sizing
the merged Metal1 down and up by M1_e_w/2 and measures the run on that part's
edges. No single shape of a cell is that wide: vertical shapes are one
contact (0.16 um) wide, trunks 0.21 um and rails 0.27 um tall. A 0.3 um
square fits in the merged Metal1 only where vertical shapes cover it across,
and a cover wider than 0.3 um is always two overlapping vertical shapes of one
net with centres more than M1_e_w - Cnt.a (0.14 um) apart. Such shapes join
only where one spans the other in y, so the wide part is a band as long as
the shorter shape, and the models keep that band within the run that M1.e
allows. Its edges are then never long enough for the rule, whatever Metal1
faces them. The three values come from the kit's rule file, and the rule is
written only where M1_e exceeds M1.b. Judging M1.e per merged group, as M1.d
is judged, would be unsafe, because splitting a shape lowers its width.

``rf_20261224_6`` (4 devices) was drawn at 8 sites with two Y strips 0.18 um
apart over more than 1 um beside a wide band, which the kit's drc reported at
(1.49, 1.667). With the rule in the models it is drawn at 8 sites again and
passes drc, lvs and lef (a probe ``signoff run`` on 2026-12-23, and now
``make cases``). ``fl_inv_1``, ``fl_tap``, ``fl_xnor2_1``, ``fl_dlhq_1``,
``fl_dly4_1``, the width cases and the twelve netlists of
``tests/fixtures/replay`` kept their widths. The rule costs solver time:
``fl_dlhq_1``'s combined model at 8 sites took 51.0 M of CP-SAT in the build
of 2026-12-23 (21:00 UTC), against 46.4 M without it, of a 60 M part. A
first form with the band's ends as minimum and maximum terms made
``fl_xnor2_1``'s drawing solve run out of its 100 M, and the form above, which
uses the spanning to compare the two lengths directly, took 31.5 M there.

``tests/wide_lines.rs`` fixes two strips into the routing model at the
limits: Y strips 0.145 um apart (0.305 um together) are unsat with the
shorter 1.005 um long and sat at 0.995 um, and sat at 0.140 um apart (0.300
um together) and 1.005 um. Every unsat case is sat again with M1_e lowered
to M1.b, so the rule alone refuses it, and every sat case is drawn and held
to the kit's drc, lvs and lef in ``make cases``.

Restrictions
------------

Each item allows less than the kit's rules. Any restriction not in this list
is a defect of the models.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Restriction
     - Reason
   * - Active sits against one edge of its band, the inner edge (beside the
       N to P gap) or the outer edge (beside its rail), never between, and
       devices that share diffusion sit against the same edge.
     - Model size, and a shared node of unequal widths then has one straight
       edge.
   * - A device wider than its band is folded into the fewest equal fingers.
       The finger count is not a choice of the models.
     - Keeps the device count of the models fixed.
   * - A device is at least Cnt.a + 2 Cnt.c (0.30 um) wide, and a shared
       contact of unequal widths stays inside the narrower active. No
       dog-bone contact is drawn.
     - Keeps every diffusion contact a plain strip inside its active.
   * - Gate contacts are on track 3 only. Straps run only in the N to P gap,
       between neighbouring columns, and are drawn over the whole pad band.
     - A contact on GatPoly over Activ is not allowed (Cnt.j), and track 3 is
       the one track with Cnt.e to both bands. A strap over the pad band
       leaves no notch between it and any finger of its run.
   * - A column's N and P fingers share one centre line and one gate net. A
       split column (a P finger of one net over an N finger of another) and a
       jogged finger are left out. Strapped columns keep their fingers side by
       side, at least the sum of their half lengths apart.
     - Keeps the column the unit of placement.
   * - At the gap, each unstrapped column's poly is taken to span the whole
       gap at the width of its widest finger (or of its pad), so facing poly
       of neighbours keeps Gat.b measured across, even where one ends below
       the other, where the narrower finger faces it, or where only their
       corners face.
     - One linear rule per gap. It is the same restriction as the split
       column seen from the poly.
   * - A pad of a strapped run stays inside the outer gap edges of the run.
     - The gap rule to the next run then covers the whole run.
   * - Metal1 runs horizontally only as trunks on tracks 1 to 7, at most two
       a net, and vertically only as contact-wide strips over diffusion
       contacts, gate contacts and tap ties, each strip reaching a trunk of
       its net or its rail. A diffusion strip holds one column of contacts.
     - Model size. Two trunks a net were enough for every case that Metal2
       made narrower (``c2mos_stage``).
   * - Metal2 runs only as one vertical crossing on a site centre between a
       net's two trunks. It never joins a strip directly, never carries a
       net past the cell's top or bottom, and keeps Mn.b/2 from the top and
       bottom edges.
     - Model size, and mirrored rows then keep Mn.b between their Metal2.
   * - Two trunks of a net are on different tracks and joined only by their
       crossing, and each trunk with the strips that join it must meet M1.d
       by itself, even where a strip touches both trunks.
     - The area bound is written per trunk. A strip that joins both makes
       one polygon of the two, which only adds area.
   * - Every trunk is V1.a + 2 V1.c (0.21 um) tall, internal nets' trunks
       too, where M1.a would allow 0.16 um.
     - Any trunk can then take a Via1 with its enclosure, for pin access and
       for a crossing.
   * - Overlapping rectangles of one net must have one span the other across,
       and rectangles of one net that only touch are kept M1.b apart.
     - The union then has no neck or notch that M1.a or M1.b could flag.
   * - VDD and VSS have no trunk and no Metal2. Every strip of a supply net
       runs straight to its rail.
     - Model size. The rails are the supply trunks.
   * - A pin's access crossings are counted on its trunks only, though the
       LEF gives all of the net's Metal1 as the pin.
     - Strips are 0.16 um wide, narrower than the 0.21 um that a Via1
       landing needs.
   * - Metal1 area uses the lower bound above, which subtracts too much where
       three rectangles of a net overlap.
     - A linear term the solver can carry. It is exact where no three
       rectangles of a net overlap, the usual case of strips on one trunk.
   * - A pin's Via1 landing on Metal2 is taken as V1.a/2 + V1.c1 past the
       crossing, the Metal1 endcap of Via1. The kit's JSON table gives no
       Metal2 endcap, and M2.c1 of the full deck is the same 0.05 um.
     - One value for the landing on both metals.
   * - Diffusion, poly and Metal1 keep Act.b/2, Gat.b/2 and M1.b/2 from the
       cell sides, the rails are 0.27 um wide at the cell's full width, and
       every signal pin covers two free Metal1/Metal2 crossings.
     - The template's rules for abutment and pin access. The proof is about
       cells in this template.
   * - One row of diffusion in each band, with no stacked rows of fingers.
     - Model size.
   * - At a break, Act.b is charged in full across the break wherever the
       two actives are less than Act.b apart vertically, though the kit's
       Euclidean check needs only the square root of Act.b squared less the
       vertical gap squared where the gap lies between zero and Act.b.
     - One linear rule a break. The vertical gap is fixed by the two widths
       and edges, so the rule is exact for actives at one edge and for
       staggered breaks.
   * - Two vertical Metal1 shapes of one net whose union is wider than
       M1_e_w keep the shorter one at most M1_e_cr (1.0 um) long.
     - The kit asks this only where other Metal1 faces the band within M1_e.
       Keeping the band short makes M1.e inapplicable with one linear rule a
       pair, where charging the spacing would need the band's edges and every
       facing shape.
   * - Such a band on VSS or VDD reaches at most M1_e_cr/2 (0.5 um) past the
       cell edge.
     - The band runs on through the shared rail into the mirrored row,
       whose own band may lie on the same line (a row of one cell mirrored
       about the rail), so the two halves together stay within the run.
       Every supply node strip reaches at least 0.55 um past the edge, so no
       supply band is drawn at all. ``wide_lines.rs`` shows the VSS landing
       of a grounded gate beside a VSS node strip unsat at 0.145 um and sat at
       0.140 um.
   * - A shape of a band ends inside no trunk of its net and overlaps no
       other vertical shape of its net at its own x.
     - Either would let the wide part run on past the band, through the
       trunk or along the stacked shape, beyond what the band's own rule
       bounds.
   * - Diagonal Metal1 shapes keep M1.b along x or along y, where the kit's
       deck measures M1.b corner to corner.
     - The corner distance is quadratic in the models' integer coordinates.
       We have not measured whether allowing it makes any cell narrower.
   * - At a staggered break, each active keeps Gat.d from the other
       device's finger across the whole break, also where the finger of the
       device at the inner edge ends Gat.c past its active and so clears the
       other active vertically.
     - The rule bounds each active by its neighbour's finger, so no rule is
       needed between devices that are not neighbours in the row. It costs no
       gate pitch: the distance from a finger to its own contact and from a
       finger to the other active's contact differ by the same 0.03 um for
       both devices, so the two sums of the break are equal.
   * - A staggered break is allowed only where Gat.a + 2 Gat.d meets Act.b
       and Cnt.b less 2 Cnt.c, which holds in this kit (0.27 um against
       0.21 um and 0.04 um).
     - Two actives at one edge with a device of the other edge between them
       are then at least a finger and two Gat.d apart, which covers Act.b and
       Cnt.b without a rule between them.

Two rules of the kit's Metal1 table (section 5.16 of the deck, read for this
list) cannot apply to a cell. M1.f asks 0.6 um beside lines wider than 10 um,
and no Metal1 of a cell is wider than 0.32 um (two strips together). M1.g
concerns 45-degree Metal1, and every shape the models place is a rectangle.
The deck's other tables were not read for such a list in this change.

The relaxation's capacity cut is no restriction, since it only holds what
every routing implies. It counts, at each column boundary, the nets of gates
alone that have pads on both sides and no strap across the boundary, against
the seven free Metal1 tracks. Such a net must cross there on Metal1, because
poly joins only neighbouring columns and Metal2 runs only vertically. A net
that also reaches diffusion is left out, since a diffusion region of the
other row may carry it across the boundary. Until this change the cut counted
those nets too, which could make the relaxation unsat where a layout existed.

Restrictions removed
--------------------

Until this change every active sat against the inner edge of its band. A
narrow device's strip to its rail then crossed most of the band: a 0.56 um
PMOS's VDD strip covered tracks 4 to 7 and a 0.37 um NMOS's VSS strip tracks
1 and 2, so beside a gate pad on track 3 no trunk could pass the column. With
the outer edge as a choice, ``cross_coupled`` (two inverters of 0.42 um and
0.64 um in a loop) comes down from 5 sites to its hand count of 4. The 38
probe netlists of earlier reviews were built again with the choice, none
wider than before, and every one is clean in the kit's drc, lvs and lef
(``signoff run`` on 2026-12-22).

Until this change every break charged Act.b between the two actives, whatever
their edges. ``staggered_pmos`` (two 0.74 um NMOS on VSS and two 0.56 um PMOS
of no common net, all gated by A) came out at 5 sites with 4 unsat in the
relaxation. With one PMOS against each edge of the P band the actives are
0.31 um apart vertically, and the case is now drawn at 4 sites and passes the
kit's drc, lvs and lef (``make cases`` on 2026-12-23). ``overlapped_pmos``,
the same cell with 0.64 um PMOS, leaves 0.15 um across the band and stays at
5 sites. ``fl_inv_1``, ``fl_tap`` and ``fl_xnor2_1`` and the other width cases
kept their widths.

Metal2 crossings removed the restriction to one trunk a net with no Metal2.
The C2MOS input stage, which missed its hand count of 4 sites because one
strip of X had to cross track 3 beside a landing, now reaches 4 sites and
passes the kit's drc, lvs and lef (``make cases`` on 2026-12-22). Its layout
carries three Metal2 crossings and ``cross_coupled`` one, for its two
crossing nets. Every other case and library cell is drawn without Metal2,
because the drawing first tries the routed order with no second trunk.

The models of the first cells forced a pad on every column at 0.48 um,
forbade unequal lengths in a column, ignored gate length in the column pitch
and broke diffusion across a column of the other row. The cases in
``tests/cases/width`` show what each change did.

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 12 24

   * - Case
     - Change it shows
     - First models
     - Now
     - Hand count
   * - ``stacked_inverter``
     - pads by choice, straps
     - 4
     - 3
     - 3
   * - ``unequal_inverter``
     - unequal lengths in a column
     - 4
     - 3
     - 3
   * - ``long_gates``
     - pitch from gate length
     - 4, A shorted to B
     - 5
     - 5
   * - ``stack3_inverter``
     - straps drawn over the pad band
     - 5
     - 4
     - 4
   * - ``taper_stack``
     - Act.c at a width step
     - not run
     - 4
     - 4
   * - ``c2mos_stage``
     - pads off centre and Metal2 crossings
     - 5
     - 4
     - 4
   * - ``cross_coupled``
     - actives against the outer edge
     - 5
     - 4
     - 4
   * - ``staggered_pmos``
     - no Act.b at a staggered break
     - 5
     - 4
     - 4
   * - ``overlapped_pmos``
     - Act.b kept where the actives overlap vertically
     - 5
     - 5
     - 5

No case gets narrower from sharing diffusion across a column of the other row
alone (``todo:case:shared_across_column``).

How each proof is checked
-------------------------

``flatch check-proof`` runs on every record of ``make test`` (the library,
the width cases and the netlists of ``tests/fixtures/replay``, and in the
Rust tests the cases of ``tests/cases/proof``), the records side by side with
the solver's processes held to one a worker.

A record holds every solve of the search: the two widths of the proof, every
other width that finding or the cut loop solved at (``elsewhere``), and the
drawing's two solves. Each solve carries its place in the search's ledger
(``serial``), the units it was given (``limit``) and the units it spent
(``count``), and a solve that a limit stopped is kept with the status
``run-out``. A solve that was not begun, because less than one solve's
minimum (10,000) was left, is kept with a count of zero.

- The record's form: a routed order at W (by finding, the cut loop or the
  combined model), at W - 1 an unsat relaxation as the last model, or an
  unsat combined model after a recorded hand-over or run-out of the cut loop
  or right after an order whose core is empty, no order routed at W - 1,
  every unroutable order with its core, every model with a SHA-256, a phase,
  a solver, a count, a serial and a limit, a combined model only on CP-SAT,
  and no count of zero from z3 except for a solve not begun. CP-SAT reports a
  deterministic time of zero where its presolve decides a model. An
  undecided W - 1 needs the combined model's run-out, and its row in
  ``signoff/pending`` (see "Undecided widths").
- Each width in the search's order: every model at its section's width,
  finding's proposals before the cut loop and the combined model last, at
  most three proposals in finding, a routing after every sat relaxation,
  nothing after a decided width or after a run-out of the same phase, and a
  combined model only right after an order with an empty core, or after a
  hand-over or a run-out of the cut loop at a width that the search proves.
  A run-out of the cut loop or of the combined model stands exactly where
  ``budget_out`` or ``combined_out`` is recorded.
- The widths together: the widest one searched was routed by finding, the
  search proved every width from one below it down to W - 1 and routed each
  down to W, and the cut loop appears at no other width. Every width from
  ``lower_bound_sites`` up to the widest has a section, each of those begins
  with finding, because finding rises from the lower bound, and the status
  of every other width is the one its solves leave.
- The ledger: the serials run from zero without a gap, finding ends before
  the cut loop begins and the drawing comes last, every solve was given
  exactly what its budget part left (or finding's per-order limit where that
  is smaller), every started run-out spent at least its limit, the
  ``spent`` table is the sum of the solves, and each ``budget_out`` and
  ``combined_out`` is the total of its part at the solve that ran out.
- The build's budget and bound: the record's ``budget`` must be the one that
  ``check-proof`` is given (the default, or the same ``--budget`` options
  as the build), and ``lower_bound_sites`` the one the schematic gives.
- The files: every model's SHA-256 against its file at every width, and the
  schematic's against the one the record names, which must be the cell's own
  in one of the folders that ``--source`` gives. The width must equal the drawn cell
  boundary in the GDS and the SIZE in the LEF. Where both widths start with a
  relaxation, the two base relaxations must differ in exactly one line each,
  the one that fixes the width.
- Every width, model by model: every relaxation is written again from the
  schematic with the cuts recorded before it and must equal its file; every
  routing and combined model likewise. Every solve is made again as it was
  made (the same file, assumptions and core deletion, under its recorded
  limit) and must give the recorded status, the recorded count exactly and,
  for an unroutable order, the recorded core. Counts are deterministic (one
  CP-SAT worker, a fixed seed, z3's resource count), so a count that a
  record understates or overstates fails here, and a run-out must run out
  again. Every cut is also solved under its core alone and must be unsat, and
  every core may hold only literals that its order assumed. The drawing's
  re-route and its objective solve are made again the same way.
- The final relaxation at W - 1 is the base relaxation plus exactly the
  recorded cuts, compared line by line in the SMT-LIB form that its file was
  checked against.
- An undecided W - 1 has its relaxation with every recorded cut solved again
  (with at least the cut loop's own CP-SAT part) and it must be sat, since an
  unsat one decides the width.
- For a cell of up to six devices after folding, every order is refuted at
  W - 1 in the routing model without the symmetry reduction, with no
  relaxation involved. Each order goes to z3 with 300 M and, where z3 leaves
  it undecided, to CP-SAT with 20 M, and the replay fails only where both
  leave it undecided, naming the order and both counts. W needs only one
  routable order, which the routed order solved again already shows, so the
  orders at W are not routed.

The combined model is the routing model translated to CP-SAT, so its proof
has two second checks of its own.

- The routed order at W is routed again on z3, and that solution, every
  named value fixed, must be sat in the CP-SAT routing model at W. This
  catches a translation that is too tight, the error that would prove a
  width unsat wrongly. Where the combined model routed W, its own solution
  is also fixed in the z3 model, which catches one that is too loose. The
  check runs at W only, because W - 1 has no routing to fix.
- For a cell of up to six devices, the combined model is solved at W - 1 and
  at W and must be unsat where every order was refuted and sat where the
  routed order routes. This catches a translation that is too loose.

Both are product code with tests of their own: a routed solution with one
column moved by a grid step fails in either direction, and an enumeration
count that disagrees either way fails.

A cut with a literal dropped from its core fails because the solve made
again gives the recorded core back: finding cuts by the whole order and the
cut loop by the core its deletion checks leave, and both are deterministic.
The Rust tests hold this at W (``first_order_unroutable``, whose first cut at
5 sites is the whole order ``in_0_0 in_1_1 in_2_3 in_3_2 in_4_0``, with a
literal dropped either way) and at W - 1 (``transmission_gate`` with its cut
at 3 sites narrowed). A cut left out of the record leaves a sat relaxation
followed by another relaxation, which the form refuses.

Forged records are refused with a message that names the field. Each of the
following has its ledger made to agree with itself first (``reledger`` in
the tests), so that only the check written for it can refuse it:

- a count of 1 for a routing that spends more (``count``);
- every model at W given 17 sites (``sites``), a changed ``spent`` total, a
  limit the budget does not leave, a serial out of its place, a changed
  ``lower_bound_sites``, and a budget other than the build's;
- the cut loop's relaxation at W - 1 labelled as finding's (``phase``);
- a proposal and its refuted order deleted and a run-out of the cut loop
  claimed in their place (``first_order_unroutable``), which the replay finds
  decided within its recorded limit (``status``);
- an undecided W - 1 claimed for ``rand7_14``, whose relaxation at 7 sites is
  unsat within its recorded limit (``status``);
- at a width outside the proof, a hash of zeros, a changed ``status``, the
  widest width left out, and a combined model below the lower bound with and
  without a ``handed_over``.

A replay limit is exact: ``fl_inv_1``'s drawing solve under a budget one unit
short of what it spent runs out when solved again and fails, and passes at
the budget itself. The enumeration's hand-over is tested the same way, one
unit short of z3's need on the hardest order of ``fl_inv_1`` at 2 sites.

The replays gave these counts (check-proof runs of 2026-12-23: the library at
21:10 UTC, the width cases at 22:04 and the netlists of
``tests/fixtures/replay`` at 21:30). Solves counts every solve made again, the
cores alone and the second checks included. A record without orders has more
than six devices and is not enumerated.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 18 18

   * - Record
     - Sites
     - Solves
     - Cuts
     - Orders refuted at W - 1
     - Of them on CP-SAT
   * - ``fl_inv_1``
     - 3
     - 8
     - 0
     - 3
     - 0
   * - ``fl_tap``
     - 2
     - 8
     - 0
     - 1
     - 0
   * - ``fl_xnor2_1``
     - 8
     - 7
     - 0
     - none
     -
   * - ``fl_dly4_1``
     - 9
     - 7
     - 0
     - none
     -
   * - ``fl_dlhq_1``
     - 9
     - 17
     - 3
     - none
     -
   * - ``c2mos_stage``
     - 4
     - 8
     - 0
     - 30
     - 0
   * - ``cross_coupled``
     - 4
     - 8
     - 0
     - 38
     - 0
   * - ``long_gates``
     - 5
     - 9
     - 0
     - 2
     - 0
   * - ``overlapped_pmos``
     - 5
     - 9
     - 0
     - 52
     - 0
   * - ``stack3_inverter``
     - 4
     - 8
     - 0
     - 42
     - 0
   * - ``stacked_inverter``
     - 3
     - 8
     - 0
     - 52
     - 0
   * - ``staggered_pmos``
     - 4
     - 8
     - 0
     - 52
     - 0
   * - ``taper_stack``
     - 4
     - 8
     - 0
     - 42
     - 0
   * - ``unequal_inverter``
     - 3
     - 8
     - 0
     - 3
     - 0
   * - ``rand7_14``
     - 8
     - 8
     - 0
     - none
     -
   * - ``rand7_8``
     - 6
     - 8
     - 0
     - 144
     - 0
   * - ``rf_20261224_14``
     - 6
     - 18
     - 3
     - 24
     - 0
   * - ``rf_20261224_17``
     - 8
     - 31
     - 6
     - 720
     - 0
   * - ``rf_20261224_2``
     - 6
     - 18
     - 3
     - 168
     - 0
   * - ``rf_20261224_22``
     - 7
     - 18
     - 0
     - 720
     - 0
   * - ``rf_20261224_5``
     - 8
     - 30
     - 6
     - 1248
     - 0
   * - ``rf_20261224_6``
     - 8
     - 11
     - 0
     - 120
     - 0
   * - ``rf_20261224_7``
     - 7
     - 9
     - 0
     - 120
     - 0
   * - ``rf_20261224_8``
     - 7
     - 30
     - 6
     - 120
     - 0
   * - ``rv2_core``
     - 6
     - 29
     - 6
     - 144
     - 0
   * - ``stagger_chain``
     - 5
     - 8
     - 0
     - 42
     - 0

Budget
------

A cell has a budget for finding, one for the cut loop, one for the combined
model and one for the drawing solves, each in the unit of its own solver:
z3's resource count and CP-SAT's deterministic time in micro-seconds. A part
is set with ``--budget PHASE:SOLVER=COUNT``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Phase
     - z3
     - CP-SAT
   * - Finding, over all widths
     - 1,200 M
     - 100 M
   * - Finding, one solve (``order``)
     - 200 M
     - 20 M
   * - Cut loop
     - 300 M
     - 100 M
   * - Combined model
     -
     - 60 M
   * - Drawing
     - 100 M
     -

The driver counts the check alone, so z3's counts add up exactly. CP-SAT can
pass its deterministic limit, so its part of a budget is not a hard bound on
small limits. No solve starts with less than 10,000 of its part left, and a
relaxation spends at most 5 M of CP-SAT on its ranking (section "Which order
comes first"). A run-out in the cut loop is recorded as ``budget_out`` with
the solver and its count, and a hand-over after three refuted orders as
``handed_over``. Either hands the width to the combined model. A run-out of
the combined model is recorded as ``combined_out``. The solve that ran out stays
in the record's models with the status ``run-out``, its limit and its count,
and it is solved again under that limit by ``check-proof``. The cut loop's and
the combined model's parts are shared by every width that the search proves.
In ``rf_20261224_22`` the order that finding ran out on at 8 sites took the
whole 300 M of ``cuts:z3`` there, so 7 sites began its cut loop with nothing
left, and the combined model routed both widths.

A run-out that fails a cell is reported on one line, in the terms of
``--budget``:

- the width being decided and its place (one narrower than the routed width,
  or a width tried while finding), so that it does not read as the cell's
  width;
- every other width searched and where it stands (unsat, routed, undecided,
  or passed over after three refuted proposals or at a per-order limit);
- for the combined model, whether the cut loop handed over after its refuted
  orders, ran out of its own part, or met an empty core;
- the part that ran out as its key (``combined:cp-sat``), its limit, and the
  count spent of it at that width and on the whole cell;
- the model file of the last solve, and the ``--budget`` setting that raises
  the part. An undecided W - 1 also names the ``todo:proof`` row that would
  let the cell be drawn.

Where finding routes no proposal up to twelve sites above the lower bound,
the message names the per-order limits that stopped it, or says that every
width refuted its proposals, in which case no budget widens the search.
A drawing solve that runs out draws the routed layout and prints a note
that names the solution drawn, the part with its counts and the setting that
raises it. The search keeps the count of every solve with its
width, so that a width's count and the cell's can be told apart.

Counts bound no wall time, so ``reports/cells.md`` gives the seconds per
million units that each part took on this machine (section Scale). In the
scale run of ``make report`` on 2026-12-23 (18:06 UTC), with eight cases at
once on eight cores, a deterministic second of CP-SAT took 2.5 s of wall time
in finding's relaxations and 7.6 s in the combined model, and z3 ran at about
5 M units a second. The run of 10:08 UTC that day gave 2.0 s, 4.7 s and
7 M units a second for the same counts, so the wall time of a unit moves by
up to about 60% from one run to the next.

The drawing solves only improve a layout that already routes, so a run-out
in them never fails a cell. Where the re-route without second trunks runs
out, the drawing starts from the search's routed solution. Where the
objective solve runs out, the solution it started from is drawn as it stands:
the re-route's where that routed, the search's otherwise. The record's
``drawing`` entry says which (``drawn`` is ``objective``, ``re-route`` or
``routed``, with the status of the re-route beside it).
