Mismatch
========

The bank's worth is a metastability figure proved under device mismatch, so both synchronisers run their
benches with the kit's mismatch sections (``mos_tt_mismatch`` and ``mos_ss_mismatch`` of
``cornerMOSlv.lib``, which signoff puts in front of each deck with a fixed seed per sample) on the netlists
that ``signoff extract`` writes. This note covers the clock-to-Q spread of both cells and the metastability
benches of their first stages, each beside the same bench on two of the kit's sg13g2_dfrbpq_1 in series.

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
       ``benches/latch_tau.py``; then an operating point with both slave nodes held there, for the value that
       the second stage's tm1 reads while the slave sits on its balance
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
- The second stage's setup is the delay from the slave's resolution to tm1's half-VDD crossing: the second
  master must have passed the new value to tm1 by the CLK edge. That leaves out the gate's closing delay after
  CLK, which helps, and the loop's settling after tm1 crosses, which hurts; the comparison below found the
  first the larger in each cell and corner, so the figure errs long. The first version subtracted the CLK to
  cn delay and read 39 ps short for ``arden_rstsync_1`` at typ. In some samples tm1 sits so near half VDD
  with the slave on its balance that the slave run's 0.5 mV split already puts it on the new side (seed 34 of
  ``arden_sync2_1`` at typ reads 0.567 V of 1.2 V there); the second stage then reads the new value as the
  slave leaves balance, and the setup is taken as zero; so is a tm1 that crosses before the slave has
  resolved (222 ps before in seed 26 of ``arden_rstsync_1`` at slow), rather than lending the slave the time.
  The first version, which took the side from the DC sweep, failed 23 of the 800 samples of ``make mc200``
  this way.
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
both edges in both orders, unequal, unresolved or not finite waveforms, tm1's delay in both directions, tm1
already on the new side, a tm1 or a slave that never moves, a missing input file, the offset reaching ngspice
with all its digits, and the failure fraction and MTBF against the formula. ``tests/test_mc_hist.py`` holds
the histogram script of ``make mc200``. The R8 case,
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
Four samples print failed measures, so five rows (all but the stretch row, which gates nothing) stay on the
pending list:

- ``arden_sync2_1`` typ sample 7 and ``arden_rstsync_1`` typ samples 11 and 19: the first slave's clock-to-Q
  rises 28.2, 29.6 and 28.4 ps per e-fold, 26.9, 26.0 and 28.7 % below the master's tau;
- ``arden_sync2_1`` slow sample 9: the search needed more than 12 transients (7 runs on its rising D).

Cost: the 20 samples took 172 and 169 CPU-seconds for ``arden_sync2_1`` (typ, slow) and 101 and 104 for
``arden_rstsync_1``, 9.1 core-minutes for both benches at both corners, measured by ``/usr/bin/time`` around
``signoff sim``. ``signoff run signoff/arden.toml --only spec``, every spec row with both clock-to-Q spread
rows and the reset rows, took 667 CPU-seconds (11.1 core-minutes) and 88 s on 8 cores, against the plan's 14
core-minutes for the spec stage.

Results, 200 samples
--------------------

``make mc200`` runs the same benches with seeds 1 to 200 through ``signoff sim`` at both corners and leaves
each table, each sample's logs and a histogram of ``tau_ps`` (text and SVG) in ``build/mc200``. The figures
come from that target's recipe, run by hand on 2026-12-23 after the views were built, with the code of the
commit that brings this section to this form. Beside them, the 20-sample runs above (seeds 1 to 20 are the
first 20 of the 200):

.. list-table::
   :header-rows: 1

   * - cell, corner
     - samples
     - with figures
     - tau_ps mean / sigma / greatest (ps)
     - fail_fraction, worst
     - samples past a row
   * - ``arden_sync2_1``, typ
     - 20
     - 19
     - 40.42 / 1.17 / 42.49
     - 8.64e-42
     - none
   * -
     - 200
     - 199
     - 40.18 / 1.08 / 43.51
     - 4.26e-40
     - none
   * - ``arden_sync2_1``, slow
     - 20
     - 19
     - 75.17 / 2.43 / 80.28
     - 5.67e-22
     - none
   * -
     - 200
     - 196
     - 74.51 / 2.35 / 82.12
     - 3.86e-21 (sample 147)
     - sample 147: fail_fraction 3.86e-21 and MTBF 3.3e5 years
   * - ``arden_rstsync_1``, typ
     - 20
     - 18
     - 42.01 / 1.17 / 45.06
     - 6.49e-41
     - none
   * -
     - 200
     - 195
     - 41.76 / 1.24 / 45.12
     - 1.81e-40
     - none
   * - ``arden_rstsync_1``, slow
     - 20
     - 20
     - 77.60 / 1.96 / 81.61
     - 4.01e-22
     - none
   * -
     - 200
     - 200
     - 77.49 / 2.47 / 85.26
     - 2.83e-21 (sample 60)
     - sample 190: tau 85.26 ps; samples 60 and 107: fail_fraction 2.83e-21 and 1.96e-21

- The samples without figures: ``arden_sync2_1`` 1 at typ (clock-to-Q slope) and 4 at slow (samples 9, 23,
  124 and 157, more than 12 transients); ``arden_rstsync_1`` 5 at typ (samples 11, 19, 26, 67 and 194,
  clock-to-Q slope 26.0 to 28.7 % below the master's tau).
- At 200 samples the slow corner misses its rows in three samples of the reset synchroniser and one of the data
  synchroniser, as review row R24 expected from the 84 ps rows at mean plus about three sigma: the reset
  synchroniser's tau stands at 77.49 + 3.3 x 2.47 = 85.6 ps. The 20-sample rows of CI pass for these cells;
  the density step is where the first stages get faster. The worst data-synchroniser sample (147) pairs a
  master tau of 78.47 ps with a slave tau of 81.76 ps and a setup of 169.2 ps, which the bench takes long.
- Cost: 22.9 and 25.0 core-minutes for ``arden_sync2_1`` (typ, slow), 15.3 and 16.3 for ``arden_rstsync_1``,
  79.4 in all, 10.3 minutes on 8 cores.

tau_ps over the 200 samples, in 1 ps bins:

.. code-block:: text

   sync_meta, typ_1p20V_25C
   tau_ps, 199 samples with a value, 1 failed
           37 to       38     5  #####
           38 to       39    20  ####################
           39 to       40    74  ##########################################################################
           40 to       41    52  ####################################################
           41 to       42    37  #####################################
           42 to       43     9  #########
           43 to       44     2  ##

   sync_meta, slow_1p08V_125C
   tau_ps, 196 samples with a value, 4 failed
           68 to       69     1  #
           69 to       70     4  ####
           70 to       71     5  #####
           71 to       72    14  ##############
           72 to       73    27  ###########################
           73 to       74    38  ######################################
           74 to       75    31  ###############################
           75 to       76    24  ########################
           76 to       77    26  ##########################
           77 to       78    14  ##############
           78 to       79     4  ####
           79 to       80     4  ####
           80 to       81     2  ##
           81 to       82     1  #
           82 to       83     1  #

   rstsync_meta, typ_1p20V_25C
   tau_ps, 195 samples with a value, 5 failed
           38 to       39     1  #
           39 to       40    11  ###########
           40 to       41    48  ################################################
           41 to       42    52  ####################################################
           42 to       43    52  ####################################################
           43 to       44    23  #######################
           44 to       45     6  ######
           45 to       46     2  ##

   rstsync_meta, slow_1p08V_125C
   tau_ps, 200 samples with a value, 0 failed
           70 to       71     1  #
           71 to       72     0  
           72 to       73     5  #####
           73 to       74     6  ######
           74 to       75    16  ################
           75 to       76    36  ####################################
           76 to       77    22  ######################
           77 to       78    31  ###############################
           78 to       79    31  ###############################
           79 to       80    20  ####################
           80 to       81    16  ################
           81 to       82     9  #########
           82 to       83     3  ###
           83 to       84     3  ###
           84 to       85     0  
           85 to       86     1  #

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

Beside two kit flip-flops
-------------------------

``make meta-kit`` runs each metastability bench with 20 samples through ``signoff sim`` and then
``benches/meta_kit.py``, which runs the same bench, with each sample's own header (kit mismatch sections and
seed), on the chain of two sg13g2_dfrbpq_1 that ``arden/timing/chain.py`` writes around the netlist that
``signoff extract`` writes for the kit cell: ``sg13g2_dfrbpq_1_chain2`` beside ``arden_sync2_1`` and
``sg13g2_dfrbpq_1_chain2_tied`` (first D tied high, RESET_B as the data) beside ``arden_rstsync_1``. The kit
flip-flop's master pair is net4/net6, its slave pair net5/net2, its inverted clock clkneg, and the second
flip-flop's net4 stands for tm1. The search's first guess was fitted on our cells and starts 15 to 25 ps from
the kit's balance, so the kit runs may use 24 transients a sample; ours keep 12.

The figures come from the recipe of ``make meta-kit`` on 2026-12-23, run by hand after the views were built,
with the code of the commit that adds this section. Ranges over the samples with figures:

.. list-table::
   :header-rows: 1

   * - corner
     - circuit
     - samples with figures
     - tau_ps (ps)
     - master / slave tau (ps)
     - fail_fraction, worst
     - MTBF at the worst (years)
   * - typ
     - ``arden_sync2_1``
     - 19 of 20
     - 38.72 to 42.49
     - 36.55 to 41.00 / 37.79 to 42.49
     - 8.64e-42
     - 1.5e26
   * - typ
     - ``sg13g2_dfrbpq_1_chain2``
     - 19 of 20
     - 71.85 to 85.19
     - 71.85 to 85.19 / 60.31 to 71.40
     - 9.46e-24
     - 1.3e8
   * - slow
     - ``arden_sync2_1``
     - 19 of 20
     - 71.37 to 80.28
     - 67.88 to 76.23 / 69.80 to 80.28
     - 5.67e-22
     - 2.2e6
   * - slow
     - ``sg13g2_dfrbpq_1_chain2``
     - 20 of 20
     - 130.7 to 161.3
     - 130.1 to 158.6 / 114.9 to 142.7
     - 1.03e-12
     - 1.2e-6 (39 s)
   * - typ
     - ``arden_rstsync_1``
     - 18 of 20
     - 40.23 to 45.06
     - 39.46 to 45.06 / 37.17 to 42.15
     - 6.49e-41
     - (no row)
   * - typ
     - ``sg13g2_dfrbpq_1_chain2_tied``
     - 20 of 20
     - 71.61 to 85.17
     - 71.61 to 85.17 / 60.30 to 71.39
     - 9.57e-24
     - (no row)
   * - slow
     - ``arden_rstsync_1``
     - 20 of 20
     - 74.40 to 81.61
     - 72.48 to 81.61 / 69.47 to 78.48
     - 4.01e-22
     - (no row)
   * - slow
     - ``sg13g2_dfrbpq_1_chain2_tied``
     - 20 of 20
     - 131.1 to 161.5
     - 131.1 to 161.5 / 114.9 to 142.7
     - 8.67e-13
     - (no row)

Our first stages resolve about twice as fast as the kit flip-flop (tau about half at both corners), and at
slow their worst failure fraction is about nine orders of magnitude below the kit chain's: a slice of two kit
flip-flops at 250 MHz and 25 MHz data fails about every 39 s at slow in its worst sample, as architecture
section 8 estimated from the nominal netlist. The kit's one failed sample, seed 3 of the data chain at typ,
needed more than 24 transients. It is the kit's miss in our bench, not ours; no row judges the kit.
