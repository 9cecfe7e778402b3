=============
Design review
=============

arden-sync is a cell library on an 8-track row of IHP SG13G2 and a hard macro
tiled from it, which brings eight asynchronous bits and one asynchronous reset
into a 1.2 V clock domain. The plan for both went through a design review
before any design work, and each finding came with a failing case worked
through in numbers. The cases and figures below are those of *Design review of
the plan*, and the fixes are now part of the plan.

At this stage we are building only the row template, the generator,
``arden_inv_1`` and ``arden_tap_1``. None of the tests that cover the cases
below exists yet, with the exception of the CI stage timer. Each missing test
is a row of the pending list, which CI prints at the end of every run.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - \#
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - R1
     - With reset applied only in the feedback gates, RESET_B low and D high
       with CLK running let the master follow D while CLK is low, and the
       slave passes that value on at every CLK rise. Q rose to 1.21 V for 93
       to 169 ps at the typical corner and to about 1.1 V for 118 to 257 ps at
       the slow corner. In the reset synchroniser this would release the bank
       while reset is held.
     - Breaks a requirement.
     - A NAND2 of D and RESET_B gates the data input, the slave loop carries
       RESET_B, and the master loop has no reset device (the plan, section 2).
     - Not built yet; listed in the pending list. The locked reset-hold rows
       (``dfrq_reset``, ``sync_reset``, ``rstsync_reset``) will cover it by
       bounding the peak of v(Q) below 10 % of VDD from power-up at all three
       corners.
   * - R2
     - The stage budget added up to exactly 60 minutes on 8 cores. On a
       2-core machine the parallel stages take four times as long (about
       171 minutes). The two metastability benches alone needed 25 minutes on
       8 cores, and the macro characterisation had no budget at all.
     - Breaks a requirement.
     - The budget is counted in core-minutes, 100 in total. A metastability
       sample is capped at 12 transients of at most 5 ns that stop once the
       latch resolves, and the macro is characterised on 3 x 3 tables (the
       plan, section 12).
     - The CI stage timer is built, and ``.ci/run`` prints wall and CPU time
       for each stage. Timing the first run of each bench on its extracted
       netlist is not built yet; listed in the pending list.
   * - R3
     - The stock ORFS power grid for ihp-sg13g2 has Metal1 followpins and
       TopMetal stripes at a 75.6 um pitch, connected from Metal1 to TopMetal1
       only. It never reaches the macro's Metal4 power pins, and for more than
       half of the placements no stripe crosses a 37 um macro.
     - Blocks the integration block.
     - The integration block has its own PDN script with a macro grid
       (Metal5 straps from Metal4 up to TopMetal1) and a halo sized for the
       macro (the plan, section 6).
     - Not built yet; listed in the pending list. The PDN script in
       ``flow/top`` will be covered by ``signoff run`` on the integration
       block, through its grid and macros checks.
   * - R4
     - With 0.28 um rails, a router's Via1 landing on a pin at track 1 (pad
       edge at y = 0.315 um) is 0.175 um from the VSS rail edge at 0.14 um,
       which is below M1.b (0.18 um). Track 7 has the same problem against
       VDD. The DRC of a single cell cannot see it.
     - Breaks the routed check.
     - The rails are 0.26 um wide, which leaves 0.185 um (the plan,
       section 1).
     - Not built yet; listed in the pending list. The kit's DRC on the routed
       row block will cover it, with a pin on track 1 in a cell abutted in
       that block.
   * - R5
     - The kit's LVS deck connects wells to the supplies only through taps.
       A tapless ``arden_inv_1`` extracts with its NWell and substrate as
       floating bulk nets and fails against every variant. The same cell with
       an ntap and a ptap matched all four.
     - Breaks requirement 5 of the statement of work.
     - Each study wrapper abuts ``arden_tap_1`` to the cell under study (the
       plan, section 7).
     - Not built yet; listed in the pending list. The LVS study table, with
       all four MOS4 variants for each cell, will cover it.
   * - R6
     - A slice of 37 sites leaves only about 0.1 um of the 18 um tap
       distance, and a more realistic slice of 41 sites places active area
       19.8 um from the centre tap. The plan had no guard against this.
     - Costs margin and breaks the tap rule.
     - A slice wider than 36 sites gets a tap column at each macro edge as
       well. The tiler measures the distance from every active shape to the
       nearest tap and stops with an error past 18 um (the plan, section 6).
     - Not built yet; listed in the pending list. Tiler tests with a tap
       distance just past 18 um will cover it, together with the kit's DRC on
       the macro.
   * - R7
     - The failure fraction used the master loop's tau over the whole clock
       period, although the slave loop holds a metastable state while CLK is
       low. For the kit flop the master reads 63.9 and 116 ps and the slave
       65.6 and 125 ps (typical and slow), which made the fraction 3.3 times
       optimistic. A tuned master with a kit-like slave would have read
       3.4e-23 against a true 5.7e-20, which is 36 times over the limit.
     - Breaks a requirement.
     - Every sample measures both loops, ``tau_ps`` is the larger of the two,
       and the failure fraction applies each tau over its own half period
       (the plan, section 8).
     - Not built yet; listed in the pending list. The spec rows
       ``sync_tau`` and ``sync_fail_fraction`` will cover it, with a second
       check of both taus against a divergence transient.
   * - R8
     - ngspice passes ``$&`` values to ``alterparam`` with 6 significant
       digits, so near 2 ns the data edge can only move in 10 fs steps. The
       bisection then settles on the wrong side, and a fit over identical
       runs collapses toward tau = 0, which passes a row that has only a
       maximum.
     - Breaks a requirement, because a measure that cannot be made must fail.
     - The offset is its own parameter added to the clock edge, the
       bisection stops near 1e-13 s, and the fit is kept only when it is
       monotonic over three tau with a small residual. Otherwise the measure
       fails. The locked tau rows also gain a lower bound of 5 ps (the plan,
       section 8).
     - Not built yet; listed in the pending list. A bench test with offsets
       below the ``alterparam`` step, which must fail, will cover it.

The review also found sound the template's vertical rule budget, the
inverter's fit in 3 sites, the area goals, the clock tree load and rail
current, the MTBF arithmetic of the limits and the way the planted faults turn
into failures. The stretch tau row moved from 45 ps to 55 ps, because 45 ps is
at the floor of an unloaded inverter pair.

Second review
=============

A second review of the plan added two cases. Both come from reading the plan
alone, and nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - \#
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - S1
     - A reset released while CLK is high brings the old data back. With CLK
       high the master latch is closed and holds 1. RESET_B falls and the
       slave forces Q low, then RESET_B rises while CLK is still high. The
       slave is transparent to the master at that point, so Q returns to 1
       without a clock edge. In ``arden_rstsync_1`` this releases the bank
       asynchronously. The reset-hold benches never release RESET_B, so they
       cannot show it.
     - Breaks a requirement.
     - RESET_B also enters the master's clocked feedback gate, which becomes
       a NAND2, and the input NAND stays. This replaces the rule that the
       master loop holds no reset device (the plan, section 2). A new bench
       pulses RESET_B with CLK held high and requires Q to stay low after the
       pulse. Tau is measured again, because the gate adds load to the master
       loop.
     - Not built yet (the flip-flop is not drawn); listed in the pending list
       as ``plan:case:reset_release_clk_high``.
   * - S2
     - Every view of the macro comes from one instance list in the tiler. A
       wiring error in that list (Q[4] and Q[5] exchanged, or slice 3 tied to
       the raw RESET_B in place of the synchronised one) reaches the layout,
       the schematic and the Verilog alike, so it passes LVS and the logic
       check.
     - Breaks a requirement.
     - A short behavioural Verilog model of the macro, written by hand from
       the port table (the plan, section 6), serves as the model in the
       bank's sign-off configuration. The structural netlist stays a separate
       output of the tiler.
     - Not built yet (the tiler is not built); listed in the pending list as
       ``plan:case:macro_behavioural_model``.
