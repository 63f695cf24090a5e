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
(about four CPU-hours) and records ``step_error_pct`` in ``doc/model_sweep.rst``. The
doubled-wire study and the runs at the range crossings are not built yet, and the open items
list them.

Continuous integration
----------------------

``.ci/run`` installs what it needs, runs ``make test`` and prints the whole run's time. The
whole CI run of commit 94a1906, on a clean clone with an empty HOME and an otherwise idle
machine of eight cores, took 55.5 minutes and ended SIGNOFF OPEN: 25 of 31 specification items
passed, every failing item is in ``signoff/pending``, and the three planted faults of the
configuration were caught in 13.4 minutes after the benches. The CPU-minutes a corner of each
bench in that run were these:

=========== ====== ====== ======= ======= ======
Bench       tt     ss_hot ss_cold ff_cold ff_hot
=========== ====== ====== ======= ======= ======
``loop``    27.5   29.9   31.9    35.8    31.7
``model``   3.97   4.12   4.06    4.05    3.94
``ring``    2.72   2.33   2.31    2.39    2.25
``divider`` 3.27   2.87   3.05    4.64    3.45
``refiq``   3.60   3.41   3.45    7.10    3.77
``envdet``  5.01   4.89   4.61    4.93    4.80
=========== ====== ====== ======= ======= ======

The flow bench took 6.76 CPU-minutes and the logic bench about 1.1, each once.
