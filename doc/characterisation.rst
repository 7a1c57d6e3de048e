Characterisation
================

The library's timing views come from our own ngspice runs on the netlists
that ``signoff extract`` writes from the drawn cells, with Magic's coupling
capacitances. ``flatch char`` (``src/char/``) reads the corners from the
specification's limits, writes one deck per measurement, and runs ngspice in
batch mode with one thread a run. Each worker has its own folder
``build/char/run/WORKER``, and there are as many workers as ``FLATCH_JOBS``
allows (one a core by default). Every deck includes the kit's
``cornerMOSlv.lib`` section of its corner and runs under the kit's
``.spiceinit``. ``flatch verilog`` then writes the models in ``verilog/``
from the typical Liberty.

``make`` runs both after the cells are drawn and leaves ``build/lib`` and
``build/verilog``. ``make views`` copies them to ``lib/`` and ``verilog/``,
and ``signoff``'s ``rebuilt`` check holds the committed files to the built
ones. ``signoff``'s ``logic``, ``liberty`` and ``arcs`` checks simulate the
same extracted netlists again.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
     - Kit Liberty compared
   * - tt
     - ``mos_tt``
     - 1.2 V
     - 25 C
     - ``sg13g2_stdcell_typ_1p20V_25C.lib``
   * - ss
     - ``mos_ss``
     - 1.08 V
     - 125 C
     - ``sg13g2_stdcell_slow_1p08V_125C.lib``

Grid
----

Every delay, slew and energy table has five input slews by five loads.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - Input slew, 20% to 80% (ns)
     - 0.01, 0.03, 0.07, 0.15, 0.35
   * - Load (pF)
     - 0.001, 0.003, 0.008, 0.018, 0.04

The grid spans the nets of the FIFO block rather than the kit's wide range
(18 ps to 2.5 ns and 1 to 300 fF), so that the 25 points fall where our cells
work. The FIFO is not placed yet, so the loads are estimated from pin
capacitances and a wire allowance:

* The smallest nets are one pin beside its driver, such as a latch's D input
  (3.3 fF) or the input of ``fl_buf_2``, so the grid starts below them at
  1 fF.
* A data latch's Q drives the next latch's D and, in the logic stage, an
  ``fl_xnor2_1`` input (6.5 to 7.5 fF), which puts the middle point at 8 fF
  and the next at 18 fF with wire.
* The largest net is a stage's enable, with five EN pins of ``fl_dlhq_1``
  (4.7 fF each with EN rising and D low; EN falling and D high draw more, so
  more than 23.5 fF in all) and the wire over five cells. The last point,
  40 fF, leaves less than 16.5 fF for that wire, which is not known until the
  block is routed.

The EN and D capacitances of ``fl_dlhq_1`` come from a probe run on its
extracted netlist at tt (charge over swing with 70 ps slews, D with the latch
closed). The EN figure is the smallest case, and the latch's own Liberty will
take the larger. The latch is not characterised yet, and its Liberty will also
replace the D figure. The ``fl_xnor2_1`` capacitances are from the report
below.

The slews run from 10 ps, a strong driver into one pin, to 350 ps. The
slowest edge the FIFO sees is the controller's output into ``fl_buf_2``.
In the report, ``fl_xnor2_1``'s slowest slew at the middle load is 249 ps at
ss (B to Y, falling output), and 350 ps covers it.

Each run drives the input with a straight ramp whose full swing takes the
slew over 0.6, which is also the driver waveform that the Liberty states.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Method
   * - Delay and slew
     - One run a grid point and side state, with two copies of the cell.
       Each copy has its own input, load and supply, and starts from its own
       operating point. One copy's input rises at 0.1 ns and the other's
       falls, and the run lasts for the ramp plus 3 ns. Delay is 50% to 50%
       and slew is 20% to 80% of the output. Each output must end within 10%
       of its rail, or the cell fails.
   * - Side states
     - Every state of the other inputs that lets an input through gets its
       own arc with a ``when``. An input with more than one such state also
       gets an arc with no ``when`` that holds, at each grid point, the
       slowest delay and the largest slew of its states.
   * - Pin capacitance
     - Charge drawn from the input's source from the start of the ramp to the
       end of the run at the middle point of the grid, over the swing.
       ``rise_capacitance`` and ``fall_capacitance`` take the largest of the
       side states, and ``capacitance`` the larger of the two.
   * - Leakage
     - One operating point for every input state. The power is what the
       supply and the high inputs' sources deliver. ``cell_leakage_power``
       is the worst state.
   * - Energy
     - For each arc of one side state (a one-input cell's only arc, or an arc
       with a ``when``), from the same runs: the copy's supply charge from the
       start of the ramp to the end of the run, less its settled current
       times that window, times the supply, less the load's C V^2 when the
       output rises.

A run that prints an error, exits with a failure, leaves a measure out,
prints one that is not a number, or measures over a window that ngspice cut
short fails its cell, and the message names the deck and its log.

The first version ran the falling input as a second edge in the same copy.
There the stack nodes of ``fl_xnor2_1`` start where the first edge left them,
since they relax only by leakage, and the falling input read fast by up to
7.4% (the design review, section Characterisation). The arc without a
``when`` then held the wrong side state at some points. Each edge now has a
copy of its own, at the same run count.

Run counts
----------

The runs of a cell at one corner are 25 for every side state of every input
and one for every input state. The limit of each cell is stated beside its
function in ``src/char/cells.rs``, and a count above it fails the build
before any run starts.

.. list-table::
   :header-rows: 1

   * - Cell
     - Side states
     - Input states
     - Runs a corner (limit)
   * - ``fl_inv_1``
     - 1
     - 2
     - 27
   * - ``fl_xnor2_1``
     - 4
     - 4
     - 104
   * - ``fl_dly4_1``
     - 1
     - 2
     - 27

The three cells take 316 runs for both corners. The run behind
``reports/characterisation.md`` took 41 s on 8 workers, under the budget of
2 minutes. ``make char-report`` is the benchmark, and the report gives its
run count and time beside the budget.

Views
-----

``lib/flatch_tt.lib`` and ``lib/flatch_ss.lib`` use ns, pF, V, uA and pW,
with 50% delay thresholds, 20% and 80% slew thresholds and
``slew_derate_from_library`` of 1. Each cell's area is its LEF outline.
``fl_tap`` is written with its area and no pins, marked ``dont_use`` and
``dont_touch``. ``fl_dlhq_1`` is left out until its setup, hold and pulse
width are measured, and stands in ``signoff/pending`` for ``liberty`` and
``arcs``.

Each model in ``verilog/`` keeps the cell's function as a primitive. A
combinational cell's model has a ``specify`` block whose rise and fall delays
are the typical Liberty's entries at 0.07 ns and 8 fF for the input's arc with
no ``when``.

Tests
-----

``make test`` runs ``tests/char.rs`` and the unit tests in ``src/char/``.
They cover:

* the picks of the slowest side state, the largest slew and the worst
  leakage state, each with unequal values in both orders;
* a missing output, a garbled measure and an ngspice error, each of which
  must fail the cell and name the deck, and a window that ngspice cut short;
* a run count at its limit, which passes, and one past it, which fails
  before any run starts;
* each measure of a run mapped to its table entry, energy included, against
  figures that the test derives from the definitions above, for an inverting
  and a non-inverting cell;
* one falling input of ``fl_xnor2_1`` against a deck with that edge alone,
  within 1%.

Two figures that ``signoff`` does not simulate again are checked a second
way:

* The run count of each cell against the product of its grid, side states
  and input states, written out in the test.
* Each ``specify`` delay against the Liberty table it came from, read by
  interpolation at the grid's middle point, which also tells rise from fall.

An inverter is characterised end to end from ``tests/cases/char`` at both
corners, and its Liberty is read back.

Against the kit
---------------

``make char-report`` repeats the characterisation and writes
``reports/characterisation.md``, with each central cell's figures at the
middle point beside the kit's cell at the same slew and load. In the run of
2026-12-24 01:15 UTC:

* ``fl_inv_1`` is within 9% of ``sg13g2_inv_1`` in delay at both corners, and
  its input capacitance is 1.44 to 1.49 times the kit's.
* ``fl_xnor2_1`` matches ``sg13g2_xnor2_1`` in rise delay from A (1.03 to
  1.05) but is slower on a falling output (1.36 to 2.10) and has slews of 1.4
  to 2.5 times the kit's. Its output is driven straight from the series
  stacks, which the controller study sized for equal loop events.
* ``fl_dly4_1`` takes 0.58 to 0.66 of ``sg13g2_dlygate4sd3_1``'s delay, since
  it is sized to match our latch-plus-logic path and not the kit's gate. Its
  input capacitance is about three times the kit's.

Known differences
-----------------

``signoff``'s ``arcs`` check finds ``fl_xnor2_1``'s A capacitance at 5.54 to
5.63 fF at tt, where our Liberty gives 6.52 fF. The check passes, as it
allows a factor of 1.35. We take the larger of A's two side states (B low,
6.52 fF), and with B high the charge over swing is 5.54 fF, which is the
state that ``signoff`` reports. The window's length is not the cause. In a
probe of the tt decks at the middle point, ending the window at 0.4 ns instead
of 3.2 ns moved the charge by 1.1% with B low and 0.3% with B high.

ngspice runs have no time-out. A time limit would make the verdict depend
on the machine's load, and a hung run stops ``make`` where it can be seen.
