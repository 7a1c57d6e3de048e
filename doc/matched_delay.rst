Matched delay
=============

A MOUSETRAP stage carries its request through the request latch and
``fl_dly4_1``, and its data through the data latches and the stage's logic.
Both request edges carry data, so the delay cell must stay slower than the
latch-plus-logic path at both edges and at both corners, but by as little as
the bundling margin allows. The controller ``fl_xnor2_1`` closes and opens
the latches through four loop events, and a spread between those events
comes straight out of the margin. We size the three circuits on the
schematic before layout, in the order controller, latch, delay cell, because
the delay cell matches the other two.

Each study is an ngspice deck in ``benches/`` and a sweep in
``benches/study.py``:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Study
     - Deck
     - Sweep
   * - Controller
     - ``controller.sp``
     - ``study.py sweep controller``
   * - Latch
     - ``latch.sp``, ``latch_hold.sp``
     - ``study.py sweep latch``
   * - Matched delay
     - ``dly4.sp``
     - ``study.py sweep delay``

``make studies`` extracts the kit's cells with ``signoff extract`` and runs
the three sweeps. ``make study-point``, which ``make test`` runs, simulates
the committed schematics at both corners with the kit's cells beside them and
makes the two second checks below.

Bench conditions
----------------

- Corners are read from the specification: tt (``mos_tt``, 1.20 V, 25 C) and
  ss (``mos_ss``, 1.08 V, 125 C). The wcs resistance and capacitance of the
  ss corner apply to extracted netlists only, so the schematic studies leave
  them out.
- Every input is driven by a schematic ``fl_inv_1`` from a 20 ps ramp, so
  each cell sees the slew of a gate and its own input capacitance loads its
  driver. Delays are 50% to 50% at the cell's pins.
- The load is the input of ``fl_buf_2`` plus 1 fF of wire. ``fl_buf_2`` is
  not drawn yet, so the kit's ``sg13g2_buf_2`` schematic stands for its
  input. The controller deck measures the charge that the load takes while
  the output rises, which gives 4.29 fF at tt and 4.13 fF at ss (the kit's
  typical Liberty gives the buffer's pin 2.62 fF).
- Each deck runs with a maximum step of 5 ps. Every ngspice run has one
  thread and each worker has its own folder under ``build/study/run``.
- The controller and latch devices stay in one finger, short of their band
  (N 0.77 um, P 1.43 um). The inverters of ``fl_dly4_1`` fold into two
  fingers, as its section explains.

Controller
----------

``fl_xnor2_1`` inverts A and B locally and has one pull-down and one
pull-up branch for each loop event. A is ``done_N`` and B is
``done_N+1``, and in the loop they switch in the order A, B, A, B.

.. list-table::
   :header-rows: 1
   :widths: 24 26 20 30

   * - Loop event
     - Side state, output
     - Devices
     - Path
   * - ``xnor_a_rise``
     - B low, Y falls
     - MN2, MN3
     - one stage (A)
   * - ``xnor_b_rise``
     - A high, Y rises
     - MP3, MP4
     - two stages (B_N, A_N static)
   * - ``xnor_a_fall``
     - B high, Y falls
     - MN4, MN5
     - two stages (A_N)
   * - ``xnor_b_fall``
     - A low, Y rises
     - MP2, MP5
     - one stage (B)

The two pull-up branches are separate series pairs (MP2 with MP5 and MP3
with MP4) where an AOI22 joins the two parallel pairs at one node. The
function is the same because A_N and B_N are the true complements of A and
B. Each branch then has two devices of one width, and the generator draws
the cell at 8 sites. With per-event sizes the joined form was drawn at 12
sites in one probe run and passed over every width up to 14 sites in
another. The one-stage events get narrow devices and the
two-stage events wide ones, and the input inverters set how late A_N and B_N
arrive.

The sweep varies the six knobs below, 1,920 sizings at both corners, and
keeps the sizing with the least spread at the worse corner. Widths stop
short of the band edges (0.77 um N, 1.43 um P), because a device as wide as
its band has one place in it and the search then drew the controller at 11
sites instead of 8.

.. list-table::
   :header-rows: 1
   :widths: 22 26 32 20

   * - Knob
     - Devices
     - Swept (nm)
     - Chosen (nm)
   * - ``event_a_rise``
     - MN2, MN3
     - 300, 370
     - 370
   * - ``event_b_rise``
     - MP3, MP4
     - 1120, 1200, 1280
     - 1280
   * - ``event_a_fall``
     - MN4, MN5
     - 550 to 740
     - 550
   * - ``event_b_fall``
     - MP2, MP5
     - 560, 740, 900, 1120
     - 740
   * - ``inverter_a``
     - MN0, MP0 (P 1.5 times N)
     - 550, 640, 700, 740
     - 740
   * - ``inverter_b``
     - MN1, MP1 (P 1.5 times N)
     - 550, 640, 700, 740
     - 740

.. list-table:: Chosen sizing, ``make studies`` of 2026-12-23, 09:49 UTC (3,840 runs)
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - ``xnor_a_rise`` (ps)
     - 78.7
     - 132.3
   * - ``xnor_b_rise`` (ps)
     - 84.7
     - 133.3
   * - ``xnor_a_fall`` (ps)
     - 83.5
     - 134.5
   * - ``xnor_b_fall`` (ps)
     - 84.4
     - 132.1
   * - ``xnor_skew_pct``
     - 7.2
     - 1.7

With these drivers the spread is within 15% at both corners. Driven by the
request latches, as A and B are in the chain, the same sizing fails the
specification's 15% at tt and ss, because ``xnor_a_rise`` slows most on the
latch's rising Q. The 5% aim is met at ss and missed at tt by 2.2 points. The
one-stage event ``xnor_a_rise`` is still the fastest at tt, and its devices
are already 0.37 um; the sweep's 0.30 um point came out worse at ss. The
sizing that minimises the tt spread alone is not the one chosen, because the
one-stage and two-stage events scale differently from tt to ss. The events
are slower than the kit's (59 to 84 ps at tt in the same bench), the price of
weak one-stage branches.

Latch
-----

``fl_dlhq_1`` is a C2MOS latch. The input stage (MN1, MN2, MP1, MP2) drives
the storage node X while EN is high, a clocked keeper of four 0.42 um
devices (MN3, MN4, MP3, MP4) feeds Q back onto X while EN is low, the output
inverter (MN5, MP5) drives Q, and an inverter makes EN_N. D to Q passes two
stages, against four in ``sg13g2_dlhq_1``, whose D input and Q output are
buffered. The deck simulates both latches, each from its own drivers into
its own load, with the kit's latch as ``signoff extract`` gives it.

The sweep varies the five knobs below (324 sizings) and keeps the least total
device width among the sizings at or under 0.6 of the kit's D to Q at both
corners and both edges. The candidates are then checked for hold in that
order, and the first with a positive hold slack at both corners is chosen.

- Hold is bisected for both D edges at once in ``latch_hold.sp``, ten steps
  from a bracket of -300 to 300 ps. A D edge passes when Q moves by less
  than 10% of the supply after EN falls. The hold is the time from EN
  falling to the D edge, at the pins, at the passing end of the bracket.
- The hold slack is the smaller EN to Q less the larger hold. It is the
  room left when two latches follow each other with no logic and equal
  controller events.

.. list-table::
   :header-rows: 1
   :widths: 22 26 32 20

   * - Knob
     - Devices
     - Swept (nm)
     - Chosen (nm)
   * - ``input_n``
     - MN1, MN2
     - 640, 700, 740
     - 700
   * - ``input_p``
     - MP1, MP2
     - 1120, 1200, 1280
     - 1280
   * - ``output_n``
     - MN5
     - 640, 700, 740
     - 740
   * - ``output_p``
     - MP5
     - 640, 740, 840, 1120
     - 640
   * - ``en_inverter``
     - MN0, MP0 (P 1.5 times N)
     - 370, 420, 550
     - 550

.. list-table:: Chosen sizing, ``make studies`` of 2026-12-23, 09:49 UTC (672 runs)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (ps)
     - ``fl_dlhq_1`` tt
     - ``fl_dlhq_1`` ss
     - ``sg13g2_dlhq_1`` tt
     - ``sg13g2_dlhq_1`` ss
   * - D to Q, Q rising
     - 112.4
     - 179.5
     - 187.5
     - 300.5
   * - D to Q, Q falling
     - 94.9
     - 149.9
     - 159.1
     - 257.1
   * - EN to Q, Q rising
     - 93.3
     - 148.9
     -
     -
   * - EN to Q, Q falling
     - 111.4
     - 176.7
     -
     -
   * - Hold, D rising
     - -66.4
     - -108.8
     -
     -
   * - Hold, D falling
     - -35.7
     - -56.2
     -
     -
   * - Hold slack
     - 129.0
     - 205.1
     -
     -

D to Q is 0.599 of the kit's at tt and 0.597 at ss, on the worse edge (Q
rising at both corners), so the aim of 0.6 is met at both corners by
a small margin. Both holds are negative, so D may still change a little
before EN falls without reaching Q, and the hold slack is positive at both
corners.

A first sweep allowed the full band (0.77 um N, 1.43 um P) and chose 0.77,
1.43 and 0.77 um with a 0.30 um EN inverter, 0.596 of the kit's at tt. The
generator passed over 8 to 12 sites for that latch in a probe run, routed 13
and left 12 undecided, where the chosen latch is decided at 9. That netlist
is kept as the scale case ``latch_full_band``.

Delay cell
----------

``fl_dly4_1`` repeats the stage structure of the path it stands for. The
request passes the request latch and then an inverter, a two-high stack, an
inverter and a two-high stack, all of the kit's low-voltage devices at the
minimum length on the core rails. The data passes the data latch and two
levels of ``fl_xnor2_1`` with B tied high, each of which is the input
inverter on A followed by the two-high branch on A_N. Both kinds of path
therefore slow down alike from tt to ss.

``dly4.sp`` builds one stage of the pipeline. The request latch drives
``fl_dly4_1`` and, as ``done_N`` does in the pipeline, input A of its own
controller and input B of the previous stage's controller. The data latch
drives the two logic levels. Each path ends at the D input of the next
stage's latch, and the request and one data bit come from identical drivers.
Each edge is launched twice:

- by D, with both latches transparent;
- by EN rising, after D has changed with both latches closed, as after a
  stall. EN comes through the kit's ``sg13g2_buf_2`` schematic, which stands
  for ``fl_buf_2``.

For each request edge and each launch the ratio is the request's time to the
next D over the slower of the two data edges (``ratio_rise``,
``ratio_fall`` for the launch by D, ``ratio_en_rise``, ``ratio_en_fall``
for the launch by EN). B is tied to VDD on the schematic, where the block
will use ``fl_tie`` HI. The same request path with ``sg13g2_dlygate4sd3_1``
in place of ``fl_dly4_1`` runs in the same deck for comparison.

The sweep varies the widths of the two inverters and of the eight stack
devices (144 sizings, 288 runs) and keeps the sizing whose worst ratio over
both launches, both edges and both corners lies nearest the middle of the
aim, 1.10 to 1.25. With every device in one finger the ratios of the launch
by D did not come below 1.25, so the inverters may fold into two fingers. The
chosen N inverters (1.10 um) fold into two fingers of 0.55 um.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Knob
     - Devices
     - Swept (nm)
     - Chosen (nm)
   * - ``inverter_n``
     - MN0, MN3
     - 740, 900, 1100, 1480
     - 1100
   * - ``inverter_p``
     - MP0, MP3
     - 740, 900, 1120, 1500
     - 740
   * - ``stack_n``
     - MN1, MN2, MN4, MN5
     - 370, 450, 550
     - 550
   * - ``stack_p``
     - MP1, MP2, MP4, MP5
     - 900, 1120, 1280
     - 900

.. list-table:: Chosen sizing, ``make studies`` of 2026-12-23, 09:49 UTC (288 runs), and ``make study-point``
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (ps)
     - tt
     - ss
     - ss less tt
   * - Request, launched by D, rising
     - 373.1
     - 582.7
     - 209.6
   * - Request, launched by D, falling
     - 361.4
     - 570.9
     - 209.5
   * - Data, launched by D, rising
     - 301.1
     - 475.3
     - 174.2
   * - Data, launched by D, falling
     - 283.0
     - 453.3
     - 170.2
   * - Request, launched by EN, rising
     - 347.1
     - 541.2
     - 194.0
   * - Request, launched by EN, falling
     - 378.7
     - 598.9
     - 220.1
   * - Data, launched by EN, rising
     - 286.9
     - 451.4
     - 164.5
   * - Data, launched by EN, falling
     - 304.9
     - 488.6
     - 183.7
   * - ``fl_dly4_1``, rising
     - 213.0
     - 332.2
     - 119.2
   * - ``fl_dly4_1``, falling
     - 239.3
     - 378.6
     - 139.3
   * - ``sg13g2_dlygate4sd3_1``, rising
     - 418.5
     - 665.3
     - 246.8
   * - ``sg13g2_dlygate4sd3_1``, falling
     - 397.5
     - 643.2
     - 245.7

.. list-table:: Ratios of the same runs
   :header-rows: 1
   :widths: 40 20 20 20

   * - Ratio
     - tt
     - ss
     - ss less tt
   * - ``ratio_rise``
     - 1.239
     - 1.226
     - -0.013
   * - ``ratio_fall``
     - 1.200
     - 1.201
     - +0.001
   * - ``ratio_en_rise``
     - 1.138
     - 1.108
     - -0.031
   * - ``ratio_en_fall``
     - 1.242
     - 1.226
     - -0.016
   * - ``sg13g2_dlygate4sd3_1`` in place, rising
     - 1.901
     - 1.908
     - +0.007
   * - ``sg13g2_dlygate4sd3_1`` in place, falling
     - 1.714
     - 1.747
     - +0.032

The eight ratios lie between 1.108 and 1.242, inside the aim and inside the
specification's 1.05 to 1.35 at both corners. From tt to ss they move by
0.031 at most, and the lowest of them, the rising request launched by EN, is
the one that moves most. It is the lowest because the request then leaves its
latch on the latch's faster edge (EN to Q 93 ps with Q rising against 111 ps
with Q falling, in the latch bench), while the ratio divides by the slower
data edge, which is the falling one. The kit's delay cell, whose stages use 0.5 um channels, would give
a request path of 1.71 to 1.91 times the data path.

Second checks
-------------

``make study-point`` makes three checks of figures that ``signoff`` does not
simulate again.

- The controller bench measures the kit's ``sg13g2_xnor2_1`` (extracted)
  into the study's load, which gives the load's charge, and then into a
  capacitor of that value. Each loop event into the capacitor is compared
  with the kit's Liberty arc of the same side state (``when``), interpolated
  at the slew measured at the pin (20% to 80%) and at that capacitance.
  Every event must agree within 10%, and both one-stage events must come out
  faster than both two-stage events, so a factor of 2 or a swap between a
  one-stage and a two-stage event fails. The largest difference is 9.4%
  (``xnor_b_rise`` at ss, 140.3 ps against 128.2 ps).
- The kit's two one-stage arcs agree within 0.3%, so the Liberty check
  cannot tell them apart. Each event's own devices of ``fl_xnor2_1`` are
  therefore widened by 1.5 at tt, and that event must gain more than any
  other, which catches a measure tied to the wrong event of the same kind.
  Each widening gains its own event 5 to 20 ps and no other event gains more
  than 0.6 ps.
- One latch run at tt is repeated with a 1 ps maximum step, and each D to Q
  edge must agree with the 5 ps run within 1 ps. It gives 112.3 and 95.0 ps
  against 112.4 and 94.9 ps.

The figures of these checks are those of ``make study-point`` in the section
"Central circuits on the schematic" of ``reports/cells.md``, which names its
run.

The point run also fails when a schematic figure misses the specification's
limit (``xnor_skew_pct`` at most 15, and each ratio of both launches from
1.05 to 1.35) or when the hold slack is not positive. The figures of this
note are schematic figures. The specification's rows are judged by
``signoff`` on the extracted chain of ``benches/mousetrap.sp``, which is not
written yet (row ``todo:bench:mousetrap``).
