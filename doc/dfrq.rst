============
arden_dfrq_1
============

``arden_dfrq_1`` is the library's D flip-flop with an asynchronous active-low reset. Q takes D at the
rising edge of CLK, and RESET_B low clears Q at once in either clock phase. It is a transmission-gate
master-slave design of 26 devices, all ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with L = 130 nm. Its
schematic is ``cells/dfrq.py``, which builds the master, the slave and the output inverter with
``flip_flop_stage`` in ``arden/schematic/flipflop.py``, the function that also builds the synchronisers'
second stage.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - RESET_B
     - input
     - asynchronous clear, active low
   * - Q
     - output
     - the stored bit
   * - VDD, VSS
     - inout
     - power

Circuit
=======

- Two inverters make the local clocks: cn from CLK and cp from cn.
- The master's input transmission gate (nd, pd) carries D onto m1 while CLK is low. The forward gate is a
  NAND2 of m1 and RESET_B whose output is m2. While CLK is high a clocked inverter from m2 (pmf, pmc, nmc,
  nmf) holds m1.
- The slave's transmission gate (nsl, psl) carries m2 onto s1 while CLK is high. s2 is the inverse of s1,
  and while CLK is low a clocked NAND2 of s2 and RESET_B holds s1. Its pull-up for RESET_B (psr) is not
  clocked, so the clear acts in both phases.
- Q is the inverse of s1, so Q equals D after the edge.

Every device keeps its drain toward the node it switches, and both transmission gates have their drains on
the latch node they drive (m1 and s1). Each device is one finger, no wider than the 1.07 um of the active
rows, and the cell uses three widths.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W (um)
     - gate
     - drain
     - source
   * - ncn
     - NMOS
     - 1.00
     - CLK
     - cn
     - VSS
   * - pcn
     - PMOS
     - 1.00
     - CLK
     - cn
     - VDD
   * - ncp
     - NMOS
     - 1.00
     - cn
     - cp
     - VSS
   * - pcp
     - PMOS
     - 1.00
     - cn
     - cp
     - VDD
   * - nd
     - NMOS
     - 0.42
     - cn
     - m1
     - D
   * - pd
     - PMOS
     - 0.42
     - cp
     - m1
     - D
   * - nm2
     - NMOS
     - 1.00
     - m1
     - m2
     - ma
   * - nmr
     - NMOS
     - 1.00
     - RESET_B
     - ma
     - VSS
   * - pm2
     - PMOS
     - 1.00
     - m1
     - m2
     - VDD
   * - pmr
     - PMOS
     - 0.42
     - RESET_B
     - m2
     - VDD
   * - pmf
     - PMOS
     - 0.74
     - m2
     - mb
     - VDD
   * - pmc
     - PMOS
     - 0.74
     - cn
     - m1
     - mb
   * - nmc
     - NMOS
     - 0.74
     - cp
     - m1
     - mc
   * - nmf
     - NMOS
     - 0.74
     - m2
     - mc
     - VSS
   * - nsl
     - NMOS
     - 0.74
     - cp
     - s1
     - m2
   * - psl
     - PMOS
     - 0.74
     - cn
     - s1
     - m2
   * - ns2
     - NMOS
     - 0.42
     - s1
     - s2
     - VSS
   * - ps2
     - PMOS
     - 0.42
     - s1
     - s2
     - VDD
   * - psf
     - PMOS
     - 0.42
     - s2
     - sa
     - VDD
   * - psc
     - PMOS
     - 0.42
     - cp
     - s1
     - sa
   * - psr
     - PMOS
     - 0.42
     - RESET_B
     - s1
     - VDD
   * - nsc
     - NMOS
     - 0.42
     - cn
     - s1
     - sb
   * - nsf
     - NMOS
     - 0.42
     - s2
     - sb
     - sc
   * - nsr
     - NMOS
     - 0.42
     - RESET_B
     - sc
     - VSS
   * - nq
     - NMOS
     - 0.74
     - s1
     - Q
     - VSS
   * - pq
     - PMOS
     - 1.00
     - s1
     - Q
     - VDD

Sizing
------

We sized the cell for area and CLK to Q. Width costs no area while every device stays one finger, so the
devices on the clock path are wide: both clock inverters and the NAND2, which drives s1 through the slave's
gate at every rising edge, are 1.00 um. The slave's gate, the master's clocked inverter and the output NMOS
are 0.74 um, and the output PMOS is 1.00 um. Everything else is 0.42 um. The slave loop stays at 0.42 um
because s1 lies on the CLK to Q path, and every device added to it loads that path. The loop time constants
are reported below, and no row binds them.

Reset
=====

The clear never fights a conducting path. In each state below the reset devices pull the same way as
whatever else drives the node, so the cell has no ratio to check.

- **CLK low.** The master follows D, but RESET_B low holds m2 at 1 through pmr whatever m1 is. In the slave,
  psr pulls s1 to 1 and nsr cuts the NMOS stack, so Q falls. After the release the slave's NAND2 sees
  s2 = 0 and keeps s1 at 1, so Q stays low until the next CLK rise copies m2 (review row R11).
- **CLK high.** RESET_B low takes m2 to 1, and the master's clocked inverter then drives m1 to 0. The slave
  is transparent and carries m2 = 1 onto s1, where psr pulls the same way, so Q falls. After the release m1
  is still 0, so the NAND2 keeps m2 at 1 and the master's feedback keeps m1 at 0. Q stays low until the next
  CLK rise (review row R9).
- **Held, with CLK running.** m2 is 1 in both phases, so the slave copies a 1 at every rising edge and Q
  stays low whatever D does (review row R1).

Loop time constants
===================

``benches/latch_tau.py`` measures the time constant of any latch loop by divergence from its balance
point. It holds the pins in the given states and forces the first latch node with a voltage source in a DC
sweep, with the loop left closed. The source carries no current only where the loop's own drive agrees with
the forced level, and of those points the balance point is the only one where the current crosses zero
upward. A transient then starts there with 1 mV of difference split across the two nodes, and tau is the
inverse slope of ln \|(v1 - v2) - (v1 - v2 at balance)\| against time while that deviation grows from 10 to
200 mV. The whole flip-flop is simulated, so the slave loads the master as in use. The script fails when the
sweep finds no single balance point, when the deviation does not grow through the window, changes sign or
falls back inside it, when the window holds fewer than 20 points, when ln departs from the fitted line by
more than 0.05, and when ngspice fails or writes a missing or garbled file.

The master loop (m1, m2) is measured with CLK high and the slave loop (s1, s2) with CLK low, both with
RESET_B high and D low. The kit's sg13g2_dfrbpq_1 is measured the same way from the kit's SPICE netlist,
its master on net6 and net4 and its slave on net5 and net2. Both are schematics with no wiring.

.. list-table::
   :header-rows: 1

   * - loop
     - corner
     - arden_dfrq_1 (ps)
     - sg13g2_dfrbpq_1 (ps)
   * - master, CLK high
     - typ_1p20V_25C
     - 50.5
     - 63.8
   * - master, CLK high
     - slow_1p08V_125C
     - 89.6
     - 117.2
   * - slave, CLK low
     - typ_1p20V_25C
     - 70.0
     - 66.3
   * - slave, CLK low
     - slow_1p08V_125C
     - 131.7
     - 125.8

The figures come from ``make taus`` on 2026-12-22. The kit's figures lie within 1.1 % of those in review
row R7 (63.9 and 116 ps for the master, 65.6 and 125 ps for the slave). Our master is faster than the kit's
because its clocked inverter and NAND2 are wider, and on the schematic our slave is 5 % slower because its
loop is kept small for CLK to Q. After extraction the gap is wider: s1 carries 3.1 fF of wiring, and our
slave reads 83.6 and 161.8 ps against the kit's 65.9 and 127.0 ps (``doc/flipflop_timing.rst``). No row binds
the flip-flop's taus, and the synchronisers use other stages.

Reset benches
=============

Both benches are plain decks for ``signoff``, listed as ``[[bench]]`` entries in ``signoff/arden.toml``.

- ``benches/dfrq_reset.sp`` starts from the operating point at full VDD with RESET_B already low, because
  a supply ramp lets Q's pull-up conduct before any reset path holds it (review row R12). It then runs CLK
  at 250 MHz with D high for four cycles and prints the peak of v(Q) over VDD.
- ``benches/dfrq_release.sp`` clears the cell, loads a 1 at two rising edges and stops CLK high. RESET_B
  falls at 7.5 ns and rises at 9 ns, and CLK rises again at 14 ns. CLK then stops low, RESET_B falls at
  17.5 ns and rises at 19 ns, and CLK rises at 22 ns. For each phase the bench prints the peak of v(Q) over
  VDD from the release until the next CLK rise starts, and v(Q) over VDD 1.5 ns after that rise, so a cell
  stuck at 0 fails as well.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - dfrq_reset_hold
     - dfrq_reset.q_peak_frac
     - -0.1 to 0.1
     - 0.0044
     - 0.0040
     - 0.0049
   * - dfrq_release_clk_high
     - dfrq_release.q_peak_high_frac
     - -0.1 to 0.1
     - 0.0030
     - 0.0033
     - 0.0027
   * - dfrq_capture_after_high
     - dfrq_release.q_end_high_frac
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000
   * - dfrq_release_clk_low
     - dfrq_release.q_peak_low_frac
     - -0.1 to 0.1
     - 0.0010
     - 0.0014
     - 0.0008
   * - dfrq_capture_after_low
     - dfrq_release.q_end_low_frac
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000

The figures come from ``signoff sim signoff/arden.toml BENCH --schematic --corner CORNER`` for each bench
and corner on 2026-12-22, on the schematic netlist. The small peaks are CLK edges coupling into Q through
the slave. Timed by ``tools/stage.py`` in the same runs, one run of ``dfrq_reset`` took 4.2 to 5.1 s of CPU
and one of ``dfrq_release`` 5.2 to 5.7 s, of which ngspice's analysis was 1.7 to 2.1 s and 2.4 to 3.0 s
(review row R2).

Since the cell is drawn, signoff runs both benches on the netlist that ``signoff extract`` writes, and all
five rows hold at every corner. The ``signoff run signoff/arden.toml`` of 2026-12-22 that first judged the
layout read the following.

.. list-table::
   :header-rows: 1

   * - row
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - dfrq_reset_hold
     - 0.0032
     - 0.0029
     - 0.0035
   * - dfrq_release_clk_high
     - 0.0020
     - 0.0022
     - 0.0019
   * - dfrq_capture_after_high
     - 1.000
     - 1.000
     - 1.000
   * - dfrq_release_clk_low
     - 0.0013
     - 0.0018
     - 0.0010
   * - dfrq_capture_after_low
     - 1.000
     - 1.000
     - 1.000

One run of each bench on the extracted netlist at the slow corner took 3.8 s (``dfrq_reset``) and 4.3 s
(``dfrq_release``) of CPU, timed by ``tools/stage.py`` around ``signoff sim``.

``tests/test_dfrq_release.py`` runs ``dfrq_release.sp`` through ngspice against two stand-ins in
``tests/cases``: one whose Q follows RESET_B, which must read a peak outside the release rows, and one with
Q tied low, which must read an end value outside the capture rows.

Layout
======

The generator draws the cell in 22 sites (10.56 um, 35.48 um2), under the 44 um2 goal and at the 22 sites
we aimed for. signoff's drc, abutment, lvs, pex, lef, original and routed checks pass on it, and the row
block holds two of them.

Stick order
-----------

The cell file gives the gate columns as a hint, NMOS over PMOS. Each row orients its devices so that
neighbours share a source/drain region, and a region that is no other terminal's is left without contact
(marked * below).

.. list-table::
   :header-rows: 1

   * - part
     - columns
   * - clock
     - ncn/pcn, ncp/pcp
   * - master
     - nd/pd, nmc/pmc, nmf/pmf, nmr/pmr, nm2/pm2
   * - slave
     - nsl/psr, nsc/psl, nsf/psc, nsr/psf, ns2/ps2
   * - output
     - nq/pq

- NMOS regions: cn, VSS, cp | D, m1, mc*, VSS, ma*, m2, s1, sb*, sc*, VSS, s2 | VSS, Q
- PMOS regions: cn, VDD, cp | D, m1, mb*, VDD, m2, VDD, s1, m2 | s1, sa*, VDD, s2 | VDD, Q

Five columns are split gates, with a different clock or signal on the NMOS and the PMOS: nd/pd, nmc/pmc,
nsl/psr, nsf/psc and nsr/psf. Where both neighbours are narrow the two gate contacts stack in the column,
the NMOS one on track 3 and the PMOS one on track 5. Next to the 1.0 um devices of the master NAND there is
no room for that, and nsl/psr staggers its contacts to either side of the column.

Tracks and Metal2
-----------------

Diffusion contacts stand at the rail side of the active and stop short of tracks 3 and 5, so tracks 2 to 6
stay open over narrow devices. Gate contacts may sit on tracks 3, 4 or 5, wherever Cnt.e and Gat.d allow,
and the router puts each on the track where its net runs. Nets are routed on a grid of the cell's columns
and the seven Metal1 tracks, on Metal1 and Metal2, by negotiated congestion. The cell uses 29 Via1 cuts and
7.1 um2 of Metal2 in 11 pieces, which the LEF gives as obstructions. Each pin lands a via on two Metal2
tracks, and the router reaches all four in the row block.

What set the width
------------------

- The two clocks cross each other over m1 between the input transmission gate and the master's feedback,
  because the feedback takes them in the opposite order. The router needs Metal2 there, and a routing
  column more before nd, nmc and nm2 (the ``gaps`` hint, 0.51 um each, 1.53 um in all). Without the hint
  the generator widens the cell itself where the router leaves nets sharing grid nodes, and the flip-flop
  then routes at the same 22 sites after two widening rounds, with a site added before nmc/pmc and
  nm2/pm2 (the router case ``tests/cases/router_dfrq_nogaps.py``). We keep the hint, so the committed
  views stay as they were.
- Three diffusion breaks cost about 0.5 um each over a shared region: one in both rows after the clock
  pair, one in the PMOS row after psl, and one in both rows before the output.
- The staggered split gate nsl/psr needs wider spacing than a stacked one.

Timing
======

``arden characterise`` builds the flip-flop's Liberty at the three corners from the netlist that
``signoff extract`` writes (``arden/timing/sequential.py``). signoff's logic, liberty and arcs checks pass on it at
every corner.

.. list-table::
   :header-rows: 1

   * - group
     - tables
   * - CLK to Q (rising_edge, non_unate)
     - cell_rise, cell_fall and their transitions, 3 x 3 by CLK slew and load; energy from VDD per CLK rise
       with Q rising and with Q falling
   * - RESET_B to Q (clear, positive_unate)
     - cell_fall and fall_transition, 3 x 3 by RESET_B slew and load, the slower of CLK held low and high
   * - setup and hold of D (setup_rising, hold_rising)
     - rise and fall constraints, 3 x 3 by CLK slew and D slew (0.02, 0.15, 0.6 ns)
   * - recovery and removal of RESET_B (recovery_rising, removal_rising)
     - rise constraints, 3 x 3 by CLK slew and RESET_B slew
   * - minimum pulse width
     - CLK high and low, RESET_B low, by the slew of the pulse
   * - CLK internal power
     - energy per CLK rise and per fall with Q still, by CLK slew
   * - leakage
     - the twelve states of CLK, D, RESET_B and Q

Constraint criterion
--------------------

Every constraint is found by bisection on one pass/fail criterion:

- A run passes when Q is within 10 % of VDD of the value it must hold, both at the end of the run and at the
  clock edge (CLK at 50 %) plus twice the clock-to-Q of a run with the constrained edge far from the clock.
  For a minimum pulse width the end of the run alone decides.
- For setup and recovery the flip-flop must take the new value. For hold, Q starts at the other value and
  must take the value that D holds at the edge while D leaves after it. For removal Q must stay cleared.
- Each search brackets the offset down to 3 ps, in rounds whose windows narrow from the table's first point,
  and a point whose bracket does not hold both a failing and a passing run stops the characterisation with an
  error rather than returning a window edge. The note Characterisation, section Constraint searches,
  gives the rounds.
- All points of a round run in one ngspice process, and the bisection itself is written in ngspice's control
  language, with the offset a quantity of its own added to the clock edge. Each run sets the sources with
  ``alter`` and starts from a guess that already holds the value its preset edges write.

On 2026-12-22 the first characterisation of the flip-flop at three corners took about 13 CPU-minutes
(``make characterise``, 131 s of wall time on 8 cores), 60 % of it in the constraint searches, and a coarser
time step moved a setup point by 7 ps, so we kept the step. The cuts since then, and what each moved, are in
the note Characterisation, section Cost: in its last timing, on 2026-12-23, the flip-flop's ngspice runs at
three corners took 2.3 CPU-minutes.
