Width proof
===========

Every cell that ``flatch cells`` draws comes with a record,
``build/proof/CELL.json``, that the cell fits W sites and does not fit
W - 1. The claim is about our placement and routing models. Where the models
allow less than the kit's rules, a narrower layout may still exist in the
kit, and the restrictions below say where. Within them the proof holds.

How a width is decided
----------------------

The search starts at a lower bound and rises one site at a time. The lower
bound takes the row with more fingers: consecutive fingers of a row sit at
least Gat.a + Gat.b (0.31 um) apart whatever the columns, and each outer
finger needs a diffusion contact outside it, 0.51 um from the cell edge.

At each width the placement relaxation proposes an order (every device in a
column, with its flip), the routing model routes that order, and an order
that does not route is blocked in the relaxation. An unsat relaxation means
that no order routes at that width. W - 1 always goes through the same steps,
even where it lies below the lower bound, and its models are kept.

Both models take every spacing that depends on the order from one function,
``spacing()`` in ``src/place.rs``. In the relaxation the columns' pads,
offsets, straps and finger lengths are free variables, so it only ever asks
for less than the routing model.

What the models allow
---------------------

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
- Diffusion is shared between consecutive fingers of a row when the facing
  nets agree, with or without a contact, and also across a column that holds
  only a finger of the other row. Shared diffusion of unequal widths keeps
  Act.c from the wider gate to its width step and Gat.d from the step to the
  narrower finger, 0.43 um between 0.13 um gates with no contact.
- Metal1 minimum area is judged on a net's merged shape, bounded from below
  by the sum of its rectangles less an upper bound on every pairwise overlap.

Restrictions
------------

Each item allows less than the kit's rules. Any restriction not in this list
is a defect of the models.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Restriction
     - Reason
   * - Active sits against the inner edge of its band: N against the top of
       the N band, P against the bottom of the P band.
     - The gate contact track and the well and implant edges stay fixed, and
       a shared node of unequal widths has one straight edge.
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
       the other (an N-only finger ends at 1.22 um, a P-only finger at
       1.48 um), where the narrower finger faces it, or where only their
       corners face.
     - One linear rule per gap. It is the same restriction as the split
       column seen from the poly.
   * - A pad of a strapped run stays inside the outer gap edges of the run.
     - The gap rule to the next run then covers the whole run. Without it a
       pad pushed past a strapped neighbour's finger faced the next column at
       0.14 um (found in ``c2mos_stage``, now a case).
   * - Metal1 runs horizontally only as one trunk a net, on one of tracks 1
       to 7, and vertically only as contact-wide strips over diffusion
       contacts, gate contacts and tap ties, each strip reaching its net's
       trunk or rail. A diffusion strip holds one column of contacts. There
       is no other vertical Metal1 and no Metal2 yet.
     - Model size. Metal2 crossings are the next step of the plan
       (``todo:model:metal2``), and the C2MOS input stage is the case that
       needs them (``todo:case:width:c2mos_stage``).
   * - Every trunk is V1.a + 2 V1.c (0.21 um) tall, internal nets' trunks
       too, where M1.a would allow 0.16 um.
     - Any trunk can then take a Via1 with its enclosure, which pin access
       needs now and Metal2 crossings will need on internal nets.
   * - Overlapping rectangles of one net must have one span the other across.
     - The union then has no neck or notch that M1.a or M1.b could flag.
   * - Metal1 area uses the lower bound above, which subtracts too much where
       three rectangles of a net overlap.
     - A linear term the solver can carry. It is exact where no three
       rectangles of a net overlap, the usual case of strips on one trunk.
   * - The relaxation counts gate nets crossing each column boundary against
       the seven Metal1 tracks.
     - Holds only while every net has one trunk on Metal1 (the restriction
       above). It must be lifted when Metal2 comes.
   * - Diffusion, poly and Metal1 keep Act.b/2, Gat.b/2 and M1.b/2 from the
       cell sides, the rails are 0.27 um wide at the cell's full width, and
       every signal pin's trunk covers two Metal1/Metal2 crossings.
     - The template's rules for abutment and pin access. The proof is about
       cells in this template.
   * - One row of diffusion in each band, with no stacked rows of fingers.
     - Model size.

Restrictions removed
--------------------

The models of the first cells forced a pad on every column at 0.48 um,
forbade unequal lengths in a column, ignored gate length in the column pitch
and broke diffusion across a column of the other row. The cases in
``tests/cases/width`` show what each change does. The old widths come from the
generator at commit af8c84a run on the same schematics, the new ones from
``make cases`` on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 12 24

   * - Case
     - Change it shows
     - Old
     - New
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
     - pads off centre
     - 5
     - 5
     - 4, a listed miss

No case gets narrower from sharing diffusion across a column of the other row.
A copy of the generator with that sharing forbidden gave the same width on the
45 netlists that both copies built (the cases and the probe cells, run before
the Act.c change), so the change stands without a case
(``todo:case:shared_across_column``). The C2MOS stage misses 4 sites because
one of its X strips must cross track 3 beside a landing, which pushes that
pad inward. Its 30 orders were each routed at 4 sites by ``make proofs`` and
none routed.

How each proof is checked
-------------------------

``flatch check-proof`` runs on every record of ``make test`` (the library and
the cases) and checks each one three ways.

- The record's form: a routed order at W, an unsat relaxation at W - 1 as the
  last model there, no order routed at W - 1, every model with a SHA-256 and a
  non-zero resource count.
- The files: every model's SHA-256 against its file, and the schematic's
  against the one the record names, which must be the cell's own in the
  folder that ``--source`` gives (``cells`` or ``tests/cases/width``). The
  width must equal the drawn cell boundary in the GDS and the SIZE in the
  LEF. The routed order at W is written again from the schematic, must equal
  its file, and is solved again to sat. The two base relaxations, at W and at
  W - 1, must differ in exactly one line each, the line that fixes the width.
  Every model at W - 1 is written again from the schematic and must equal its
  file, the last relaxation must block exactly the orders routed at W - 1,
  and every unsat model there is solved again.
- For a cell of up to six devices after folding, every order is routed at
  W - 1 and at W, with no relaxation involved. The count must be zero at
  W - 1 and at least one at W.

``make proofs`` on 2026-12-22 gave these counts.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Record
     - Sites
     - Orders
     - Routed at W - 1
     - Routed at W
   * - ``fl_inv_1``
     - 3
     - 3
     - 0
     - 3
   * - ``fl_tap``
     - 2
     - 1
     - 0
     - 1
   * - ``stacked_inverter``
     - 3
     - 52
     - 0
     - 4
   * - ``unequal_inverter``
     - 3
     - 3
     - 0
     - 3
   * - ``long_gates``
     - 5
     - 2
     - 0
     - 2
   * - ``stack3_inverter``
     - 4
     - 42
     - 0
     - 14
   * - ``taper_stack``
     - 4
     - 42
     - 0
     - 10
   * - ``c2mos_stage``
     - 5
     - 30
     - 0
     - 18

The Rust tests hold the parts of this check to forged records (a wrong hash,
a zero count, a missing model, a changed schematic, a narrower relaxation with
one more line, a routed order at W with one more line, a record made from
another schematic folder, a two-site drawing under a three-site record) and the order count to a hand count of 3 orders for the
inverter and 52 for the stacked inverter.

Budget
------

A cell may spend 400 M z3 resource units on its search and drawing. The
driver counts the check alone, so the counts add up exactly. No solve starts
with less than 10,000 units left, and a run-out stops the cell with a message
that names the cell, the width and the count spent. The probes found that an
ordinary OAI21 needs 480 M with whole orders blocked one at a time, so the
cut-based search of the next step is needed before cells of that size
(``todo:model:combined``).
