Control logic
=============

The control logic (``kasro_ctrl``) starts the synthesiser by itself once you set ``en``. It
runs on the reference clock ``clk`` at 250 MHz, lets the bias settle, picks one of the 32 ring
bands by counting the feedback clock, checks that the band can reach the target with room to
spare, hands over to the frequency detector and the RCPD, and trims the RCPD's complementary
tail for the least ripple on the filter. It then watches the lock and can start again by itself
after a loss of lock.

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Module
     - Function
   * - ``kasro_ctrl``
     - Top level, reset synchroniser, band and trim overrides, registered ``band`` and ``trim``
   * - ``kasro_seq``
     - Start-up sequencer, acquisition time-out, status flags
   * - ``kasro_band``
     - Binary band search, reach check at ``vlo`` and ``vhi``
   * - ``kasro_cal``
     - Ripple calibration with the quantizer's successive approximation
   * - ``kasro_lock``
     - Lock and loss-of-lock detector
   * - ``kasro_regs``
     - Register block
   * - ``kasro_fbcount``
     - Gray counter on ``fb_clk`` and its synchroniser into ``clk``

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 28 8 8 56

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - Reference clock, 250 MHz
   * - ``rst_n``
     - in
     - 1
     - Reset, active low, asserted asynchronously and released on ``clk``
   * - ``fb_clk``
     - in
     - 1
     - Retimed ``divi``, about 250 MHz in lock
   * - ``beat``
     - in
     - 1
     - Beat note of the frequency detector
   * - ``qout``
     - in
     - 1
     - Quantizer comparator, 1 when the envelope is above the ladder threshold
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - in
     - 4, 8, 1
     - Register write port, written on the rising edge of ``clk`` while ``reg_we`` is high
   * - ``reg_rdata``
     - out
     - 8
     - Register read data, a combinational read of ``reg_addr``
   * - ``en``, ``hold``, ``fd_en``, ``ed_en``
     - out
     - 1
     - Block enables and the filter hold (``hold`` also parks ``track``)
   * - ``hsel``
     - out
     - 2
     - Hold level: 0 ``vmid``, 1 ``vlo``, 2 ``vhi``
   * - ``nsel``
     - out
     - 2
     - Divider ratio: 0 for N = 24, 1 for N = 28, 2 for N = 32
   * - ``band``
     - out
     - 5
     - Ring band, a higher code is slower
   * - ``trim``
     - out
     - 4
     - Thermometer trim of the complementary tail
   * - ``dac``
     - out
     - 4
     - Quantizer ladder threshold
   * - ``q_clk``
     - out
     - 1
     - Quantizer strobe
   * - ``locked``, ``lol``
     - out
     - 1
     - Lock and loss of lock

Registers
---------

Every register is 8 bits wide. Reserved bits read 0, and writes to the read-only registers or
to addresses 7 to 15 are ignored.

.. list-table::
   :header-rows: 1
   :widths: 12 7 8 13 60

   * - Register
     - Addr
     - Access
     - Reset
     - Fields (LSB first)
   * - ``CTRL``
     - 0
     - R/W
     - 0x14
     - ``en`` [0], ``auto_relock`` [1], ``cal_en`` [2], ``nsel`` [4:3]
   * - ``BAND``
     - 1
     - R/W
     - 0x10
     - band [4:0], override enable [7]
   * - ``TRIM``
     - 2
     - R/W
     - 0x02
     - trim code 0 to 4 [2:0], override enable [7]
   * - ``CALWAIT``
     - 3
     - R/W
     - 68
     - wait per trim code, in units of 8 cycles (68 gives 544 cycles)
   * - ``STATUS``
     - 4
     - R
     - 0x00
     - ``locked`` [0], ``lol`` [1], ``band_done`` [2], ``cal_done`` [3], ``cal_flat`` [4],
       ``acq_fail`` [5]
   * - ``RESULT0``
     - 5
     - R
     - 0x50
     - band in use [4:0], trim code in use [7:5]
   * - ``RESULT1``
     - 6
     - R
     - 0x00
     - last quantizer reading [3:0]

A write to ``CTRL`` with ``nsel`` = 3 is refused as a whole, so every field of ``CTRL`` and the
state of the logic stay as they were. Trim codes 0 to 4 drive ``trim`` as ``0000``, ``0001``,
``0011``, ``0111`` and ``1111``, and a written code of 5 to 7 drives ``1111`` like code 4.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Status bit
     - Set when
     - Cleared when
   * - ``locked``
     - Calibration has finished (or is skipped) after lock was found
     - Lock is lost, a search starts, or ``en`` is cleared
   * - ``lol``
     - Lock is lost after it was declared
     - Lock is found again, ``nsel`` is changed, or ``en`` is cleared
   * - ``band_done``
     - The band search ends, or it is skipped by the band override
     - A search starts, or ``en`` is cleared
   * - ``cal_done``
     - Calibration ends
     - The next calibration starts
   * - ``cal_flat``
     - Calibration ends with every reading equal
     - The next calibration starts
   * - ``acq_fail``
     - A second acquisition time-out
     - A search starts, or ``en`` is cleared

Starting the synthesiser
------------------------

Release ``rst_n`` with ``clk`` running, and write any register that you need to change before
you set ``en``: ``CALWAIT``, and ``BAND`` or ``TRIM`` if you want to force a band or a code.
Then write ``CTRL`` with ``en`` set and the ratio you want, for example 0x15 for N = 32 with
calibration, or 0x17 to add ``auto_relock``. Poll ``STATUS`` until ``locked`` or ``acq_fail``
is set. The duration of each step is listed under Timing.

The sequence is:

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 8 8 52

   * - State
     - ``hold``
     - ``hsel``
     - ``fd_en``
     - ``ed_en``
     - Leaves when
   * - Off
     - 1
     - ``vmid``
     - 0
     - 0
     - ``en`` is set
   * - Bias
     - 1
     - ``vmid``
     - 0
     - 0
     - 1280 cycles have passed
   * - Search
     - 1
     - by step
     - 0
     - 0
     - The reach check has kept a band and ``vc`` is back at ``vmid``
   * - Acquire
     - 0
     - ``vmid``
     - 1
     - 0
     - Lock is found, or the second time-out sets ``acq_fail``
   * - Calibrate
     - 0
     - ``vmid``
     - 1
     - 1
     - Every code is read, or lock is lost
   * - Locked
     - 0
     - ``vmid``
     - 1
     - 0
     - Lock is lost, ``nsel`` is changed, or ``en`` is cleared
   * - Lost
     - 0
     - ``vmid``
     - 1
     - 0
     - ``auto_relock`` is set, ``nsel`` is changed, or ``en`` is cleared
   * - Failed
     - 1
     - ``vmid``
     - 0
     - 0
     - ``nsel`` is changed, or ``en`` is cleared

``en`` is high in every state but Off. Clearing ``en`` returns the logic to Off from any state.
With ``cal_en`` cleared or the trim override set, Acquire goes straight to Locked.

Band search
~~~~~~~~~~~

Every entry to the search, whether from Bias, a change of ``nsel`` or a relock, sets ``hold``
and starts at band 16. The feedback count is the number of ``fb_clk`` edges in 128 cycles of
``clk``, and its target is 128 at every ratio, because ``fb_clk`` runs at the ring frequency
divided by N. Five binary steps with ``vc`` held at ``vmid`` set the band bits from the most
significant down. Each step waits 64 cycles and counts for 128, and it keeps its bit set when
the count is above 128, because the ring is then too fast and a higher code is slower.

The reach check then holds ``vc`` at ``vlo`` and at ``vhi`` and counts at each. The band is kept
when the target lies in the middle 60 % of the span between the two counts. Otherwise the check
moves one band toward centring the target (up when the target sits near the ``vlo`` count) and
checks again, at most twice, and keeps the band whose span is centred best on the target. Band
arithmetic saturates at 0 and 31. The two counts differ by only about 10 in a band, and each can
be one count off, so a kept band can put the lock point up to about a tenth of the window
outside the middle 60 % (``vt`` from about 0.23 to 0.47 V in place of 0.26 to 0.44 V). Last, ``vc`` is held at ``vmid`` for 64 cycles, so
acquisition starts from the middle of the window.

Acquisition and lock
~~~~~~~~~~~~~~~~~~~~

Acquire releases ``hold`` and sets ``fd_en``. Lock is found at the end of a count window when
``beat`` has had no edge for at least 256 cycles and the count is within one of 128. An
acquisition that has not locked after 2048 cycles moves one band toward the target (up when the
last count was above 128) and tries again, and a second time-out sets ``acq_fail``. With the
band override set the band is never moved, so an override that can't reach always ends in
``acq_fail`` after 4096 cycles.

Calibration
~~~~~~~~~~~

Calibration sets ``ed_en`` and steps the trim code from 0 to 4. At each code it waits
``CALWAIT`` × 8 cycles and then reads the envelope by a four-bit successive approximation over
``dac``, most significant bit first. Each bit takes four cycles:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Cycle
     - Action
   * - 0
     - ``dac`` shows the trial code
   * - 1
     - ``q_clk`` is high
   * - 2, 3
     - ``q_clk`` is low, and ``qout`` is sampled at the end of cycle 3
   * - next 0
     - The bit is kept if ``qout`` was 1, and the next trial is shown

The quantizer must therefore give a valid ``qout`` within 12 ns of the rising edge of
``q_clk``. The reading is the highest threshold that the envelope exceeds, so a quantizer stuck
at 0 reads 0 and one stuck at 1 reads 15. The code with the smallest reading is kept, the lowest
code winning a tie. When every reading is equal, ``cal_flat`` is set and the code stays at 2
(``0011``), which also flags a stuck quantizer. ``ed_en`` then drops. Calibration at the reset
value of ``CALWAIT`` takes 5 × (544 + 18) + 1 = 2811 cycles (11.24 µs).

Loss of lock and changes of N
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After lock is found, a ``beat`` edge or a count off 128 by more than two is a loss of lock.
It sets ``lol`` and clears ``locked``. With ``auto_relock`` set the logic starts the band search
again at once, and ``lol`` stays set until lock is found again. Without it the logic waits in
Lost with the loop still running, and setting ``auto_relock`` later starts the search. A loss
during calibration stops the sweep and returns ``trim`` to the code of the last finished
calibration (code 2 after reset).

A ``CTRL`` write that changes ``nsel`` while ``en`` is set drives the new ratio at once and
starts the band search again (or acquisition, with the band override set). ``locked`` drops two cycles after the write. A band override
written while the loop runs drives ``band`` at once, so you should write it before ``en``.

Timing
------

The bias wait is set by the ring's NMOS line, which charges from ``vss`` through its bypass
after ``en`` rises. In a run of the ring's lines alone with ``hold`` set (stage nodes held at
``vdd``/2, schematic, commit 121d946's ring) it came within 0.11 mV of its level 5 µs after
``en`` at ss_hot, the slowest corner, 0.01 mV at ss_cold, and within 0.2 mV by 3 µs at tt,
ff_cold and ff_hot. The first count of the band search then sees the ring at its settled rate.

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Step
     - Cycles
     - µs at 250 MHz
   * - Bias settling
     - 1280
     - 5.12
   * - Band search, five steps of 64 + 128
     - 960
     - 3.84
   * - Reach check, one to three bands at two levels
     - 384 to 1152
     - 1.54 to 4.61
   * - Return to ``vmid``
     - 64
     - 0.26
   * - Lock declaration after the last ``beat`` edge
     - 256 to 384
     - 1.02 to 1.54
   * - Acquisition time-out, each
     - 2048
     - 8.19
   * - Calibration at ``CALWAIT`` = 68
     - 2811
     - 11.24

Reset and clock crossing
------------------------

``rst_n`` resets every flop asynchronously, and two flops in ``kasro_ctrl`` release it on
``clk``. The ``fb_clk`` domain has its own two-flop release, so the Gray counter leaves reset
two ``fb_clk`` edges after ``rst_n`` is released and needs no ``fb_clk`` during reset. Two flops on
``clk`` take the Gray count across, and each window reads the count at both of its ends, so one
window can be one count off. In lock the ``fb_clk`` edges sit close to the ``clk`` edges, so
this is frequent there, and the lock rules allow for it. In the layout flow you should
declare ``clk`` and ``fb_clk`` as asynchronous clock groups and hold the skew of the Gray bus
into ``gray_meta`` under one ``fb_clk`` period (about 4 ns), so that a sample never sees two
bits move. Every output but ``reg_rdata``,
``hsel`` and ``ed_en`` comes straight from a flop.

Checks
------

``python3 -m kasro.rtl`` runs four checks and prints each problem on its own line. The pytest
cases in ``tests/test_rtl.py`` call the same functions and also show that each check fails on a
seeded defect.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Check
     - Tool and rule
     - Result on this tree
   * - Lint
     - ``verilator --lint-only -Wall``, top ``kasro_ctrl``
     - clean
   * - Synthesis
     - Yosys ``read_slang``, ``synth``, ``check -assert``, no latch cell in ``stat``
     - clean, 1518 cells, no latch
   * - Reset
     - ``tests/rtl/tb_reset.sv`` in Icarus: no X or Z on any output in reset and for 64 cycles
       after it, with ``reg_addr`` swept over every address
     - pass
   * - Start
     - ``tests/rtl/tb_start.sv`` in Icarus around its own simple behavioural plant
     - pass

Note that ``read_slang`` turns an ``always_comb`` block with a missing assignment into a
combinational loop, not a latch cell, so such a latch is caught by ``check -assert`` and not by
the latch count. A plain ``always @*`` block gives a latch cell.

The start testbench's plant is a behavioural view (3 % band steps, 0.27 /V of ``vt`` gain, a
first-order pull toward the target and a fixed dead zone for ``beat``), so its lock times check
the sequence and are not figures of the design. The ``lock_time`` row comes from the ``model``
bench. From the ``python3 -m kasro.rtl`` run of this tree:

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Start case (behavioural plant)
     - Lock after
     - Band
   * - Cold start at N = 32, smallest reading at code 3 (code 3 kept)
     - 18.72 µs
     - 10
   * - N from 32 to 24
     - 18.19 µs
     - 20
   * - Loss of lock with ``auto_relock``
     - 18.09 µs
     - 20
   * - N = 28 with every reading equal (``cal_flat``, ``0011``)
     - 19.74 µs
     - 15
   * - N = 32, quantizer stuck at 1 (reading 15, ``cal_flat``, ``0011``)
     - 18.19 µs
     - 10
   * - N = 24, quantizer stuck at 0 (reading 0, ``cal_flat``, ``0011``)
     - 18.19 µs
     - 20
   * - Cold starts at N = 32 with the ring 0 to 4 quarters of a band faster (``vt`` in lock
       0.259 to 0.341 V)
     - 18.72 to 20.26 µs
     - 10, 10, 11, 11, 11
   * - Band 31 forced at N = 32
     - ``acq_fail`` after 4096 cycles
     - 31

The planted fault ``tests/faults/cal_keeps_last.patch`` keeps the code of the last reading. On
the start testbench it keeps code 4 in the cold start and fails that check, and the patched copy
still lints clean.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The reset test passed a copy whose ``trim`` flop had no reset value
     - ``rst_n`` was low from time zero, so the first ``clk`` edge met an unknown reset and the
       flop took its ``default`` case
     - The testbench asserts reset by an edge before the first clock and checks the outputs in
       reset too
   * - Synthesis gave 3606 cells
     - The reach check compared centring as offset over span by two 32-bit products
     - The best-centred band is the one whose span midpoint lies nearest the target, which
       needs no product and less than half the cells
   * - A change of ``nsel`` in the last cycle of a search could jump to Acquire with the new
       search not run (found on reading the sequencer)
     - The aborted search's ``done`` pulse arrived with the new start pulse
     - The sequencer ignores ``done`` in the cycle of its own start pulse
   * - Acquisition started with ``vc`` at ``vhi`` (found on reading the band search)
     - The reach check ended on its ``vhi`` level
     - The search holds ``vmid`` for 64 cycles before ``hold`` is released
