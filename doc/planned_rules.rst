Rules for parts not built yet
=============================

The FIFO block, the matched-delay chain and ``fl_dlclkp_1`` are not built yet.
The second review of the plan found three cases in them that hold, and each
part must keep the rule below when it is built. Until then every case stands
as its own row in ``signoff/pending``.

Stage enables and req_out
-------------------------

The request latch of a stage must not open ahead of its data latches, and the
request must leave the FIFO after its data.

- Every latch of a stage, request latch included, takes its enable from the
  same ``fl_buf_2`` output net. This holds in the netlist that
  ``flatch fifo`` writes and in the chain of ``benches/mousetrap.sp``. The
  buffer then drives five EN pins.
- The buffer delay is now part of every controller loop. This gives up the
  unbuffered control of the lecture slides "MOUSETRAP: A New Asynchronous
  Pipeline" (section "Timing Issues: Handling Wide Datapaths"). That scheme
  keeps the buffer off the critical path but assumes that every receiver of a
  request has the same buffer delay, and the FIFO's receiver has none. The
  bench takes EN at the latch pins, after ``fl_buf_2``, in every figure that
  times it (``cycle_rise_ps``, ``cycle_fall_ps``, ``margin_ps`` and the
  ratios).
- The ratios are also timed from EN rising. Stage N-1 is closed with the
  token waiting at its inputs, and its EN rises. For each request edge the
  bench divides the time to the request at stage N's D (request latch and
  ``fl_dly4_1``) by the time to the slowest data bit there (data latch and
  logic). It prints these values under ``ratio_rise`` and
  ``ratio_fall`` beside the D to Q values, so the specification's rows judge
  both.
- ``req_out`` passes a matched delay, so that it follows ``data_out`` at
  both edges after a stall. The right environment of ``tests/fifo/tb_fifo.v``
  samples ``data_out`` on each ``req_out`` edge, so a request that leads its
  data fails as a repeated token.

Pending row ``todo:case:request_latch_enable``.

Freeze input run
----------------

``run`` is the one FIFO input that is not bundled with ``req_in``. The clock
gate follows it whenever stage 1 holds a token (CLK low), and nothing relates
it to the self-timed CLK edge. A change of ``run`` is therefore allowed only in
two windows:

- While reset is asserted. ``run`` must settle at least the clock gate's GATE
  setup time before reset is released, because the release raises CLK.
- While stage 1 is empty (its XNOR output high) and the sender withholds
  ``req_in`` until ``run`` has settled.

The Verilog model never produces the runt, so Icarus cannot show it. ``tests/fifo/tb_fifo.v`` therefore checks its own stimulus and fails on
any change of ``run`` outside these windows. Its freeze cases change ``run``
inside them.

Pending row ``todo:case:run_change``.

Clock gate constraints
----------------------

``fl_dlclkp_1`` is transparent while CLK is low and captures GATE when CLK
rises, so its constraints are taken at CLK rising.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Item
     - ``fl_dlclkp_1``
     - ``fl_dlhq_1``, ``fl_c2mos_1``
   * - Characterised
     - GATE against CLK rising, both GATE edges in one deck
     - D against EN falling
   * - Liberty constraints
     - ``setup_rising``, ``hold_rising`` on GATE, related to CLK
     - ``setup_falling``, ``hold_falling`` on D, related to EN
   * - Pulse width
     - minimum low pulse on CLK (the ``fall_constraint`` of
       ``min_pulse_width``)
     - minimum pulse width on EN
   * - Cell attribute
     - ``clock_gating_integrated_cell : "latch_posedge"``
     - none

The grid and bisection are those of the other latch cells, so the run count of
about 280 a corner is unchanged. The kit's ``sg13g2_lgcp_1`` uses the same
constraint edges. The Verilog model checks GATE against ``posedge CLK`` with
the Liberty values. The ``liberty`` and ``arcs`` checks of ``signoff`` hold
the cell once it is characterised, since ``arcs`` runs each constraint and
30% short of it.

Pending row ``todo:case:clock_gate_edge``.
