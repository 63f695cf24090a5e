Bias generator
==============

Design
------

The bias block makes every current and level that the other blocks take from it. A beta
multiplier of an lvt diode against a degenerated slvt device sets a reference current that is
flat over temperature and inverse to ``rfac``. Self-cascoded PMOS mirrors copy it into the
detector tails, the frequency detector and the envelope detector. A replica-pair servo sets
``ib_tia`` so that the transconductor's gm follows 1/``rfac``, and a resistor ladder gives the
three hold levels. The detector's note describes the core, the servo and the ladder in full.

This note covers the ring's share, ``ibr``, which the block sinks from the ring's fixed-share
mirror diode. Its ports are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Dir
     - Function
   * - ``en``
     - in
     - Enable. While it is low, every current is off and the ladder is open.
   * - ``ibn``, ``ib_fd``, ``ib_ed``
     - out
     - Reference copies, sourced
   * - ``ibp``
     - out
     - Reference copy, sunk
   * - ``ib_tia``
     - out
     - Transconductor tail, set by the servo
   * - ``ibr``
     - out
     - The ring's fixed share, 180 µA at tt, sunk from the ring's mirror node
   * - ``vlo``, ``vmid``, ``vhi``
     - out
     - Hold levels, 2/7, 1/2 and 5/7 of ``vdd``
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V supply and ground

The ring share
--------------

A self-cascoded copy of the reference feeds an 8-fin lvt diode, ``ibq``, which drives the
132-fin output device ``Nro`` directly. The diode is the share's own, so the kick that the
ring's start gives ``Nro``'s gate does not reach ``ibp`` or the servo. There is no filter in
the block any more.

Two places could hold the filter for this share. Its own filter in the block would need tens
of pF and a bypass at start-up and while ``hold`` is set, and the block cannot see ``hold``.
The ring already filters its fixed-share lines for its own mirror noise, and ``ibr`` enters
the ring at the input of the PMOS line filter, so that filter takes out the share's noise
together with the diode's. The share's filter was therefore moved into the ring's lines, and
the block's 500 kΩ and 1 pF filter, its start-up bypass and its discharge switch were removed.

Noise share
-----------

You find how the share's noise was rated in the ring's note, section Line filters. The
figures below come from that calculation. It runs ``.noise`` of the schematic with the ring
held at each corner's 8 GHz point and weights the result with the loop's error transfer at
8.6 MHz of closed-loop bandwidth. Each figure is a variance in units of the jitter variance
of the ring's own stages at a FoM of -156 dB. The flicker in it rests on BSIM-CMG's default
coefficients.

.. list-table::
   :header-rows: 1

   * - Share of the ring's stage variance
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Before, the block's 500 kΩ filter resistor alone (commit e650b1b)
     - 34.6
     - 9.9
     - 20.7
     - 96.6
     - 50.8
   * - After, the whole ``ibr`` share behind the ring's PMOS line (commit f6b8954)
     - 0.0044
     - 0.0025
     - 0.0044
     - 0.0097
     - 0.0078

Before the change, the filter resistor alone gave about six times the stages' jitter at tt.
Its noise sat below the 318 kHz corner and reached the output between about 0.3 and 3 MHz,
where the loop takes out only part of it. Behind the ring's 3 µs line, the whole share is
under 1 % of the stages' variance at every corner.

The plain testbench ``python3 -m kasro.bench tb_bias --corner tt`` gives 179.5 µA of ``ibr``
at a drain voltage of 0.418 V, settled within 0.0001 % at 50 ns after ``en``, and 129 µW for
the block (commit f6b8954, schematic). The copy of the share's diode added 7 µW to the 122 µW of the block
before the change.

Design issues
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Issue
     - Cause
     - Fix
   * - The 500 kΩ and 1 pF filter on ``Nro``'s gate was the largest noise source of the ring
       by calculation.
     - A corner of 318 kHz leaves the resistor's noise in the band where a type-II loop
       takes out only part of it.
     - The filter was removed, and the ring's PMOS line filter covers the share.
   * - With the filter gone, the ring bench's stand-in for the share took in ``ibp``'s
       mirror and stopped.
     - ``Nro``'s gate sat on ``ibd``, which also drives ``ibp`` and the servo.
     - The share has its own diode, ``ibq``.
