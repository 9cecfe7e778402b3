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
stops on a flag source once master and slave have resolved, at the latest 4.5 ns after its capturing CLK
edge, and a sample may use at most 18 transients.

.. list-table::
   :header-rows: 1

   * - step
     - analysis
     - what it gives
   * - slave balance
     - two DC sweeps of a source switched onto s1, CLK low (5 mV, then 0.1 mV about the crossing)
     - the first slave's balance point, where the forcing current crosses zero upward, as in
       ``benches/latch_tau.py``; then an operating point with both slave nodes held there, for the value that
       tm1 reads while the slave sits on its balance
   * - slave and reference run
     - one transient. s1 and s1b are held 1 mV apart about their balance, toward the value that tm1 does not
       hold yet, through one CLK pulse (0.1 to 0.6 ns), and released at 1.2 ns, when the internal clock cp is
       low again. For 1.5 ns CLK stays low. Then each data edge comes 0.8 ns ahead of its CLK edge (for the
       reset synchroniser, a release after 0.8 ns of reset)
     - the slave's tau by divergence (10 to 200 mV); the delay from the slave's resolution (its node pair
       half of VDD from balance) to tm1 at half VDD; where the master's node pair crosses zero after each
       data edge, and the CLK to cn delay. Each edge's first guess is that crossing less 0.65 of the delay
   * - master runs
     - transients in which CLK runs one earlier cycle (1 ns at slow, 2 ns at typ, half of it high) and then
       rises at an offset of its own after the data edge; step at most a twelfth of the slave's tau and 5 ps
     - for each run, whether the first stage took the new bit, the master's resolution time t_m (its last
       crossing of half VDD) and the first slave's resolution time: when its node pair leaves the band
       within half of VDD of its balance for the last time, toward the new bit or back to the old one

The earlier cycle puts the slave's write-stack nodes where the bank leaves them. Without it the node between
the clock and data devices of the slave's stacks starts near 0 V instead of about 0.48 V (review row R28, not
measured here), and the slave flips sooner after the master resolves, so T0 reads low (table below). One
resolution level, half of VDD from the slave's balance, serves the slave's resolution in the master runs, the
follow delay of the second stage and its setup.

The master's resolution time lies on one line in ln of the distance to balance, on both sides of it, so each
run, taken or kept, places the balance point:

- After two runs near balance the search fits the balance with tau fixed (the other edge's, or for the first
  edge the slave's); from five runs tau is fitted as well, and so is a separate intercept for the kept side
  where both sides have runs. Runs more than 10 ps from the estimate drop out once two others remain. The
  balance is found by a golden section about the best point of a grid that is dense in ln of the distance to
  both ends of the bracket, and in which each point appears once.
- While the estimate still moves, the next run goes to the estimate plus its last change, from the taken
  side. Once a tenth of the range to 1 ps allows it, the search places settled runs (at least ten times the
  estimate's last change from balance, and at least 10 fs): on each side where the first slave resolves, a
  factor e squared nearer than the nearest until the slave's delay after the master holds (below), and one
  kept run about as near as the nearest settled taken run, which shows whether the kept side resolves.
- The search ends when the master's fit holds (four runs within 10 ps of balance span at least three tau and
  leave the line by at most 3 % of tau, rising monotonically toward balance on each side) and every resolving
  side holds. A sample whose runs near balance are settled while the master's fit still fails stops with that
  reason.

From the runs:

- The master's tau is the slope of that fit (CLK high).
- On each side the first slave leaves its band a delay after the master resolves. While the master hovers
  near balance the slave's stacks are both half on and pull the slave toward its own balance, so that delay
  falls the longer the master hovers (by up to 25 ps between the two settled runs nearest balance in
  ``make mc200``). The
  side's resolution time is taken as c - tau ln(distance) with the master's tau and c from the settled run
  nearest balance. That bounds the window from above as long as the delay does not grow nearer balance, so
  the bench refuses a delay that rises by more than 0.1 tau from a settled run a factor e or more further out.
  It also refuses a resolution time that does not rise monotonically toward balance.
- T0 is the sum of exp(c / tau) over the sides on which the first slave resolves. On every sample so far only
  the taken side resolves: on the kept side the first slave stays more than half of VDD from its balance (the
  least margin is given below), so the kept side adds nothing, and the factor 2 of the first version, which
  counted both sides, is gone.
- The second stage's setup is the delay from the slave's resolution to tm1's half-VDD crossing, as before: the
  second master must have passed the new value to tm1 by the CLK edge. That leaves out the gate's closing
  delay after CLK, which helps, and the loop's settling after tm1 crosses, which hurts. A tm1 that sits on the
  new side with the slave on its balance, or crosses before the slave resolves, gives a setup of zero.
- A fit that cannot be made, or a sample that needs more than 18 transients, prints each figure as
  ``failed``, which signoff reads as no value, so the row fails. A simulation that fails makes the command exit
  non-zero.
- ``benches/meta_failure.py`` turns T0, both taus and the setup into the failure fraction per data transition,
  ``T0 f_clk exp(-t_high / tau_master - (T - t_high - t_setup) / tau_slave)`` with ``t_high = T / 2``, and
  the slice's MTBF at f_data. ``tau_ps`` is the larger of the two taus. In ``arden_sync2_1`` both data edges
  are searched and the figures of the edge with the larger failure fraction are printed, with the window of
  each side (``t0_taken_ps``, ``t0_kept_ps``).

``tests/test_meta.py`` holds the search, fits and arithmetic on stand-in runs: offsets that move in 100 fs
steps, a curve that falls back, a bent curve, residuals of 0.029 and 0.031 tau, spans just under and over
three tau, three and four runs near balance, a slave delay that rises by 0.099 and 0.101 tau and one that
falls, a partner run 2.7 and 2.75 times further out, a balance just above a twin of the former grid, tau
fixed with four runs and fitted with five, a run that resolves 10 ps inside and past its bound with earlier
cycles of 1 and 4 ns, both taus and both edges in both orders, unequal, unresolved or not finite waveforms,
tm1's delay in both directions, tm1 already on the new side, a tm1 or a slave that never moves, a missing input
file, the offset reaching ngspice with all its digits, and the failure fraction and MTBF against the formula.
The R8 case, offsets in 10 fs steps, does not fail: the search's runs land 1 to 31 fs from balance and it
returns tau 1.4 % high and T0 5 % low. It stays in as an expected failure and on the pending list.

Running clock
-------------

Each master run now starts with one earlier CLK cycle. We ran the bench on the nominal extracted cells
(``signoff sim ... --samples 0`` for the headers, then ``benches/meta.py --pre-cycle`` with no earlier cycle and
with cycles of 1, 2 and 4 ns) on 2026-12-24 with the code of commit 955209b. T0 of each edge, in ns:

.. list-table::
   :header-rows: 1

   * - cell, corner, data edge
     - no earlier cycle
     - 1 ns
     - 2 ns
     - 4 ns
   * - ``arden_sync2_1``, slow, D rising
     - 4.253
     - 6.316
     - 6.030
     - no figure (master fit 0.0322 tau off its line)
   * - ``arden_sync2_1``, slow, D falling
     - 10.80
     - 13.54
     - 13.60
     - no figure (as above)
   * - ``arden_rstsync_1``, slow, release
     - 2.045
     - 4.578
     - 4.184
     - 4.112
   * - ``arden_sync2_1``, typ, D rising
     - 4.660
     - 8.012
     - 8.182
     - 8.316
   * - ``arden_sync2_1``, typ, D falling
     - 14.76
     - 19.38
     - 19.69
     - 19.93
   * - ``arden_rstsync_1``, typ, release
     - 1.955
     - 4.487
     - 4.620
     - 4.727

- At the cycle that each corner uses, the earlier cycle raises T0 by 1.25 to 1.76 times for ``arden_sync2_1``
  and by 2.24 and 2.36 times for ``arden_rstsync_1``, as review row R28 expected. The bench without it read low.
- At typ a 1 ns cycle reads 2.8 to 5.1 % below the 4 ns one, and a 2 ns cycle 1.2 to 2.3 % below it, so the bench
  uses 2 ns at typ. The brute-force window below, run at typ with periods of 0.6 and 0.8 ns
  (``benches/meta_window.py --corner typ_1p20V_25C --periods 0.6e-9 0.8e-9 --pre-cycle ...``, D falling), reads
  2.818e-14 and 1.691e-16 s with 1 ns, 2.862e-14 and 1.712e-16 s with 2 ns and 2.900e-14 and 1.733e-16 s with
  4 ns: 1 ns lies 2.4 to 2.8 % below 4 ns and 2 ns 1.2 to 1.3 % below it, the same order as the bench's T0.
- At slow the bench uses 1 ns. The bench's own T0 moves by up to about 10 % between runs of the same netlist,
  because the nearest run's distance to balance is known to a tenth, so its figures cannot show a 3 % step. The
  brute-force window (below) can: at slow it reads 7.424e-14 and 2.875e-16 s with a 1.5 ns cycle against
  7.480e-14 and 2.900e-16 s with 1 ns, 0.8 and 0.9 % apart. With 4 ns the nominal ``arden_sync2_1`` at slow
  fails the bench's master fit by 0.0322 tau against 0.03, so that comparison has no 4 ns figure (pending).
- The balance moves by up to 1.6 ps with the cycle (``arden_rstsync_1`` at slow, 1 against 2 ns), because at slow
  the internal clock cp is still falling 0.3 ns after CLK falls. The balance is a reference of each search, not
  a figure.

On every sample so far only the taken side resolves. On the kept side the first slave came no nearer its band
than 0.306 V (``arden_rstsync_1`` at slow, ``make mc200``) and 0.335 V at typ, so ``t0_kept_ps`` is zero and
the window T0 is the taken side's alone.

Results, 20 samples
-------------------

The figures come from ``signoff sim signoff/arden.toml BENCH --corner CORNER --samples 20`` on 2026-12-24 with
the code of commit b9cbb2d, the runs that CI's spec rows repeat. Every sample measures.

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
     - 20 of 20
     - 38.48 to 42.53 (sample 14)
     - 38.77 / 40.07
     - 43.9 to 128.7
     - 6.86e-42 (sample 14)
     - 1.8e26
     - 10 to 15
   * - ``arden_sync2_1``, slow
     - 20 of 20
     - 71.22 to 80.31 (sample 14)
     - 71.70 / 74.18
     - 141.3 to 221.4
     - 3.90e-22 (sample 14)
     - 3.2e6
     - 10 to 14
   * - ``arden_rstsync_1``, typ
     - 20 of 20
     - 40.21 to 43.42 (sample 17)
     - 41.49 / 40.32
     - 39.9 to 99.5
     - 5.04e-41 (sample 5)
     - (no row)
     - 5 to 8
   * - ``arden_rstsync_1``, slow
     - 20 of 20
     - 74.62 to 81.71 (sample 17)
     - 77.03 / 74.90
     - 90.7 to 175.9
     - 4.04e-22 (sample 5)
     - (no row)
     - 6 to 9

Every sample meets its rows: tau at most 84 ps, the failure fraction at most 1.58e-21 and the slice's MTBF at
least 8e5 years. The rows name typ_1p20V_25C and slow_1p08V_125C, and slow_1p08V_125C is not the slowest condition
for resolution. With slow transistors at 1.08 V and -40 C, which no row covers, the first-stage loops are far
slower and the bank fails its MTBF target. The worst failure fraction, 4.04e-22 at slow, leaves a factor 3.9. The
stretch row's 55 ps is missed at slow by every sample, as the review expected (R13). Between the two settled runs
nearest balance the slave's delay after the master moved by -16.5 to +3.5 ps.

Cost: 235.4 and 192.3 CPU-seconds for ``arden_sync2_1`` (typ, slow) and 154.0 and 134.0 for ``arden_rstsync_1``,
11.9 core-minutes for both benches at both corners (``/usr/bin/time`` around ``signoff sim``), against 9.1
before the repair. The same runs on the code of commit 955209b, an hour earlier on an idle machine, took 10.5.
``signoff run signoff/arden.toml --only spec``, every spec row with both clock-to-Q spread rows and the reset
rows, took 913 CPU-seconds (15.2 core-minutes) and 119 s on 8 cores on 2026-12-24 with commit 01d1071, over the
plan's 14 core-minutes for the spec stage (pending). The 2 ns cycle at typ and the earlier cycle at slow cost more per
run, and the step of a twelfth of the slave's tau in place of a sixteenth (which moved tau by 0.1 % and T0 by
0.5 % against a 32nd on the nominal cells at typ) and the start of every run just before its earlier cycle take
some of it back.

Results, 200 samples
--------------------

``make mc200`` runs the same benches with seeds 1 to 200 through ``signoff sim`` at both corners and leaves
each table, each sample's logs and a histogram of ``tau_ps`` (text and SVG) in ``build/mc200``. The figures
come from the metastability half of that target's recipe, run by hand on 2026-12-24 from a clone of commit
b9cbb2d. Seeds 1 to 20 are the 20 samples above.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - with figures
     - tau_ps mean / sigma / greatest (ps)
     - fail_fraction, worst
     - samples past a row
   * - ``arden_sync2_1``, typ
     - 197 of 200
     - 40.16 / 1.08 / 43.54
     - 3.41e-40
     - none
   * - ``arden_sync2_1``, slow
     - 200 of 200
     - 74.44 / 2.37 / 82.13
     - 2.43e-21 (sample 147)
     - sample 147: fail_fraction 2.43e-21 and MTBF 5.2e5 years
   * - ``arden_rstsync_1``, typ
     - 198 of 200
     - 41.69 / 1.15 / 45.09
     - 3.78e-40
     - none
   * - ``arden_rstsync_1``, slow
     - 199 of 200
     - 77.45 / 2.43 / 85.30
     - 2.18e-21 (sample 60)
     - sample 190: tau 85.30 ps; sample 107: tau 84.15 ps and fail_fraction 1.71e-21; sample 60:
       fail_fraction 2.18e-21

- 6 of the 800 samples print failed measures, against 10 before the repair. ``arden_sync2_1`` at typ, samples 76
  and 178: the master's resolution time leaves its line by 0.055 and 0.032 tau against 0.03, with every run near
  balance settled, and sample 26: those runs span 2.98 tau against 3. ``arden_rstsync_1`` at typ, sample 108: the
  slave's delay after the master rises by 5.3 ps (0.13 tau) from the run 7.3e-14 s to the run 8.4e-15 s from
  balance, which the bench refuses because T0 taken from the nearer run would then be optimistic, and sample 176:
  the master's line is left by 0.049 tau. At slow, sample 104: by 0.113 tau. Each stays on the pending list.
- At slow the rows are missed in one sample of the data synchroniser and three of the reset synchroniser, as
  review row R24 expected from the 84 ps rows at mean plus about three sigma: the reset synchroniser's tau stands
  at 77.45 + 3.3 x 2.42 = 85.4 ps. The density step is where the first stages get faster. The worst
  data-synchroniser sample (147) pairs a master tau of 78.50 ps with a slave tau of 81.79 ps.
- Cost: 40.9 and 30.1 core-minutes for ``arden_sync2_1`` (typ, slow), 25.6 and 22.4 for ``arden_rstsync_1``, 119.0
  in all, 15.3 minutes on 8 cores (the ``STAGE`` lines of ``tools/stage.py``), against 79.4 before the repair.

tau_ps over the 200 samples, in 1 ps bins:

.. code-block:: text

   sync_meta, typ_1p20V_25C
   tau_ps, 197 samples with a value, 3 failed
           37 to       38     4  ####
           38 to       39    22  ######################
           39 to       40    70  ######################################################################
           40 to       41    55  #######################################################
           41 to       42    36  ####################################
           42 to       43     8  ########
           43 to       44     2  ##

   sync_meta, slow_1p08V_125C
   tau_ps, 200 samples with a value, 0 failed
           68 to       69     1  #
           69 to       70     3  ###
           70 to       71     7  #######
           71 to       72    15  ###############
           72 to       73    32  ################################
           73 to       74    34  ##################################
           74 to       75    33  #################################
           75 to       76    22  ######################
           76 to       77    27  ###########################
           77 to       78    14  ##############
           78 to       79     4  ####
           79 to       80     4  ####
           80 to       81     2  ##
           81 to       82     1  #
           82 to       83     1  #

   rstsync_meta, typ_1p20V_25C
   tau_ps, 198 samples with a value, 2 failed
           38 to       39     1  #
           39 to       40    11  ###########
           40 to       41    43  ###########################################
           41 to       42    68  ####################################################################
           42 to       43    48  ################################################
           43 to       44    21  #####################
           44 to       45     5  #####
           45 to       46     1  #

   rstsync_meta, slow_1p08V_125C
   tau_ps, 199 samples with a value, 1 failed
           70 to       71     1  #
           71 to       72     0
           72 to       73     4  ####
           73 to       74    10  ##########
           74 to       75    11  ###########
           75 to       76    35  ###################################
           76 to       77    28  ############################
           77 to       78    27  ###########################
           78 to       79    36  ####################################
           79 to       80    15  ###############
           80 to       81    18  ##################
           81 to       82     8  ########
           82 to       83     4  ####
           83 to       84     0
           84 to       85     1  #
           85 to       86     1  #

Second methods
--------------

Failure window by brute force
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/meta_window.py`` (``make meta-window``, a stage of ``make test``) runs the bench on the nominal
extracted ``arden_sync2_1`` at slow and then bisects the data offset on the edge that the bench prints (D
falling). At a shortened period T, with CLK falling T/2 after the capturing edge, the taken side of balance holds
three zones at T less the bench's setup: the first slave back on the old bit nearest balance (the master resolves
after CLK falls, when the slave's write has been cut off on the old side), then the band within half of VDD of
the slave's balance, then the new bit. Both ends of the band are bisected to below 1e-18 s (5e-19 s), and one run
in its middle must read the band. The kept side is probed 1e-16, 1e-14 and 1e-12 s from balance and must hold
the old bit. The runs of ``make meta-window`` on 2026-12-24, commit 955209b:

.. list-table::
   :header-rows: 1

   * - period
     - brute-force window (s)
     - bench's window (s)
     - bench over brute force
   * - 1.0 ns
     - 7.480e-14 (3.167e-13 to 3.915e-13 s from balance, 74 runs)
     - 1.611e-13
     - 2.154
   * - 1.4 ns
     - 2.900e-16 (2.007e-14 to 2.036e-14 s from balance, 33 runs)
     - 6.645e-16
     - 2.291
   * - 1.0 ns, step halved to 2.5 ps
     - 7.511e-14 (+0.43 %, 47 runs)
     -
     -

- The bench's window at a period is T0 exp(-(T/2) / tau_master - (T/2 - setup) / tau_slave) from its own
  figures (T0 13.54 ns, master tau 71.71 ps, slave tau 74.03 ps, setup 176.7 ps).
- The bench reads about 2 times safe. Its T0 comes from runs with CLK held high, so it misses the slave's write
  being cut off at CLK fall, which leaves part of the window back on the old bit. The band is therefore placed on
  that bias, 1.4 to 2.8, a factor of 2 from end to end (R30). A bench window doubled (4.3) or halved (1.08) falls
  outside it from any ratio inside it; ``tests/test_meta_window.py`` plants both and cases just inside and past
  each end.
- The kept side holds the old bit at every probe (the first slave -1.067 to -1.069 V from its balance), so the
  window is one-sided, as the bench finds.
- Halving the step moves the window by 0.43 %, inside the stage's 5 %.
- The stage took 129.8 CPU-seconds (2.16 core-minutes) on 2026-12-24, and 122.8 (2.05 core-minutes) in the
  clean-clone CI run of commit 01d1071, against its 3. That run read the same windows and ratios.

Slave tau
~~~~~~~~~

The same bisection at 1.0 ns reads the band a second time, 200 ps later, with CLK already low. The slave then
regenerates alone, so the window falls as exp(-t / tau_slave): 74.43 ps from the two windows against 74.03 ps
by the bench's divergence, +0.5 %. The stage fails past 5 %.

Second stage's setup
~~~~~~~~~~~~~~~~~~~~

``benches/meta_setup.py`` bisects, to 1 ps, the CLK edge after the slave's resolution in the slave run until
the second master takes the new value. We ran it on 2026-12-24 on the worst sample by failure fraction of each
cell and corner in ``make mc200``:

.. list-table::
   :header-rows: 1

   * - cell, corner, sample
     - by bisection (ps)
     - as the bench takes it (ps)
   * - ``arden_sync2_1``, typ, 147
     - 63.3
     - 90.1
   * - ``arden_sync2_1``, slow, 147
     - 139.5
     - 169.7
   * - ``arden_rstsync_1``, typ, 60
     - 46.7
     - 67.5
   * - ``arden_rstsync_1``, slow, 60
     - 120.9
     - 142.0

The bench's figure is 20.8 to 30.2 ps long in each, as it was 10.6 to 80.6 ps long for seed 1 before the repair.

Failure fraction by hand
~~~~~~~~~~~~~~~~~~~~~~~~

``arden_sync2_1`` at slow, sample 14 (the worst of the 20), from its printed T0 = 9436.93 ps, master tau
72.8772 ps, slave tau 80.307 ps and setup 176.191 ps: T0 f_clk = 2.35923; 2000 / 72.8772 = 27.4434 and
(2000 - 176.191) / 80.307 = 22.7105, so the fraction is 2.35923 exp(-50.1539) = 3.901e-22, as printed; the MTBF
is 1 / (25e6 x 3.901e-22) s = 3.249e6 years, as printed.

Master tau against divergence
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the nominal extracted ``arden_sync2_1`` at slow the bench fits 71.54 ps (D rising) and 71.71 ps (D falling),
against 71.2 ps by divergence from the DC balance point in ``benches/latch_tau.py`` (``doc/sync.rst``, after
extraction): +0.7 %.

Beside two kit flip-flops
-------------------------

``make meta-kit`` runs each metastability bench with 20 samples through ``signoff sim`` and then
``benches/meta_kit.py``, which runs the same bench, with each sample's own header (kit mismatch sections and
seed), on the chain of two sg13g2_dfrbpq_1 that ``arden/timing/chain.py`` writes around the netlist that
``signoff extract`` writes for the kit cell: ``sg13g2_dfrbpq_1_chain2`` beside ``arden_sync2_1`` and
``sg13g2_dfrbpq_1_chain2_tied`` (first D tied high, RESET_B as the data) beside ``arden_rstsync_1``. The kit
flip-flop's master pair is net4/net6, its slave pair net5/net2, its inverted clock clkneg, and the second
flip-flop's net4 stands for tm1. The search's first guess was fitted on our cells and starts 15 to 25 ps from
the kit's balance, so the kit runs may use 24 transients a sample; ours keep 18.

The repaired bench refuses most kit samples. ``benches/meta_kit.py`` on the 20-sample runs above (2026-12-24,
commit b9cbb2d) measured 0 of 20 samples of ``sg13g2_dfrbpq_1_chain2`` at typ and at slow, and 5 and 3 of 20 of
``sg13g2_dfrbpq_1_chain2_tied`` (tau 74.1 to 79.1 ps at typ and 138.4 to 162.2 ps at slow). In 72 of the 80
kit samples the first slave's delay after the master's resolution rises toward balance (by 20.5 and 37.3 ps in
the first samples at typ and slow), and in 8 the kept side resolves with no room for a second settled run. Both
follow from the kit flip-flop's slave, a transmission-gate latch that is transparent while CLK is high, so it
follows its master on either side of balance instead of being written once the master has resolved. The
bench's model of the first slave holds for our jamb-latch stages and not for that slave, so the comparison
below stands on the bench before the repair, and the kit chain's figures from the repaired bench stay on the
pending list.

The figures below come from the recipe of ``make meta-kit`` on 2026-12-23, run by hand after the views were
built, with the bench before the repair (commit 9f6e71f). Ranges over the samples with figures:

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

On that bench our first stages resolve about twice as fast as the kit flip-flop (tau about half at both corners), and at
slow their worst failure fraction is about nine orders of magnitude below the kit chain's: a slice of two kit
flip-flops at 250 MHz and 25 MHz data fails about every 39 s at slow in its worst sample, as architecture
section 8 estimated from the nominal netlist. The kit's one failed sample, seed 3 of the data chain at typ,
needed more than 24 transients. It is the kit's miss in our bench, not ours; no row judges the kit.
