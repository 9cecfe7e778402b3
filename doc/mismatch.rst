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
same devices, and changes only parameters between them (``alterparam`` and ``reset``). Every master transient
stops on a flag source once master and slave have resolved, and a sample may use at most 12 transients.

.. list-table::
   :header-rows: 1

   * - step
     - analysis
     - what it gives
   * - slave balance
     - two DC sweeps of a source switched onto s1, CLK low (5 mV, then 0.1 mV about the crossing)
     - the first slave's balance point, where the forcing current crosses zero upward, as in
       ``benches/latch_tau.py``; which value the second stage reads while the slave sits there
   * - slave and reference run
     - one transient of 3.8 ns. Until 1.5 ns CLK is low and s1 and s1b
       start 1 mV apart about their balance, toward the value that tm1 does not hold yet. Then each data edge
       comes 0.8 ns ahead of its CLK edge (for the reset synchroniser, a release after 0.8 ns of reset)
     - the slave's tau by divergence (10 to 200 mV); the delay from the slave's resolution (its node pair
       half of VDD from balance) to tm1 at half VDD; where the master's node pair crosses zero after each
       data edge, and the CLK to cn delay. Each edge's first guess is that crossing less 0.65 of the delay
   * - master runs
     - transients with the CLK edge at an offset of its own after the data edge, the slave held at the old
       value until 20 ps; step at most a sixteenth of the slave's tau and 5 ps
     - for each run, whether the first stage took the new bit, the master's resolution time t_m (its last
       crossing of half VDD) and, when taken, clock-to-Q of the first slave (its node pair half of VDD toward
       the new bit)

The master's resolution time lies on one line in ln of the distance to balance, on both sides of it: on
``arden_sync2_1`` at slow (seed 1, bisected to 1e-17 s) the two sides agree within 0.5 ps from 1e-16 to 1e-11
s, and t_m follows ``a - tau ln|offset - balance|`` to 0.2 ps over that range. So each run, taken or kept,
places the balance point, and the search needs no bracket of 1e-13 s:

- After two runs near balance it fits the balance with tau fixed (the other edge's, or for the first edge the
  slave's), from three runs tau as well. A kept side may resolve from its own intercept (``arden_rstsync_1``
  does), which the fit allows from five runs; runs more than 10 ps from the estimate drop out once two others
  remain.
- While the estimate still moves, the next run goes to the estimate plus its last change, from the taken side.
  Once a tenth of the range to 1 ps allows it, the search places taken runs instead: 0.5 ps from balance, then
  a factor e squared nearer or further than those already settled, so that no two runs repeat a distance.
- The search ends when four runs within 10 ps of balance span at least three tau and leave the line by at most
  3 % of tau, and two taken runs within 1 ps of balance, each at least ten times the estimate's last change
  from it, lie a factor e apart.
- At the typical corner a 5 ps step left t_m 1.5 ps (3.8 % of tau) off its line within 1e-14 s of balance and
  the search never ended; 2.5 ps left 0.15 %. So the master runs use a sixteenth of the slave's tau.

From the runs:

- The master's tau is the slope of that fit (CLK high). The first slave's clock-to-Q, over the settled taken
  runs within 1 ps of balance, must rise monotonically toward balance with a slope no more than 10 % above the
  master's tau and no more than 25 % below it. T0 = 2 exp(c / tau) comes from the taken run nearest balance,
  with clock-to-Q = c - tau ln(distance), and is extrapolated with the master's tau. In ``arden_rstsync_1`` the
  slave's slope reads 12 to 29 % below its master's, so the lower side is the wider one: a smaller slope makes
  the extrapolation conservative, a larger one optimistic. The first version held both sides to 10 % and
  refused every sample of the reset synchroniser; the 25 % was set after the first samples, and three of the
  80 samples below miss it (listed).
- The second stage's setup is the delay from the slave's resolution to tm1's crossing: the second master must
  have passed the new value to tm1 by the CLK edge. That leaves out the gate's closing delay after CLK, which
  helps, and the loop's settling after tm1 crosses, which hurts; the comparison below found the first the
  larger in each cell and corner, so the figure errs long. The first version subtracted the CLK to cn delay
  and read 39 ps short for ``arden_rstsync_1`` at typ.
- A fit that cannot be made, or a sample that needs more than 12 transients, prints each figure as
  ``failed``, which signoff reads as no value, so the row fails. A simulation that fails makes the command exit
  non-zero.
- ``benches/meta_failure.py`` turns T0, both taus and the setup into the failure fraction per data transition,
  ``T0 f_clk exp(-t_high / tau_master - (T - t_high - t_setup) / tau_slave)`` with ``t_high = T / 2``, and
  the slice's MTBF at f_data. ``tau_ps`` is the larger of the two taus. In ``arden_sync2_1`` both data edges
  are searched and the figures of the edge with the larger failure fraction are printed.

``tests/test_meta.py`` holds the search, fits and arithmetic on stand-in runs: offsets that move in 100 fs
steps, a curve that falls back, a bent curve, residuals of 0.029 and 0.031 tau, spans just under and over
three tau, three and four runs near balance, slave slopes just inside and past both limits, both taus and
both edges in both orders, unequal, unresolved or not finite waveforms, a missing input file, the offset
reaching ngspice with all its digits, and the failure fraction and MTBF against the formula. The R8 case,
offsets in 10 fs steps, does not fail: the search keeps its runs 68 fs or more from balance and returns a tau
2.5 % low. It stays in as an expected failure and on the pending list.

Results, 20 samples
-------------------

The figures come from ``signoff sim signoff/arden.toml BENCH --corner CORNER --samples 20`` on 2026-12-23 with
the code of the commit that brings this section to this form.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - samples with figures
     - tau_ps (ps)
     - master / slave tau, mean (ps)
     - setup (ps)
     - fail_fraction, worst
     - MTBF, least (years)
     - transients
   * - ``arden_sync2_1``, typ
     - 19 of 20
     - 38.72 to 42.49 (sample 14)
     - 38.60 / 40.05
     - 49.0 to 128.7
     - 8.64e-42 (sample 14)
     - 1.5e26
     - 9 to 12
   * - ``arden_sync2_1``, slow
     - 19 of 20
     - 71.37 to 80.28 (sample 14)
     - 71.67 / 74.34
     - 147.8 to 221.5
     - 5.67e-22 (sample 14)
     - 2.2e6
     - 9 to 11
   * - ``arden_rstsync_1``, typ
     - 18 of 20
     - 40.23 to 45.06 (sample 2)
     - 41.81 / 40.25
     - 38.4 to 98.6
     - 6.49e-41 (sample 2)
     - (no row)
     - 5 to 7
   * - ``arden_rstsync_1``, slow
     - 20 of 20
     - 74.40 to 81.61 (sample 17)
     - 76.92 / 74.91
     - 91.8 to 175.5
     - 4.01e-22 (sample 2)
     - (no row)
     - 5 to 7

Every figure that was measured meets its row: tau at most 84 ps, the failure fraction at most 1.58e-21 and
the slice's MTBF at least 8e5 years. The worst failure fraction, 5.67e-22 at slow, leaves a factor 2.8. The
stretch row's 55 ps is missed at slow by every sample (71.37 to 80.28 ps), as the review expected (R13).
Four samples print failed measures, so four rows stay on the pending list:

- ``arden_sync2_1`` typ sample 7 and ``arden_rstsync_1`` typ samples 11 and 19: the first slave's clock-to-Q
  rises 28.2, 29.6 and 28.4 ps per e-fold, 26.9, 26.0 and 28.7 % below the master's tau;
- ``arden_sync2_1`` slow sample 9: the search needed more than 12 transients (7 runs on its rising D).

Cost: the 20 samples took 172 and 169 CPU-seconds for ``arden_sync2_1`` (typ, slow) and 101 and 104 for
``arden_rstsync_1``, 9.1 core-minutes for the four rows' runs together, measured by ``/usr/bin/time`` around
``signoff sim``. ``signoff run signoff/arden.toml --only spec``, every spec row with both clock-to-Q spread
rows and the reset rows, took 617 CPU-seconds (10.3 core-minutes) and 83 s on 8 cores, against the plan's 14
core-minutes for the spec stage.

Second methods
--------------

- Failure fraction and MTBF by hand, ``arden_sync2_1`` at slow, sample 14 (the worst), from its printed
  T0 = 14720.7 ps, master tau 72.7276 ps, slave tau 80.2789 ps and setup 175.653 ps: T0 f_clk = 3.6802;
  2000 / 72.7276 = 27.4999 and (2000 - 175.653) / 80.2789 = 22.7251, so the fraction is 3.6802 exp(-50.2250)
  = 5.668e-22, as printed; the MTBF is 1 / (25e6 x 5.668e-22) s = 2.236e6 years, as printed.
- Master tau, fit against divergence: ``benches/meta.py`` on the extracted ``arden_sync2_1`` with the kit's
  slow corner without mismatch fits 71.70 ps (rising D) and 71.64 ps (falling D), against 71.2 ps by
  divergence from the DC balance point in ``benches/latch_tau.py`` (doc/sync.rst, after extraction): +0.7 %.
  This is the nominal netlist, not a mismatch sample. The same run's slave divergence reads 74.02 ps against
  74.0 ps in ``benches/latch_tau.py``, the same method with another forcing; the slave has no second method
  yet (pending).
- Second stage's setup: ``benches/meta_setup.py`` bisects, to 1 ps, the CLK edge after the slave's resolution
  in the slave run until the second master takes the new value. Seed 1:

  .. list-table::
     :header-rows: 1

     * - cell, corner
       - by bisection (ps)
       - as the bench takes it (ps)
     * - ``arden_sync2_1``, typ
       - 54.5
       - 110.3
     * - ``arden_sync2_1``, slow
       - 114.1
       - 194.7
     * - ``arden_rstsync_1``, typ
       - 72.1
       - 87.5
     * - ``arden_rstsync_1``, slow
       - 127.7
       - 138.3

  The bench's figure is 10.6 to 80.6 ps long in all four; only seed 1 was bisected.
