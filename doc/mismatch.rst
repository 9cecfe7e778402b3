Mismatch
========

The bank's worth is a metastability figure proved under device mismatch, so both synchronisers run their
benches with the kit's mismatch sections (``mos_tt_mismatch`` and ``mos_ss_mismatch`` of
``cornerMOSlv.lib``, which signoff puts in front of each deck with a fixed seed per sample) on the netlists
that ``signoff extract`` writes. This note covers the clock-to-Q spread of both cells and the metastability
benches of their first stages. The comparison with two of the kit's sg13g2_dfrbpq_1 in series and the
200-sample runs of the metastability benches are not run yet and stand on the pending list.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - cell
     - stimulus
     - figures
   * - ``benches/sync_tcq.sp``
     - ``arden_sync2_1``
     - CLK with 0.1 ns ramps every 2 ns, 5 fF on Q; D rises 1 ns before the edge that takes it into the first
       stage and falls 1 ns before another, about three times the first stage's setup at slow
     - ``tcq_rise_ps`` and ``tcq_fall_ps`` at the second edge after each D edge, CLK and Q at half swing;
       ``tcq_ps`` is the slower of the two
   * - ``benches/rstsync_tcq.sp``
     - ``arden_rstsync_1``
     - the same clock; RESET_B released 1 ns before the edge that takes the first stage's tied 1, about five
       times the recovery at slow
     - ``tcq_ps`` at the next edge, when Q rises

Both rows (``sync_tcq_sigma`` and ``rstsync_tcq_sigma``) take the sigma of ``tcq_ps`` over 20 samples at
the typical corner and need at least 0.05 ps, so that a bench with mismatch switched off fails.

Results
-------

The 20-sample figures come from ``signoff run signoff/arden.toml --only spec,faults`` of 2026-12-23 on the
benches and configuration of commit e76ca76; the 200-sample figures from ``make mc200`` on the same day, which runs
the same benches through ``signoff sim`` with seeds 1 to 200 and leaves the tables in ``build/mc200``. Means,
sigmas and extremes are those of the figures in the samples' run logs.

.. list-table::
   :header-rows: 1

   * - figure (ps)
     - samples
     - mean
     - sigma
     - least
     - greatest
   * - ``arden_sync2_1`` tcq_ps (Q rising)
     - 20
     - 218.49
     - 2.11
     - 214.75
     - 222.90
   * - 
     - 200
     - 218.43
     - 2.64
     - 212.10
     - 226.80
   * - ``arden_sync2_1`` tcq_fall_ps
     - 20
     - 182.31
     - 3.80
     - 175.27
     - 192.13
   * - 
     - 200
     - 181.94
     - 3.38
     - 174.27
     - 192.13
   * - ``arden_rstsync_1`` tcq_ps
     - 20
     - 210.98
     - 2.84
     - 206.45
     - 216.35
   * - 
     - 200
     - 210.53
     - 3.04
     - 204.37
     - 219.93

- Both rows pass: 2.11 and 2.84 ps against at least 0.05 ps. Their worst sample is the least sigma, and a
  sigma row has one figure per run, so the table gives the spread itself.
- In every sample of ``arden_sync2_1`` the rising Q is the slower edge, so ``tcq_ps`` equals ``tcq_rise_ps``.
- Without mismatch the benches read 218.41 ps (rise) and 181.67 ps (fall) for ``arden_sync2_1``. The
  typical Liberty at 0.06 ns, interpolated to 5 fF, gives 218.1 and 181.3 ps; ``tests/test_tcq_benches.py``
  holds each bench to its Liberty within 2 ps, as the second simulation of this figure.

Clock-to-Q of the 200 samples (``make mc200``), in 2 ps bins:

.. code-block:: text

   arden_sync2_1, tcq_ps
     212 to  214 ps    7  #######
     214 to  216 ps   27  ###########################
     216 to  218 ps   60  ############################################################
     218 to  220 ps   56  ########################################################
     220 to  222 ps   26  ##########################
     222 to  224 ps   22  ######################
     224 to  226 ps    1  #
     226 to  228 ps    1  #

   arden_rstsync_1, tcq_ps
     204 to  206 ps   15  ###############
     206 to  208 ps   32  ################################
     208 to  210 ps   36  ####################################
     210 to  212 ps   52  ####################################################
     212 to  214 ps   39  #######################################
     214 to  216 ps   22  ######################
     216 to  218 ps    1  #
     218 to  220 ps    3  ###

Planted faults
--------------

The statement of work's fault "a Monte Carlo bench patched so mismatch is off" is
``tests/faults/tcq_mismatch_off.patch``: it sets the kit's one-sigma mismatch amounts (delvto, factuo, dw and
dl of the low-voltage NMOS and PMOS) to zero after the mismatch library in ``benches/sync_tcq.sp``. All 20
samples then read the same clock-to-Q, and signoff reports the row as an error (nothing shows that mismatch
acts) rather than as a failed item, so its ``[[fault]]`` does not count as caught. That entry stays open as a
'tool:' row of the pending list, and two checks stand in:

- ``tests/test_tcq_benches.py`` runs the bench under the kit's mismatch library with seeds 1 and 2: the two
  clock-to-Q values differ, and with the patch applied to a copy they are equal;
- ``tests/faults/tcq_mismatch_scaled.patch`` divides the same amounts by 1000, so the samples still differ; its
  ``[[fault]]`` fails ``spec:sync_tcq_sigma`` at 0.002 ps against the bound of 0.05 ps.

Metastability
=============

Method
------

``benches/meta.py`` is a command bench: signoff calls it once for each corner and sample with the sample's
header (the kit's mismatch sections and the seed) and the extracted cell. It loads both into one ngspice
instance through the shared library (``arden/spice/shared.py``), so every analysis of the sample sees the
same devices, and changes only parameters between them (``alterparam`` and ``reset``). Every transient stops
on a flag source once the latch it watches has resolved, and a sample may use at most 12 transients.

.. list-table::
   :header-rows: 1

   * - step
     - analysis
     - what it gives
   * - slave balance
     - two DC sweeps of a source switched onto s1, CLK low (5 mV, then 0.1 mV about the crossing)
     - the first slave's balance point, where the forcing current crosses zero upward, as in
       ``benches/latch_tau.py``; which value the second stage reads while the slave sits there
   * - slave run
     - one transient: s1 and s1b released 1 mV apart about their balance, toward the value that tm1 does
       not hold yet
     - the slave's tau by divergence (10 to 200 mV); the delay from the slave's resolution (its node pair
       half of VDD from balance) to tm1 at half VDD
   * - reference run
     - one transient: each data edge 0.8 ns ahead of its CLK edge
     - where the master's node pair crosses zero after each data edge, and the CLK to cn delay; each edge's
       first guess is the crossing less 0.65 of that delay
   * - master runs
     - transients with the CLK edge at an offset of its own after the data edge, the slave held at the old
       value until 20 ps
     - for each run, whether the first stage took the new bit, the master's resolution time t_m (its last
       crossing of half VDD) and, when taken, clock-to-Q of the first slave (its node pair half of VDD toward
       the new bit)

The master's resolution time lies on one line in ln of the distance to balance, on both sides of it: on
``arden_sync2_1`` at slow (seed 1, bisected to 1e-17 s) the two sides agree within 0.5 ps from 1e-16 to 1e-11
s, and t_m follows ``a - tau ln|offset - balance|`` to 0.2 ps over that range. So each run, taken or kept,
places the balance point, and the search needs no bracket of 1e-13 s: after two runs it fits the balance
with tau fixed (the other edge's tau, or for the first edge the slave's), from three runs tau as well, and
each next run goes to the estimate plus its last change, from the taken side, so that it gives a clock-to-Q
as well. A kept side may resolve from its own intercept (``arden_rstsync_1`` does), which the fit allows from
five runs. The search ends when four runs within 10 ps of balance span at least three tau and leave the line
by at most 3 % of tau, two taken runs lie within 1 ps of balance a factor e apart, and the last change of the
estimate is a tenth or less of the nearest taken run's distance.

- The master's tau is the slope of that fit (CLK high). The first slave's clock-to-Q, over the taken runs within
  1 ps of balance, must rise monotonically toward balance with a slope no more than 10 % above the master's tau
  and no more than 25 % below it. T0 = 2 exp(c / tau) comes from the taken run nearest balance, with clock-to-Q
  = c - tau ln(distance), and is extrapolated with the master's tau. ``arden_rstsync_1``'s slave slope reads
  about 12 % below its master's, which is why the lower side is the wider one: a smaller slope makes the
  extrapolation conservative, a larger one optimistic.
- The second stage's setup is the slave run's delay to tm1 less the CLK to cn delay, since the second master
  closes about when cn falls (see the comparison below).
- A fit that cannot be made prints each figure as ``failed``, which signoff reads as no value, so the row
  fails. A simulation that fails makes the command exit non-zero.
- ``benches/meta_failure.py`` turns T0, both taus and the setup into the failure fraction per data transition,
  ``T0 f_clk exp(-t_high / tau_master - (T - t_high - t_setup) / tau_slave)`` with ``t_high = T / 2``, and
  the slice's MTBF at f_data. ``tau_ps`` is the larger of the two taus. In ``arden_sync2_1`` both data edges
  are searched and the figures of the edge with the larger failure fraction are printed.

``tests/test_meta.py`` holds the search, fits and arithmetic on stand-in runs: offsets that move in 10 fs
steps (R8), a curve that falls back, a bent curve, residuals of 0.029 and 0.031 tau, less than three tau,
slave slopes just inside and past both limits, both taus and both edges in both orders, unequal or
unresolved waveforms, a missing input file, and the failure fraction and MTBF against the formula.

Results, 20 samples
-------------------

The figures come from ``signoff sim signoff/arden.toml BENCH --corner CORNER --samples 20`` on 2026-12-23 with
the code of the commit that adds this section.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - samples with figures
     - tau_ps (ps)
     - master / slave tau, mean (ps)
     - setup (ps)
     - fail_fraction, worst
     - MTBF, least (years)
   * - ``arden_sync2_1``, typ
     - 15 of 20
     - 38.55 to 42.49
     - 38.32 / 40.10
     - -8.6 to 73.4
     - 1.73e-42 (sample 1)
     - 7.3e26
   * - ``arden_sync2_1``, slow
     - 18 of 20
     - 71.29 to 80.28 (sample 14)
     - 71.48 / 74.37
     - 60.7 to 147.5
     - 2.11e-22 (sample 14)
     - 6.0e6
   * - ``arden_rstsync_1``, typ
     - 20 of 20
     - 40.23 to 43.99 (sample 17)
     - 41.58 / 40.32
     - -15.1 to 45.4
     - 7.99e-42 (sample 5)
     - (no row)
   * - ``arden_rstsync_1``, slow
     - 20 of 20
     - 74.64 to 81.99 (sample 14)
     - 77.36 / 74.90
     - 21.9 to 104.1
     - 1.80e-22 (sample 2)
     - (no row)

Every figure that was measured meets its row: tau at most 84 ps, the failure fraction at most 1.58e-21 and
the slice's MTBF at least 8e5 years. The worst failure fraction, 2.11e-22 at slow, leaves a factor 7.5. The
stretch row's 55 ps is missed at slow by every sample (71.29 to 80.28 ps), as the review expected (R13).
Seven samples of ``arden_sync2_1`` (5 at typ, 2 at slow) needed more than 12 transients and print failed
measures, so ``sync_tau``, ``sync_fail_fraction`` and ``sync_mtbf`` stay on the pending list; the reset
synchroniser needs 6 to 8 transients and its rows pass. A sample of ``arden_sync2_1`` took 10 to 12.

Cost: the 20 samples took 119 and 141 CPU-seconds for ``arden_sync2_1`` (typ, slow) and 66 and 74 for
``arden_rstsync_1``, 6.7 core-minutes for the four rows' runs together, measured by ``/usr/bin/time`` around
``signoff sim``. ``signoff run signoff/arden.toml --only spec``, every spec row with both clock-to-Q spread
rows and the reset rows, took 515 CPU-seconds (8.6 core-minutes) and 70 s on 8 cores, against the plan's 14
core-minutes for the spec stage.

Second methods
--------------

- Failure fraction and MTBF by hand, ``arden_sync2_1`` at slow, sample 14 (the worst), from its printed
  T0 = 14316.2 ps, master tau 72.6527 ps, slave tau 80.2812 ps and setup 100.645 ps: T0 f_clk = 3.579;
  2000 / 72.6527 = 27.528 and (2000 - 100.645) / 80.2812 = 23.659, so the fraction is 3.579 exp(-51.187) =
  2.106e-22, as printed; the MTBF is 1 / (25e6 x 2.106e-22) s = 6.02e6 years, as printed.
- Master tau, fit against divergence: ``benches/meta.py`` on the extracted ``arden_sync2_1`` with the kit's
  slow corner without mismatch fits 71.58 ps (rising D) and 71.56 ps (falling D), against 71.2 ps by
  divergence from the DC balance point in ``benches/latch_tau.py`` (doc/sync.rst, after extraction): +0.5 %.
  This is the nominal netlist, not a mismatch sample. The same run's slave divergence reads 74.02 ps against
  74.0 ps in ``benches/latch_tau.py``, the same method with another forcing; the slave has no second method
  yet (pending).
- Second stage's setup: ``benches/meta_setup.py`` bisects the CLK edge after the slave's resolution in the
  slave run's transient until the second master takes the new value. Seed 1: ``arden_sync2_1`` at slow,
  114.1 ps by bisection against 120.5 ps derived (6.4 ps pessimistic); ``arden_rstsync_1`` at typ, 72.1 ps
  against 32.8 ps (39.3 ps optimistic). The derived setup is therefore not trusted for the reset
  synchroniser, and two samples read below zero; the item stays on the pending list. At slow the reset
  synchroniser's worst sample leaves a factor 8.8 under its row, about 2.2 times what 60 ps more setup would
  take at a slave tau of 75 ps.
