Output buffer
=============

The output buffer (``outbuf``) turns the single-ended ring clock ``ck`` into the complementary pair ``ckp`` and ``ckn`` that clocks the ADC sampler. A small inverter isolates the ring from the drivers. Its output feeds two sides of equal depth: a pass gate that is always on, then a driver for ``ckp``, and an inverter, then a driver for ``ckn``. The pass gate stands in for an inverter so that both drivers see one stage of delay, and ``ckp`` is in phase with ``ck``. Two small inverters are cross-coupled between ``ckp`` and ``ckn`` and pull the crossings together.

The sampler loads (30 fF on each output) are not part of the block. The top level places them, and so does the testbench.

Ports
-----

======== ========= ===============================================
Port     Direction Function
======== ========= ===============================================
``ck``   in        Ring clock, rail to rail
``ckp``  out       Clock in phase with ``ck``, drives 30 fF
``ckn``  out       Complement of ``ckp``, drives 30 fF
``vdd``  supply    0.7 V
``vss``  supply    Ground
======== ========= ===============================================

Sizes
-----

The block contains 14 FinFETs, all ``lvt`` at 20 nm.

===================== ==================== ================================================
Stage                 Fins (P / N)         Reason
===================== ==================== ================================================
Isolating inverter    4 / 3                Under 0.4 fF on ``ck``, trip point set for duty
Pass gate, inverter   6 / 6                Fanout of 4 into the driver, equal on both sides
Drivers               24 / 24              22 ps rise (20 to 80 %) into 30 fF at tt
Aligners              4 / 4 (each)         A sixth of the driver
===================== ==================== ================================================

Equal P and N fins in the drivers keep the duty cycle near 50 %. In a run with a symmetric pulse on ``ck`` and 28 P and 20 N driver fins, the rising edge got faster but the duty cycle moved to 55 %, because the output crossing at ``vdd/2`` shifted.

The input capacitance was found by an AC run at 8 GHz with the 30 fF loads in place. It is 0.29 to 0.35 fF, with ``ck`` at either rail or at mid-supply.

Results
-------

The testbench ``benches/tb_outbuf.sp`` drives ``ck`` from an 8 GHz pulse with 12 ps edges through 100 ohm and a 4-fin inverter into a copy of the ring's output inverter (6 P and 4 N fins). That inverter also drives 3.5 fF for the divider and retimer clock inputs, so ``ck`` has the edges it has in the loop. Its duty cycle at ``vdd/2`` is printed as ``ck_duty_pct`` (52.1 to 52.8 %). Each output carries 30 fF. Figures are taken over the last eight of 16 cycles. ``skew_ps`` is the time from the ``ckp`` rising crossing to the ``ckn`` falling crossing at ``vdd/2``, and ``skew_fall_ps`` the time from the ``ckp`` falling crossing to the ``ckn`` rising crossing. ``power_uw`` is the block supply power, loads included.

The figures come from ngspice 45 runs of that deck on the schematic, with the header that ``python3 -m kasro.spice FOLDER --corner CORNER`` writes.

========== ========== ========= ======= ============ ======= ======= ======== ==========
Corner     Swing (mV) Duty (%)  Skew    Skew, fall   Rise    Fall    Delay    Power (uW)
                                (ps)    (ps)         (ps)    (ps)    (ps)
========== ========== ========= ======= ============ ======= ======= ======== ==========
tt         696        50.3      -0.7    1.8          22.7    16.4    40.2     298
ss_hot     566        50.1      -2.3    4.6          33.7    23.5    50.6     247
ss_cold    644        51.1      -1.1    2.1          26.3    19.6    45.6     255
ff_cold    745        50.2      0.1     1.1          16.1    11.9    31.4     340
ff_hot     735        49.9      -0.1    1.6          20.1    14.2    35.8     352
========== ========== ========= ======= ============ ======= ======= ======== ==========

Rise is the 20 to 80 % time of ``ckp`` and fall the 80 to 20 % time of ``ckn``. Delay runs from ``ck`` to ``ckp``, both rising.

The swing is measured peak to peak on ``ckp``. At ss_hot the edges take about half of a 62.5 ps half-period, so the swing falls to 566 mV of the 665 mV supply. Power stays under the 0.8 mW budget at every corner, and most of it is the charging of the two 30 fF loads.

Design notes
------------

The first sizing used 16-fin drivers, a 4-fin pass gate and inverter and 3-fin aligners. At tt it gave a 30 ps rise and only 660 mV of swing, because the edges did not finish within a half-period. Raising the drivers to 24 fins and the stage before them to 6 fins restored the full swing at tt for about 26 uW more.

The isolating inverter first had 4 fins on each side. With the symmetric pulse on ``ck`` the output duty was 50.8 %, but once the copy of the ring's output inverter drove ``ck`` it rose to 54.4 % at tt and 57.3 % at ss_hot, because the slower and unequal edges of ``ck`` cross the trip point of the inverter away from ``vdd/2``. With 3 NMOS fins the trip point rises and the duty stays within 49.9 to 51.1 % at every corner. One fin more or less on either side of the inverter moves the duty by 3 to 4 %, so you should rerun this testbench whenever the ring's output stage changes.
