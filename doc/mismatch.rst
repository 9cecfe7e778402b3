Mismatch
========

The bank's worth is a metastability figure proved under device mismatch, so both synchronisers run their
benches with the kit's mismatch sections (``mos_tt_mismatch`` and ``mos_ss_mismatch`` of
``cornerMOSlv.lib``, which signoff puts in front of each deck with a fixed seed per sample) on the netlists
that ``signoff extract`` writes. This note covers what is built so far: the clock-to-Q spread of both cells.
The metastability benches, and with them the rows ``sync_tau``, ``sync_fail_fraction``, ``sync_mtbf``,
``rstsync_tau``, ``rstsync_fail_fraction`` and ``sync_tau_stretch``, are not written yet and stand on the
pending list; so does the comparison with two of the kit's sg13g2_dfrbpq_1 in series.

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
