=============
Design review
=============

arden-sync is a cell library on an 8-track row of IHP SG13G2 and a hard macro
tiled from it, which brings eight asynchronous bits and one asynchronous reset
into a 1.2 V clock domain. The plan for both went through a design review
before any design work, and each finding came with a failing case worked
through in numbers. The cases and figures below are those of *Design review of
the plan*, and the fixes are now part of the plan.

So far we have built the row template, the generator, ``arden_inv_1``,
``arden_tap_1``, ``arden_dfrq_1``, the routed row block and the schematics of
both synchronisers. Each case below whose test is not built yet is a row of
the pending list, which CI prints at the end of every run.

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
     - RESET_B gates the data input through a NAND2 of D and RESET_B. The
       master carries RESET_B in a gate that stays active while it holds
       (R9), and the slave carries it inside its own loop (R11). Every latch
       is therefore cleared in either clock phase (the plan, section 2).
     - For ``arden_dfrq_1``, the locked row ``dfrq_reset_hold`` on the
       extracted netlist at all three corners (peak 0.0035 of VDD at worst).
       For the synchronisers, the rows of benches ``sync_reset`` and
       ``rstsync_reset`` on their extracted netlists. They start from the operating point at full VDD with
       RESET_B low (R12), run CLK with D high and bound the peak of v(Q)
       below 10 % of VDD at all three corners.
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
     - The kit's DRC on the routed row block (signoff's routed check). In
       that block the router lands Via1 cuts on the output pin of
       ``arden_inv_1`` at tracks 1 and 7, in upright and flipped rows, and
       ``flow/rowblock/track_vias.py`` fails the build when there is none.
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

A second review of the plan added R9 and R10. Both follow from the plan's
text, and nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - \#
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - R9
     - Reset released while CLK is high. Both masters of ``arden_rstsync_1``
       hold 1 and CLK stops high. RESET_B falls and the slaves pull Q low,
       but the closed masters have no reset device and keep their 1. When
       RESET_B rises with CLK still high, the transparent slaves copy the
       masters and Q returns to 1 without a clock edge, so the bank is
       released asynchronously with old data. A short reset pulse inside one
       high phase does the same. The hold rows never release RESET_B, so they
       cannot see it.
     - Breaks a requirement.
     - The master carries RESET_B in a gate that stays active while it holds:
       either a forward NAND2 whose output the slave samples, or a NAND2 in
       the clocked feedback together with the input NAND2. Tau is measured
       again after the change (the plan, section 2).
     - For ``arden_dfrq_1``, its release and capture rows pass on the
       extracted netlist at all three corners, and so do both synchronisers'.
       The locked rows ``dfrq_release_clk_high``, ``sync_release_clk_high``
       and ``rstsync_release_clk_high`` bound the peak of Q below 10 % of
       VDD from a release with CLK high until the rise that may first set Q,
       and the ``_capture_after_high`` rows require Q above 90 % after it, at
       all three corners.
   * - R10
     - The tiler writes the macro's GDS wiring, SPICE schematic and
       structural Verilog from one instance list. If that list exchanges
       Q[4] and Q[5], or resets slice 3 from the raw RESET_B, LVS passes
       (layout equals schematic) and the logic check passes (extracted
       netlist equals structural Verilog). Nothing states the macro's
       function on its own.
     - Breaks a requirement.
     - A short behavioural model of the macro, written from the port table
       and never generated, is the logic model of the bank's sign-off
       configuration. The structural netlist stays a separate output for the
       integration block (the plan, section 6).
     - Not built yet (no tiler); listed in the pending list. Signoff's logic
       check of the bank against the behavioural model will cover it, with a
       planted fault that exchanges two Q bits in the tiler's instance list
       and must fail logic.

Revised reset scheme
====================

A review of the revised reset scheme ran short ngspice cases on a transistor
model of the plan and on the kit's flip-flop, and added R11 to R14.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - \#
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - R11
     - A slave whose reset acts only on its output gate (Q = s2 AND RESET_B)
       passes the hold row (0.002 of VDD) and both CLK-high release rows
       (0.002 and 1.00) at the slow corner. With Q = 1, CLK stopped low and
       RESET_B pulsed low from 13 to 16 ns, Q returns to 1.00 of VDD at the
       release with no clock edge. A pulse inside one low phase would release
       the bank asynchronously.
     - Breaks a requirement.
     - The slave carries RESET_B inside its loop, and every release bench
       also releases with CLK stopped low (the plan, section 2).
     - For ``arden_dfrq_1``, its CLK-low release and capture rows pass on
       the extracted netlist at all three corners, and so do both
       synchronisers'. The locked rows
       ``dfrq_release_clk_low``, ``sync_release_clk_low`` and
       ``rstsync_release_clk_low`` and their ``_capture_after_low`` rows, at
       all three corners.
   * - R12
     - A hold bench that ramps the supply reads Q while its pull-up conducts
       before any reset path holds it. The kit's sg13g2_dfrbpq_1 reads 0.129
       to 0.172 of VDD with a 1 ns ramp (0.118 with 10 ns, 0.097 with
       100 ns), so a correct cell fails the 0.1 bound or passes it depending
       on the ramp chosen.
     - Breaks a requirement, because a correct design fails.
     - The hold benches start from the operating point at full VDD with
       RESET_B low, and the locked hold rows now say so (the plan,
       section 2).
     - ``benches/dfrq_reset.sp`` starts from the operating point at full VDD,
       and its row passes at all three corners. The synchroniser hold benches
       are not built yet and are listed in the pending list.
   * - R13
     - A loaded transmission-gate loop at the slow corner on the schematic
       reads 101.6 ps with an inverter against 106.5 ps with a NAND2 at unit
       size, 78.2 against 82.2 ps at three times and 69.9 against 73.7 ps at
       six times. At three times the loop sits 2 ps under the 84 ps row
       before extraction, which added 26 % to the kit's flip-flop at the slow
       corner.
     - Costs margin, and may break the tau rows.
     - Each loop is sized as a whole against the slave's load, and both taus
       are budgeted on the schematic before layout with room for extraction.
       The synchroniser stages may be sized apart from ``arden_dfrq_1`` (they
       became jamb latches, R15 to R18), and the 55 ps stretch row is expected
       to stay a listed miss (the plan, section 2).
     - The flip-flop's tau tables before layout (``doc/dfrq.rst``) and after
       extraction, with a second method (``doc/flipflop_timing.rst``). The tau
       rows of the synchronisers are not built yet and are listed in the
       pending list.
   * - R14
     - The stage budget added up to exactly 100 core-minutes against a bound
       of under 100, had no line for the 18 nominal reset-row runs, and
       neither the budget nor the fault table held R10's fault. A 30 ns
       release transient of 18 flip-flops took 29 s of CPU.
     - Cosmetic.
     - Budget lines for the reset rows and the bank's fault, 98 in all, and
       R10's fault in the fault table (the plan, sections 10 and 12).
     - CI's stage times, which ``.ci/run`` prints for each stage.

Jamb-latch synchroniser stage
=============================

A schematic probe showed that no transmission-gate loop reaches the locked
84 ps tau at the slow corner after extraction, so each synchroniser stage
became a master and a slave jamb latch. A review of that stage reproduced the
probe's 64.4 ps on the schematic first, then added R15 to R18.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - \#
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - R15
     - With one write stack per latch (clock over D on one node, reset on the
       other), nothing writes a 0. Once the master holds 1 and D falls, the
       master's other node has only the loop NMOS and the reset NMOS to pull
       it down, both with their gates at 0, so Q stays 1 until RESET_B. The
       hold and release rows run D high and the clock-to-Q and meta benches a
       rising D, so no row sees it.
     - Breaks a requirement.
     - Two write stacks per latch: D and DB in the master, the master's
       buffered nodes in the slave. The clock-to-Q and meta benches take a
       falling D as well (the plan, sections 2 and 8).
     - Not built yet; listed in the pending list. Signoff's logic check of
       both synchroniser cells, and the meta bench's falling-D point.
   * - R16
     - With complementary stacks and the slave's write devices (3.75 um
       each) hung on the master's nodes, the master's tau at the slow corner
       is 77.1 ps at three times (41.9 ps typical) and 80.5 ps at four times
       with a write of 3 and a reset of 2. Larger stages are worse, because
       the write devices grow with them. With 25 % for extraction this is
       about 96 ps against the 84 ps row.
     - Breaks the tau rows.
     - Small inverters carry the master's nodes to the slave's stacks, and
       the write and reset devices are the least that the static check
       allows (2 and 1 times the base). That gives 66.7 ps at three times and
       60.3 ps at four on the schematic. Both loops are budgeted at 65 ps
       before layout (the plan, section 2).
     - Not built yet; listed in the pending list. The tau rows, and the
       synchroniser's pre-layout tau table.
   * - R17
     - A stick count of the NMOS row gives 92 NMOS gates, about 92 sites and
       148 um2 for a stage with complementary stacks at three times, against
       85 um2 (52 sites) for the whole cell and the plan's 40-site slice. Two
       times would fit but fails tau (75.1 ps).
     - Breaks the area goal.
     - Tau comes first. Width moves into the PMOS row where it can, the goal
       stands, and it becomes a listed miss with its measured area if the
       layout exceeds it. A slice over 36 sites gets tap columns at both
       macro edges (the plan, sections 2 and 6).
     - The goals check on the drawn cells, which measures 109.67 and 103.22
       um2 and keeps both goals in the pending list as misses. The tiler's
       tap-distance check is not built yet and is listed there too.
   * - R18
     - Disabling the write with RESET_B as a third series device raises the
       least write width from 1.73 to 2.57 times the base at sf, 1.08 V and
       -40 C (1.34 to 1.95 at ss and 125 C), so a write of 2.5 never writes
       there.
     - Costs margin.
     - Stacks stay two devices high. Only the first master takes outside
       data, through a NAND2 of D and RESET_B, so a write during reset writes
       the reset value. The reset synchroniser's first master takes RESET_B
       as its D (the plan, section 2).
     - ``benches/margin.py`` over tt, ss, ff, sf and fs, three supplies and
       three temperatures on both synchronisers' schematics, decided at 1.2
       by ``make test`` and bisected by ``make margin``: least margin 1.43
       (reset) and 1.40 (write) at sf, 1.08 V and -40 C on the revised
       circuit (``doc/sync.rst``).

The reviewers of the revised scheme and of the jamb-latch stage also worked
through cases that held: both reset options keep the R1 and R9 cases low node
by node, a release with CLK high passed at all three corners on the forward
NAND2 model and on the kit's flip-flop, RESET_B falling 10 ps before a CLK
rise with D high gave no glitch on Q, a per-latch reset with the write
disabled holds the R1, R9 and R11 cases, and the shared clock inverters
overlap at CLK fall for less time than a master write plus a slave write.

Revised synchroniser stage
==========================

A review of the revised synchroniser (a jamb-latch first stage and the
flip-flop's transmission-gate pair as its second stage) read the plan and ran
short ngspice simulations of the probe netlists. Its findings are below, with
what now covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - \#
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - R19
     - SPICE and netgen ignore case, so the input inverter's output net
       ``d`` of the synchroniser builder was the port D. With RESET_B low
       and D pulled high through 5 kOhm, the ``arden_sync2_1`` schematic held
       D at 0.32 V and drew 175 uA. In a probe of the revised circuit, the
       second stage's devices ``nd`` and ``pd`` replaced the input inverter's
       devices of the same names, so the first master's set stack saw the raw
       D pin and fought the reset. The hold and release rows still passed,
       and the logic test drives D from an ideal source.
     - Breaks a requirement.
     - The input inverter drives ``din``. The schematic builder refuses an
       internal net whose name is a port's in another case, or another net's,
       and an instance name used twice in any case.
     - ``tests/test_schematic_builder.py`` (each refusal, and the old
       netlist's clash). ``benches/pin_current.py``, run by ``make test`` on
       the schematic netlist of every cell with inputs and on the extracted
       netlist of every drawn one. The old netlist, kept as
       ``tests/cases/sync2_input_on_pin.spice``, fails it
       (``tests/test_pin_current.py``).
   * - R21
     - ``make test`` ran the margin check's full bisection, 28.8 and 22.8
       CPU-minutes for the two cells, with no line in the CI budget. With it
       CI came to about 123 core-minutes, which is over 60 minutes on a
       2-core machine.
     - Breaks a requirement.
     - CI decides the 1.2 margin with one trial per operation and condition
       at the drawn width over 1.2, which must flip the latch, and one trial
       per operation at the low window edge at one condition, which must
       hold. The bisection stays in ``make margin`` for the report table in
       ``doc/sync.rst``. Budget line of 3 core-minutes.
     - ``make margin-check`` in ``make test``, with its stage times printed.
       Decision and bisection tests on the stand-in latches in
       ``tests/test_margin.py``.
   * - R20
     - With the second stage's transmission gate on one buffer of the first
       slave and the other buffer unloaded, the first slave read 67.3 ps at
       the slow corner on the schematic, and 82.8 to 84.1 ps with the 23 to
       25 % that extraction added to the flip-flop, past the 84 ps rows.
     - Costs margin, and may break the tau rows.
     - The second stage's data comes from a 0.42/0.64 um inverter on md2b,
       and md2 drives an identical inverter, so both nodes of the first
       slave carry the same load. With the 0.30 um buffers that the
       generator can draw and the doubled data devices, the first slave
       reads 64.5 ps at slow on the schematic.
     - The tau table in ``doc/sync.rst`` from ``make sync-taus``. The
       figures after extraction and the 78 ps budget on the extracted
       first-stage loops wait on the layouts and are listed in the pending
       list.
   * - R22
     - The locked ``rstsync_tau`` row read as the larger loop time constant
       of the whole cell, while ``sync_tau`` names the first stage. The
       second stage's loops read 89.6 and 131.7 ps at slow, so a bench that
       measured every loop would fail a row that the failure fraction does
       not depend on.
     - Breaks a requirement as worded.
     - The locked row now names the first stage's two loops, as
       ``sync_tau`` does, and the second stage's loops are reported beside
       them.
     - The locked limits, taken again by CI's lock check. The tau table in
       ``doc/sync.rst`` reports all four loops. The reset synchroniser's
       meta bench is not written yet and is listed in the pending list.
   * - R23
     - 53 sites of 0.48 by 3.36 um are 85.48 um2, over the 85 um2 goal. The
       widest cell that meets the goal is 52 sites.
     - Cosmetic.
     - The target is 52 sites.
     - signoff's goals check on the drawn cells. The synchronisers are drawn
       at 68 and 64 sites (109.67 and 103.22 um2), so both goals stay in the
       pending list with their measured areas.
   * - R28
     - The brute-force window of the extracted ``arden_sync2_1`` at slow
       without mismatch read 0.27 to 0.34 times the bench's formula. The kept
       side never resolves, so the factor 2 of T0 counted a side that does
       not exist, and the first slave is cut off mid-write when CLK falls.
       With no earlier CLK pulse the slave's write-stack node started near
       0 V instead of about 0.48 V, and T0 read low by 1.25 to 2.04 times.
     - Breaks a requirement (a second simulation must catch a factor of 2).
     - Every run starts from a running clock, T0 counts only the sides that
       resolve, and one resolution level serves clock-to-Q, the follow and
       the setup. The brute-force window is the figure's second simulation
       in CI, held to a band no wider than a factor of 2 end to end.
     - ``make meta-window`` in ``make test`` (``benches/meta_window.py``)
       and its planted windows at 2 and 0.5 times in
       ``tests/test_meta_window.py``. The earlier cycle's effect per cell
       and edge is in ``doc/mismatch.rst`` (Running clock).
   * - R29
     - 4 of the 80 samples of the CI rows and 10 of the 800 of
       ``make mc200`` printed failed measures: the first slave's clock-to-Q
       slope 26 to 29 % below the master's tau, or more than 12 transients.
     - Breaks a requirement (the rows cannot pass).
     - The slope bound is replaced by one on the slave's delay after the
       master's resolution, which may fall near balance but not rise by
       more than 0.1 tau. The transient bound is 18, with its cost in
       ``doc/mismatch.rst``.
     - The metastability rows at 20 samples in CI and at 200 in
       ``make mc200``, and the stand-in cases of ``tests/test_meta.py``
       (a delay that falls, one that rises, just inside and past the
       bound).
   * - R30
     - With the running clock and a one-sided T0 the brute-force window
       read 2.03 to 2.30 times below the bench's, because the bench's T0
       comes from runs with CLK held high. A band of "within a factor of 2"
       would fail a sound bench and could not catch one wrong by just under
       2.
     - Breaks a requirement.
     - The band is 1.4 to 2.8, placed on the bias that ``doc/mismatch.rst``
       states with its cause.
     - ``make meta-window`` and the planted windows at 2 and 0.5 times,
       which fall outside the band from any ratio inside it.
   * - R31
     - A running clock of one 4 ns cycle put the capturing edge at 4.44 ns,
       past the bench's stop at 5 ns from t = 0.
     - Breaks a requirement (every slow sample would fail).
     - Each master run stops 4.5 ns after its capturing edge. The earlier
       cycle is 2 ns at typ, where 1 ns read T0 up to 5.1 % below a 4 ns
       cycle, and 1 ns at slow, where the brute-force window came within
       0.9 % of a 1.5 ns cycle. At slow the nominal cell fails the bench's
       master fit with a 4 ns cycle, so that comparison is on the pending
       list.
     - ``test_a_run_resolves_just_inside_and_past_its_bound`` with earlier
       cycles of 1 and 4 ns, and the metastability rows in CI.
   * - R32
     - A 4 ns earlier cycle would raise the metastability rows to about 19
       core-minutes against the spec stage's 14, and a brute force over
       both edges with the step halved to about 6 against 2.
     - Costs margin.
     - An earlier cycle of 1 ns at slow and 2 ns at typ, the step a twelfth
       of the slave's tau, and the brute force on the printed edge only.
     - The stage times of the clean-clone run in ``doc/mismatch.rst``
       (Cost) and the pending list where a line is exceeded.
   * - R33
     - ``candidates()`` held exact twin grid points, so the golden section
       about one twin could only look below it. The nominal
       ``arden_rstsync_1`` at slow stopped on a balance 12 fs low and read
       tau 79.47 ps against 76.77 ps by bisection.
     - Costs margin.
     - Each grid point appears once, and balance, intercept and tau are
       fitted together only from five runs.
     - ``test_a_balance_just_above_a_former_twin_is_found``,
       ``test_a_search_with_its_balance_just_above_a_former_twin`` and
       ``test_tau_is_fitted_with_the_balance_from_five_runs``.
   * - R34
     - Slow transistors at 1.08 V and -40 C slow the first-stage loops far
       more than slow_1p08V_125C, and the bank fails its MTBF target. No
       document said so.
     - Breaks no requirement.
     - Documents only; no row covers it.
     - No check.
