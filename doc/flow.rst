Logic flow
==========

The control logic (``kasro_ctrl``) is taken from its RTL to a routed block on ASAP7 by the
stock OpenROAD flow scripts at ``$FLOW_HOME``, platform ``asap7``. The design's own part of the
flow is in ``flow/``: ``config.mk`` sets up the design for the flow, ``constraint.sdc`` holds
its timing constraints, and ``sta.tcl`` times the routed block. Nothing in the flow tree is
changed. The ``flow`` command bench (``kasro/benches/flow.py``) runs the flow and prints the
figures of the rows ``logic_setup``, ``logic_hold`` and ``logic_route``.

Running it
----------

You run the bench with::

    taskset -c N python3 -m kasro.bench flow

or as sign-off runs it, with ``make flow``. It takes no corner, because it times the logic at
the libraries' own corners. The run folder is ``build/runs/flow/all`` (or ``$SIGNOFF_DIR``).
The flow's ``WORK_HOME`` is ``orfs/`` inside it and the timing reports go to ``sta/``. Both are
emptied at the start of each run, so no result of an earlier run can be read by mistake.

The bench runs these steps, printing each flow step as it ends:

1. ``make route`` in the flow, on one thread: synthesis in Yosys (SystemVerilog read by
   ``read_slang``), floorplan, placement, clock tree, global and detailed routing.
2. It reads the detailed router's log and DRC report, and the antenna check that follows it.
3. ``flow/sta.tcl`` in OpenROAD loads the routed block with the kit's slow and fast
   libraries, reads ``flow/constraint.sdc``, extracts the routed wires with OpenRCX and the
   kit's rules, and writes the setup and hold reports of each corner.
4. It checks that every name in the constraints matched something in the block and that
   ``check_setup`` found nothing unconstrained, reads the worst slack of every path group at
   each corner, and prints the figures.

A missing ``FLOW_HOME``, ``make``, ``yosys`` or ``openroad``, a flow step that fails, a missing
report and a line that can't be read each end the bench with one line naming it and exit code
1. Constraints that name a pin missing from the block, or leave any path unchecked, do too,
because a slack read under them would not cover the whole block.

.. list-table:: Figures
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``setup_slack_ns``
     - Worst setup slack of the two corners, over every path group (register to register,
       ports, the bounded crossings, and recovery)
   * - ``hold_slack_ns``
     - Worst hold slack of the two corners, removal included
   * - ``setup_slack_slow_ns`` and so on
     - The same at each corner
   * - ``drc_violations``
     - Violations left by the detailed router, the same count in its log and its DRC report
   * - ``antenna_violations``
     - Nets that break the antenna rule after routing
   * - ``route_violations``
     - The sum of the two above
   * - ``cpu_minutes``
     - CPU time of the whole bench, the flow's tools included

The corners are the kit's libraries, not the analog corners of the limits file.

.. list-table:: Library corners
   :header-rows: 1

   * - Corner
     - Libraries
     - Supply
     - Temperature
   * - ``slow``
     - SS, RVT
     - 0.63 V
     - 100 °C
   * - ``fast``
     - FF, RVT
     - 0.77 V
     - 25 °C

The flow settings
-----------------

The flow synthesises at the slow corner (``CORNER = WC``, since the platform's default is the
fast one) and then times and repairs at both (``CORNERS = slow fast``). Repair aims for 20 ps of
setup and hold slack, so that the hold found after routing and extraction stays positive. The
floorplan is square at 60 % utilisation with a 1 µm margin.

Global routing finds the pin access points, and detailed routing reuses them
(``-no_pin_access``) with no repair between the two (``SKIP_INCREMENTAL_REPAIR``). The access
search takes about 1.8 CPU-minutes on this block, and the stock detailed route would run it a
second time.

The sign-off timing in ``sta.tcl`` takes its libraries from the platform's own slow and fast
lists, not from ``CORNERS``, so a slip in the corner settings of ``config.mk`` can't hide a
corner from the figures.

Constraints
-----------

The SDC is in ps and fF, the units of the ASAP7 libraries.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Constraint
     - Value
     - Reason
   * - ``clk``
     - 4000 ps
     - The 250 MHz reference
   * - ``fb_clk``
     - 2200 ps
     - 250 MHz in lock, but the band search runs the ring in any band. Band 0 divided by 24
       reaches 443 MHz at ff_cold (10.64 GHz in the ring note, section Results), so the Gray
       counter must count at 455 MHz.
   * - Clock uncertainty
     - 50 ps setup, 20 ps hold
     - Jitter and duty of the squared reference
   * - Input and output delay
     - 1200 ps (30 % of ``clk``) on every port but the clocks
     - Leaves 40 % of the period for the combinational read of ``reg_rdata``
   * - Drive and load
     - ``BUFx2_ASAP7_75t_R`` on inputs, 4 fF on outputs
     - A small driver and the gates of the analog blocks
   * - Derate
     - 1.05 late, 0.95 early
     - The 5 % derate of the specification on late paths, and the same on early paths so
       that hold is judged as pessimistically as setup

The port delays count from the clock at its port, before the tree. The tree's insertion delay
(130 to 160 ps at the slow corner) moves each port path by that much, far inside the slack.

Two crossings are bounded rather than timed as synchronous paths, each at the capture
register of its synchroniser:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Crossing
     - Constraint
   * - Gray count into ``gray_meta`` (``fb_clk`` to ``clk``)
     - ``set_max_delay 2200 -ignore_clock_latency`` and no hold check. One bit moves per
       ``fb_clk`` edge, so a bound of one ``fb_clk`` period on each bit keeps the skew of the
       bus under one count. The bound is set on the ``D`` pins of ``gray_meta`` because
       synthesis merges the top Gray bit with the top binary bit, and a bound from
       ``fb_gray`` would miss it.
   * - ``reset_n`` into ``fb_reset_sync`` (``clk`` to ``fb_clk``)
     - The same bound on the ``RESETN`` pins, no removal check. The reset is asserted at once
       and released through the two stages on ``fb_clk``.

``beat`` and ``rst_n`` also enter synchronisers, but they keep the normal input delay, which
they meet with a wide margin, so no exception is needed for them.

Results
-------

These figures come from ``signoff sim signoff/kasro.toml flow`` on commit aea35da, run on one
core, and the run of commit fd76e14 gave the same figures. They are taken from the routed
layout, extracted by OpenRCX and timed in OpenSTA at both library corners with the derate. All
three rows are met.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Worst
   * - Setup slack (ns)
     - 1.1407
     - 1.3672
     - 1.1407
   * - Hold slack (ns)
     - 0.0630
     - 0.0176
     - 0.0176
   * - DRC violations after detailed routing
     -
     -
     - 0
   * - Antenna violations
     -
     -
     - 0

The worst setup path runs from ``reg_addr`` to ``reg_rdata`` through the register read, which
has 40 % of the period to itself. The worst hold path is a register that feeds itself
(``search.phase[0]``) at the fast corner. The worst recovery slack (1.99 ns) and the bounded
crossings (2.03 ns) are far from binding.

Synthesis gives 1,663 cells, 244 of them flip-flops. The die is 21.3 µm square, and the placed
cells fill 67 % of the core. Repair after the clock tree added 33 hold buffers, all to reach
the 20 ps margin, because the worst hold slack before repair was already positive. Detailed
routing left 401, 18, 13 and 0 violations after its four passes.

Without the derate the same layout has 1.1602 ns of setup slack and 0.0215 ns of hold slack
(OpenSTA by hand), so the derate costs 20 ps of setup and 4 ps of hold.

The bench took 11.78 CPU-minutes on one core, about twice the 6 minutes aimed at (12.95 at
commit fd76e14, with the machine more heavily loaded). The flow steps took 11.21 of them: 7.5
in detailed routing (passes of 2.3, 3.2, 1.5 and 0.3 minutes), 1.4 in the pin access search of
global routing, and 5 to 20 s in each other step, most of it reading the libraries of both
corners. The rest went to the timing script (about 0.2 minutes) and the make runs around the
steps.

Planted fault
-------------

``tests/faults/flow_slip.patch`` drops a zero from ``fb_clk``'s period in the constraints
(220 ps in place of 2200 ps), a slip of the kind that the ps units of the kit invite. With it
applied to a copy of commit aea35da, ``signoff sim`` printed a setup slack of -0.4577 ns at the
slow corner and -0.1172 ns at the fast one, so ``setup_slack_ns`` was -0.4577 and
``logic_setup`` was missed. The Gray counter's increment can't finish in 220 ps. Hold
(0.0078 ns) and routing (0 violations) still passed. That run took 12.94 CPU-minutes, and the
same run on commit b927754 gave the same figures.

Flow history
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first whole run took 16.6 CPU-minutes, against the 6 aimed at
     - Pin access ran twice (1.9 and 2.0 minutes), once in global and once in detailed
       routing, and detailed routing made two full passes of about 3.5 minutes each over
       about 2,100 instances
     - Detailed routing reuses the access points of global routing. The run still takes
       about 12 CPU-minutes (see Results).
   * - A lower density (35 % utilisation, density 0.5) and a library cut to about 20 cells
       did not shorten routing, nor did routing on M2 to M5 only with placement that is
       neither timing nor routability driven
     - The first pass still took 2.2 to 3.7 minutes, and the second about 3 minutes, so
       their time does not follow the density or the layers
     - None was kept.
   * - A misspelt pin pattern in a crossing exception was dropped with only a warning, and the
       crossing was then timed as a synchronous path with 38 ps of slack
     - OpenSTA warns of a name that matches nothing (STA-0363, STA-0473) and goes on
     - The bench fails on any such warning in its timing log
   * - The first timing script wrote empty reports and the bench would have read no slack
     - This OpenSTA has no ``-corner`` on ``report_worst_slack``, and the error was lost
       inside ``with_output_to_variable``
     - Each corner is reported with ``report_checks -scenes`` into a file, and the reader
       fails on a report with no slack table
