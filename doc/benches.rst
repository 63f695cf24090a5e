Benches and make targets
========================

Every bench runs from the project's root. The command benches run one corner at a time and
write their decks and logs under ``build/runs/BENCH/CORNER``. Pin each run to a core with
``taskset``, because each ngspice run uses one thread.

Command benches
---------------

============================== ===================================================================
Target                         What it runs
============================== ===================================================================
``make loop CORNER=tt``        The closed loop on the whole transistor deck, lock, power and the
                               agreement with the model
``make ring CORNER=ss_cold``   Every band of the ring from 0.10 to 0.60 V, drift and tracking
``make model CORNER=ff_hot``   The block runs that feed the sampled model, the model's rows, the
                               jitter estimate and the RTL's cold start against the plant
``make track``                 The centring path's time constant and transconductance
``make logic``                 The RTL's lint, synthesis, reset test and cocotb cases
``make flow``                  The logic through the stock OpenROAD flow, timed at the slow and
                               fast library corners
``make divider CORNER=tt``     The divider's I/Q error over 32 seeds and the retimer margin
``make refiq CORNER=tt``       ``refiq``'s duty and I/Q errors over 6 seeds at 0.2 and 0.7 V
``make envdet CORNER=tt``      The envelope detector's rejection of the fundamental and its gain
``make spur CORNER=tt``        The reference spur over the trim codes and 4 seeds
``make tb-rcpd``               One block's own ngspice bench (``benches/tb_rcpd.sp``) at tt
============================== ===================================================================

Sign-off runs the same benches through ``signoff run signoff/kasro.toml``, which ``make test``
calls after pytest. A missing simulator or tool, an unknown bench, corner or block, and a deck
that fails each end a bench with one line that names the cause and a non-zero exit.

Sweeps outside CI
-----------------

``make model-sweep`` runs the tt transistor loop at steps of 5, 10 and 20 degrees each way
(about four CPU-hours) and records ``step_error_pct`` in ``doc/model_sweep.rst``.

Range crossings
~~~~~~~~~~~~~~~

The range crossings are corners that the specification's ranges allow and the five sign-off
corners leave out, such as slow transistors at 0.735 V and fast ones at 0.665 V. They are
defined in ``signoff/crossings.toml`` in the limits' corner format, and every bench takes one
by name, for example ``python3 -m kasro.bench ring --corner ss_cold_high_vdd``. signoff does
not read that file, and a crossing may not reuse a name of the limits.

``make crossings`` runs ``model``, ``envdet``, ``refiq``, ``divider``, ``ring``, ``tb_bias``,
``tb_rcpd``, ``track`` and ``refclk`` once at each crossing, one bench a core at a time on the cores that
``CORES`` names (default ``1,2``). It keeps each run's record and output under
``build/crossings``, and then writes ``doc/crossings.rst`` with every printed figure and each
row's figure and margin. The run of commit f82371c took about 11 minutes on six cores, and 13
on a seventh for the model bench; refiq and envdet stop early at ``ff_cold_rc_high``, and the
model and ring benches ran there again on commit fcae71b, whose benches get past that
crossing's missing operating point and short up ramp. The 36 runs in the note took 81.1
CPU-minutes. ``python3 -m kasro.crossings
run --again`` runs only the pairs that have no record or whose run was killed, and ``python3 -m
kasro.crossings doc`` writes the document again from the records.

Doubled wires
~~~~~~~~~~~~~

``make wires`` runs every bench of the sign-off configuration at every corner twice, through
the variant ``signoff/wires.toml``: once with ``-D wires=single``, which keeps 0.15 fF on every
local net, and once with ``-D wires=doubled``, which sets 0.3 fF by a ``[spice]`` include that
follows the corner's parameters. Each run is ``signoff run signoff/wires.toml --only spec``, so
the planted faults are not run again. ``python3 -m kasro.wires`` then writes ``doc/wires.rst``
with each row's figure and margin at both loads side by side. Each run costs about what the
benches of a sign-off run cost, about 260 CPU-minutes by the table below, so the study takes
about nine CPU-hours. Pin it with ``WIRES_CPUS`` (default ``1,2``).

To try the target on one bench at one corner, give ``WIRES_BENCH`` and ``WIRES_CORNER``, for
example ``make wires WIRES_BENCH=track WIRES_CORNER=tt``. That runs ``signoff sim`` for the
bench alone and writes ``build/wires/wires.rst`` in place of the document.

Continuous integration
----------------------

``.ci/run`` installs what it needs, runs ``make test`` and prints the whole run's time. The
whole CI run of commit 76906d6, on a clean clone with an empty HOME and an otherwise idle
machine of eight cores, took 75.4 minutes and ended SIGNOFF OPEN: 29 of 31 specification items
passed, every failing item is in ``signoff/pending``, and the three planted faults of the
configuration were caught in 17.5 minutes after the benches. The five whole-deck loop runs set
its length. The CPU-minutes a corner of each bench in that run were these:

=========== ====== ====== ======= ======= ======
Bench       tt     ss_hot ss_cold ff_cold ff_hot
=========== ====== ====== ======= ======= ======
``loop``    38.3   39.9   41.0    52.0    40.4
``model``   4.19   4.24   4.20    4.29    4.67
``ring``    2.76   2.40   2.53    2.60    2.43
``divider`` 2.68   2.36   2.56    3.92    2.82
``refiq``   3.02   3.01   3.04    5.67    3.02
``envdet``  4.65   4.54   4.17    4.42    4.30
=========== ====== ====== ======= ======= ======

The flow bench took 6.22 CPU-minutes and the logic bench 1.10, each once.
