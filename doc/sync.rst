==================================
arden_sync2_1 and arden_rstsync_1
==================================

``arden_sync2_1`` brings an asynchronous bit into the CLK domain through two flip-flop stages, and
``arden_rstsync_1`` turns an asynchronous RESET_B into one that falls at once and rises on a CLK edge. Both
are built from the same stage, two jamb latches in master-slave order, and differ only in what the first
master writes. The schematics are ``cells/sync2.py`` and ``cells/rstsync.py``, and both call the stage
builder in ``arden/schematic/jamb.py``. All devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with L = 130 nm.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - arden_sync2_1
     - arden_rstsync_1
   * - CLK
     - input
     - clock, rising edge
     - clock, rising edge
   * - D
     - input
     - asynchronous data
     - (none)
   * - RESET_B
     - input
     - asynchronous clear, active low
     - asynchronous clear, active low, and the bit that is synchronised
   * - Q
     - output
     - D two CLK rises later
     - falls with RESET_B, rises at the second CLK rise after RESET_B rises
   * - VDD, VSS
     - inout
     - power
     - power

Circuit
=======

A jamb latch is a pair of cross-coupled inverters with no clocked device in its loop. Two NMOS stacks,
each a clock device over a data device, write it: one pulls the latch node down to write a 0 and the
other pulls the inverse node down to write a 1. The clock device sits next to the latch node, so a latch
that holds sees one drain per node and none of the stack's middle nets. A third NMOS, gated by the inverse
of RESET_B, clears the latch node.

- Two inverters make the local clocks: cn from CLK and cp from cn. One pair serves both stages.
- An inverter makes rst from RESET_B. rst drives the reset device of every latch.
- In ``arden_sync2_1`` a NAND2 of D and RESET_B makes db, and an inverter makes din from it. While RESET_B is
  low, din is 0 and db is 1, so a write during reset writes the reset value and the stacks stay two devices
  high (review row R18). In ``arden_rstsync_1`` the first master's stacks take RESET_B and rst instead.
- The masters m1 and m2 write while CLK is low (cn high) and hold while CLK is high. The slaves s1 and s2
  write while CLK is high (cp high) and hold while CLK is low.
- Each latch drives the next one's stacks through two small inverters (sd1 and sd1b from m1, md2 and md2b
  from s1, sd2 and sd2b from m2), so the next latch's write devices do not load its loop (review row R16).
  The copy named without the b carries the latch node's value.
- Q is a small inverter on s2b. Its input sits at the balance point while s2 resolves, where its gain is
  high, so it is kept at the size of the buffer inverters.

Each node of a latch carries the same load: its own inverter, the other inverter's gate, one write stack
and one buffer inverter. Only the latch node adds the reset device, and s2b has the output inverter in
place of a buffer. Every device keeps its drain toward the node it switches. Devices wider than the
1.07 um of the active rows are repeated instances of equal width, named with a suffix (ncn_1, ncn_2), and
no instance carries a multiplier.

Devices
-------

``arden_sync2_1`` has 82 devices (52.5 um of NMOS and 16.9 um of PMOS). A width written as 2 x 1.00 is two
parallel instances of 1.00 um.

.. csv-table::
   :header: device, type, W (um), gate, drain, source

   ncn, NMOS, 2 x 1.00, CLK, cn, VSS
   pcn, PMOS, 2 x 1.00, CLK, cn, VDD
   ncp, NMOS, 2 x 1.00, cn, cp, VSS
   pcp, PMOS, 2 x 1.00, cn, cp, VDD
   nrst, NMOS, 1.00, RESET_B, rst, VSS
   prst, PMOS, 1.00, RESET_B, rst, VDD
   ndba, NMOS, 0.64, D, db, dbx
   ndbb, NMOS, 0.64, RESET_B, dbx, VSS
   pdba, PMOS, 0.64, D, db, VDD
   pdbb, PMOS, 0.64, RESET_B, db, VDD
   ndin, NMOS, 0.64, db, din, VSS
   pdin, PMOS, 0.64, db, din, VDD
   nm1, NMOS, 1.07, m1b, m1, VSS
   pm1, PMOS, 1.07, m1b, m1, VDD
   nm1b, NMOS, 1.07, m1, m1b, VSS
   pm1b, PMOS, 1.07, m1, m1b, VDD
   nm1bc, NMOS, 2 x 1.00, cn, m1b, m1bw
   nm1bw, NMOS, 2 x 1.00, din, m1bw, VSS
   nm1c, NMOS, 2 x 1.00, cn, m1, m1w
   nm1w, NMOS, 2 x 1.00, db, m1w, VSS
   nm1r, NMOS, 1.00, rst, m1, VSS
   nsd1, NMOS, 0.15, m1b, sd1, VSS
   psd1, PMOS, 0.20, m1b, sd1, VDD
   nsd1b, NMOS, 0.15, m1, sd1b, VSS
   psd1b, PMOS, 0.20, m1, sd1b, VDD
   ns1, NMOS, 1.07, s1b, s1, VSS
   ps1, PMOS, 1.07, s1b, s1, VDD
   ns1b, NMOS, 1.07, s1, s1b, VSS
   ps1b, PMOS, 1.07, s1, s1b, VDD
   ns1bc, NMOS, 2 x 1.00, cp, s1b, s1bw
   ns1bw, NMOS, 2 x 1.00, sd1, s1bw, VSS
   ns1c, NMOS, 2 x 1.00, cp, s1, s1w
   ns1w, NMOS, 2 x 1.00, sd1b, s1w, VSS
   ns1r, NMOS, 1.00, rst, s1, VSS
   nmd2, NMOS, 0.15, s1b, md2, VSS
   pmd2, PMOS, 0.20, s1b, md2, VDD
   nmd2b, NMOS, 0.15, s1, md2b, VSS
   pmd2b, PMOS, 0.20, s1, md2b, VDD
   nm2, NMOS, 1.07, m2b, m2, VSS
   pm2, PMOS, 1.07, m2b, m2, VDD
   nm2b, NMOS, 1.07, m2, m2b, VSS
   pm2b, PMOS, 1.07, m2, m2b, VDD
   nm2bc, NMOS, 2 x 1.00, cn, m2b, m2bw
   nm2bw, NMOS, 2 x 1.00, md2, m2bw, VSS
   nm2c, NMOS, 2 x 1.00, cn, m2, m2w
   nm2w, NMOS, 2 x 1.00, md2b, m2w, VSS
   nm2r, NMOS, 1.00, rst, m2, VSS
   nsd2, NMOS, 0.15, m2b, sd2, VSS
   psd2, PMOS, 0.20, m2b, sd2, VDD
   nsd2b, NMOS, 0.15, m2, sd2b, VSS
   psd2b, PMOS, 0.20, m2, sd2b, VDD
   ns2, NMOS, 1.07, s2b, s2, VSS
   ps2, PMOS, 1.07, s2b, s2, VDD
   ns2b, NMOS, 1.07, s2, s2b, VSS
   ps2b, PMOS, 1.07, s2, s2b, VDD
   ns2bc, NMOS, 2 x 1.00, cp, s2b, s2bw
   ns2bw, NMOS, 2 x 1.00, sd2, s2bw, VSS
   ns2c, NMOS, 2 x 1.00, cp, s2, s2w
   ns2w, NMOS, 2 x 1.00, sd2b, s2w, VSS
   ns2r, NMOS, 1.00, rst, s2, VSS
   nq, NMOS, 0.15, s2b, Q, VSS
   pq, PMOS, 0.20, s2b, Q, VDD

``arden_rstsync_1`` has 76 devices (50.6 um of NMOS and 15.0 um of PMOS). It has no NAND2 and no din
inverter (ndba, ndbb, pdba, pdbb, ndin and pdin), and two devices of its first master take other gates. All
other devices are those of ``arden_sync2_1``.

.. csv-table::
   :header: device, type, W (um), gate, drain, source

   nm1bw, NMOS, 2 x 1.00, RESET_B, m1bw, VSS
   nm1w, NMOS, 2 x 1.00, rst, m1w, VSS

Sizing
------

.. list-table::
   :header-rows: 1

   * - part
     - NMOS (um)
     - PMOS (um)
   * - clock inverters (cn, cp)
     - 2 x 1.00
     - 2 x 1.00
   * - rst inverter
     - 1.00
     - 1.00
   * - NAND2 and din inverter
     - 0.64
     - 0.64
   * - latch inverters
     - 1.07
     - 1.07
   * - write stack, each of its two devices
     - 2 x 1.00
     -
   * - reset device
     - 1.00
     -
   * - buffer inverters
     - 0.15
     - 0.20
   * - output inverter
     - 0.15
     - 0.20

Both write and reset are ratioed against the loop PMOS of 1.07 um. The write devices are 1.87 times its
width and the reset device 0.93 times, above the least widths of 1.73 and 0.92 times found over the
skewed corners in the plan. The reset sits on the NMOS node rather than as a PMOS on the inverse node,
because a PMOS there would have to overpower the loop NMOS of 1.07 um, which takes several parallel
devices whose drains all load the loop.

The loop inverters are balanced, NMOS and PMOS of equal width. At the balance point both carry the same
current, so the weaker device sets the loop gain. With our first trial sizes (0.6 um of loop PMOS and
write devices of 1.0 um) the master read 71.7 ps at slow with 1.0 um of loop NMOS, 77.6 ps with 2.0 um,
and 61.8 ps with the PMOS raised to 1.0 um instead, all from ``benches/latch_tau.py``. Beyond
one finger per inverter the gain levels off: with every latch width doubled the master read 62.6 ps at
slow, 2 ps better for twice the width, so we kept single 1.07 um devices.

Reset
=====

rst clears every latch node through its own device, and the latches are cleared in each phase as
follows.

- **CLK low.** The masters are open. m1 writes the 0 that the NAND2 (or RESET_B itself in
  ``arden_rstsync_1``) presents, and m2 writes the 0 from the cleared s1, so the write stacks pull the same
  way as the reset devices. The slaves hold, and their reset devices clear s1 and s2 against the loop
  PMOS, so Q falls at once. After the release s2 stays 0 until the next CLK rise, and that rise copies the
  cleared m2 (review row R11). Q first rises at the second CLK rise.
- **CLK high.** The masters hold, and their reset devices clear m1 and m2 against the loop PMOS. The
  slaves are open and write what the buffers carry; while the masters clear, the slaves' stacks briefly
  pull against their reset devices, and the reset wins as soon as the master's 0 reaches the buffers.
  After the release the masters still hold 0 and the slaves copy it, so Q stays low with no clock edge
  (review row R9). The first CLK fall opens m1 to D, and Q first rises at the second CLK rise.
- **Held, with CLK running.** Every latch node is held at 0 by its reset device, and every write stack
  that opens writes a 0, so Q stays low whatever D and CLK do (review row R1).

Loop time constants
===================

``benches/latch_tau.py`` measures each loop on the whole cell's schematic netlist, so every latch carries
its real load: the buffer inverters of the next latch, and for s2 the output inverter with Q unloaded. The
masters are measured with CLK high, the slaves with CLK low, RESET_B high and D low.

.. list-table::
   :header-rows: 1

   * - loop
     - typ_1p20V_25C (ps)
     - slow_1p08V_125C (ps)
   * - stage 1 master (m1, m1b), CLK high
     - 35.3
     - 64.5
   * - stage 1 slave (s1, s1b), CLK low
     - 35.3
     - 64.5
   * - stage 2 master (m2, m2b), CLK high
     - 35.3
     - 64.5
   * - stage 2 slave (s2, s2b), CLK low
     - 35.3
     - 64.5

The table holds for both cells: the sixteen runs of ``latch_tau.py build/schematic/CELL.spice CELL
xdut.X xdut.Xb --pins CLK=... RESET_B=1 --outputs Q`` at each corner on 2026-12-22 read the same figure to
0.1 ps, because every latch carries the same load. All four loops meet the 65 ps budget at slow with
0.5 ps to spare, which leaves 19.5 ps (30 %) under the 84 ps rows for wiring after extraction. The
figures before the final sizes came from the same bench.

Second method
-------------

``benches/tcq_slope.py`` fits the delay from CLK to s1 against ln of the data offset on
``arden_sync2_1`` with ``--output xdut.s1 --outputs Q --master xdut.m1 xdut.m1b``. s1 follows m1 once CLK
rises, so the slope is the first master's tau while it resolves with CLK high. The bench reads an inner
node as its output for this, without a load of its own.

.. list-table::
   :header-rows: 1

   * - D edge
     - corner
     - slope tau (ps)
     - divergence tau (ps)
     - difference
   * - rise
     - typ_1p20V_25C
     - 36.4
     - 35.3
     - +3.1 %
   * - fall
     - typ_1p20V_25C
     - 36.3
     - 35.3
     - +2.9 %
   * - rise
     - slow_1p08V_125C
     - 65.2
     - 64.5
     - +1.0 %
   * - fall
     - slow_1p08V_125C
     - 65.0
     - 64.5
     - +0.7 %

The figures come from ``benches/tcq_slope.py tau`` on ``build/schematic/arden_sync2_1.spice`` on
2026-12-22. Each fit spans 11 to 14 offsets and 7 to 9 tau of rise, and each run took 45 ngspice runs and
5.6 to 5.9 CPU-minutes. Both D edges agree, so the two write stacks leave the loop alike.

Reset benches
=============

The four benches are plain decks for ``signoff``, listed as ``[[bench]]`` entries in
``signoff/arden.toml``, in the form of the flip-flop's.

- ``benches/sync_reset.sp`` and ``benches/rstsync_reset.sp`` start from the operating point at full VDD
  with RESET_B already low, with no supply ramp (review row R12). They run CLK at 250 MHz for four cycles,
  with D high for ``arden_sync2_1``, and print the peak of v(Q) over VDD.
- ``benches/sync_release.sp`` and ``benches/rstsync_release.sp`` clear the cell, load ones at the CLK rises
  at 2 and 6 ns and stop CLK high. RESET_B falls at 7.5 ns and rises at 9 ns, and CLK rises again at 14 and
  18 ns. CLK then stops low from 20 ns, RESET_B falls at 21.5 ns and rises at 23 ns, and CLK rises at 26 and
  30 ns. For each phase the bench prints the peak of v(Q) over VDD from the release until the second CLK
  rise starts (18 and 30 ns), and v(Q) over VDD 1.5 ns after that rise, so a cell stuck at 0 fails too.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - sync_reset_hold
     - -0.1 to 0.1
     - 0.0011
     - 0.0010
     - 0.0012
   * - sync_release_clk_high
     - -0.1 to 0.1
     - 0.0012
     - 0.0011
     - 0.0013
   * - sync_capture_after_high
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000
   * - sync_release_clk_low
     - -0.1 to 0.1
     - 0.0011
     - 0.0011
     - 0.0013
   * - sync_capture_after_low
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000
   * - rstsync_reset_hold
     - -0.1 to 0.1
     - 0.0011
     - 0.0011
     - 0.00125
   * - rstsync_release_clk_high
     - -0.1 to 0.1
     - 0.0012
     - 0.0011
     - 0.0013
   * - rstsync_capture_after_high
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000
   * - rstsync_release_clk_low
     - -0.1 to 0.1
     - 0.0011
     - 0.0011
     - 0.0013
   * - rstsync_capture_after_low
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000

The figures come from ``signoff sim signoff/arden.toml BENCH --schematic --corner CORNER`` for each bench
and corner on 2026-12-22, on the schematic netlists. The small peaks are CLK edges coupling into Q. Until
the cells are drawn, both are listed in ``signoff/arden.toml`` as ``[[cell]]`` entries with an empty layout,
and ``signoff run`` judges each row on the schematic and keeps the row itself open in ``signoff/pending``.

Timed by ``tools/stage.py`` around ``signoff sim``, with four runs sharing the machine, one run took the
following CPU time, of which ngspice's analysis was most.

.. list-table::
   :header-rows: 1

   * - bench
     - typ_1p20V_25C (s)
     - slow_1p08V_125C (s)
     - fast_1p32V_m40C (s)
   * - sync_reset
     - 6.2
     - 5.7
     - 5.4
   * - sync_release
     - 9.3
     - 9.1
     - 9.2
   * - rstsync_reset
     - 5.7
     - 5.1
     - 5.0
   * - rstsync_release
     - 9.2
     - 8.5
     - 8.6

The release bench runs 32 ns against the flip-flop's 24 ns, because the window reaches the second CLK rise
after each release. Three corners of all four benches take about 1.5 CPU-minutes on the schematic.

Logic run
=========

``tests/test_sync2_logic.py`` runs ``build/schematic/arden_sync2_1.spice`` in ngspice at the typical
corner for 72 ns, with one thread in its own folder. D falls and rises twice, and RESET_B is released with
CLK high, pulsed inside one low phase, inside one high phase, and from a high phase into a low one. The test
holds Q within 10 % of VDD of its expected level over eleven windows: D two CLK rises back, given 1 ns
after each rise, and 0 from half a nanosecond after each reset until the second rise after its release.
A stand-in in ``tests/cases/sync2_one_stack.py`` keeps only the stack that writes a 1 in each latch. It
must fail the run where D has fallen, and it does, because nothing writes its 0 (review row R15). The same
run at sf, fs, ss, ff and tt over 1.08 to 1.32 V and -40 to 125 C wrote every 0 and 1 and cleared every
reset, in runs of the same deck with the corner changed; at ss, 1.08 V, 125 C Q took just over half a
nanosecond to fall after RESET_B, through the small output inverter, so the test keeps to the typical
corner.

Write and reset margins
=======================

``benches/margin.py`` is our static write and reset margin check. For each write stack and reset device it
finds by bisection the least width factor at which the latch still flips, at tt, ss, ff, sf and fs, 1.08, 1.2
and 1.32 V and -40, 25 and 125 C, and fails below a margin of 1.2 or on any run that cannot be judged.
``benches/margin/arden_sync2_1.toml`` and ``benches/margin/arden_rstsync_1.toml`` describe the operations of
each cell. ``make margin`` runs the bisection for the table below.

CI needs only the decision, so ``make test`` runs ``make margin-check`` instead (``--decide``). Each operation
gets one trial at every condition at its drawn width divided by 1.2, and the latch must flip there. Each
operation also gets one trial at the low edge of the search window (0.25 times the drawn width) at tt,
1.08 V, -40 C, where the latch must hold, so a description that scales devices the write does not depend on
fails as it does in the bisection. Every failure that the bisection reports for a trial that cannot be
judged (a short transient, a start state not reached, an undecided end, unaccounted time-step failures)
fails the decision too. A pass assumes that the latch flips at every width above the one tried, as the
bisection does.

Each trial forces the latch and every latch upstream of it into a start state, lets go after 0.1 ns, holds the
operation's pin levels for 2 ns and then returns the pins to hold for 0.7 ns; the latch has flipped when
both its nodes end within 10 % of VDD of the written state. Two details of the method:

- A transient whose time step collapses is run again with the trapezoidal method instead of Gear. The log's
  time-step failures must match the retries the trials record, one for one, and a trial that is short after
  both methods fails the check. In the run below 5 of 12 420 transients were run again.
- In ``arden_rstsync_1`` the first master holds a 0 only from a reset, and with RESET_B high it writes a 1
  whenever CLK is low. For the first slave's write of a 0, the master's nodes are therefore kept at their
  start levels until the pins return to hold, as after a reset released while CLK is high. Without this the
  operation cannot flip at any width (a test shows both). The first master's own write of a 0 happens only
  with RESET_B low, with the reset device pulling the same node, so ``m1_reset`` judges that node.

Worst margins, from ``make margin`` on 2026-12-22, the same stages that ``make test`` runs (28.8 and 22.8
CPU-minutes). Every operation has its least margin at sf, 1.08 V, -40 C. A write stack's width is that of
each of its two series positions, two 1000 nm devices in parallel.

.. list-table::
   :header-rows: 1

   * - operation
     - devices scaled
     - drawn width (nm)
     - least width (nm)
     - margin, ``arden_sync2_1``
     - margin, ``arden_rstsync_1``
   * - write of a 1 (m1, s1, m2, s2)
     - clock and data stack to the 1-side
     - 2000
     - 1232 to 1235
     - 1.620
     - 1.620 to 1.624
   * - write of a 0 (m1, s1, m2, s2)
     - clock and data stack to the 0-side
     - 2000
     - 1232 to 1235
     - 1.620 to 1.624
     - 1.620 (s1, m2, s2; m1 by reset)
   * - reset (m1, s1, m2, s2)
     - reset NMOS
     - 1000
     - 645 to 647
     - 1.546 (all four)
     - 1.546 to 1.550
   * - overall
     -
     -
     -
     - 1.546, m1_reset
     - 1.546, s1_reset

The figures differ by one bisection step (about 0.2 %) between operations of the same size, and between runs of
the same operation with a different deck. The write stacks' margin of 1.62 and the reset's 1.55 leave room
over the 1.2 limit for the layout's diffusion and wiring.

Second method. ``tests/test_margin_dc.py`` takes ``m1_reset`` of ``arden_sync2_1`` at its worst condition,
breaks the loop at the gates of the inverter that drives m1, sweeps those gates in DC with the reset device on,
and counts the loop's fixed points over reset widths of 0.50 to 0.80 times the drawn width in steps of 0.01.
Three fixed points mean the old state still exists, one means only the reset state is left. In its run on
2026-12-22 the fixed points fell from three to one at 0.650, against 0.647 from the transient bisection;
the test requires the transient to lie within -3 % and +10 % of the DC threshold and runs in CI.

Stick count
===========

``make stick`` runs the generator's stick step and column compaction on both schematics (``python -m
arden.build --stick``), with the automatic pairing of NMOS and PMOS gates and no hints. It counts gate columns
and diffusion breaks and gives the width before any room for routing, so a drawn cell will be wider.

.. list-table::
   :header-rows: 1

   * - cell
     - NMOS gates
     - PMOS gates
     - columns (split, unpaired)
     - breaks (NMOS, PMOS)
     - sites
     - area (um2)
     - goal (um2)
   * - ``arden_sync2_1``
     - 59
     - 23
     - 59 (20, 36)
     - 6, 8
     - 90
     - 145.2
     - 85
   * - ``arden_rstsync_1``
     - 56
     - 20
     - 56 (15, 36)
     - 5, 7
     - 85
     - 137.1
     - 85

The figures come from ``make stick`` on 2026-12-22. Both cells exceed the locked area goal of 85 um2, by 71 %
and 61 % before routing, as review row R17 foresaw. The NMOS row sets the width: each latch has two write
stacks of two devices, each 2.00 um and so two 1.00 um fingers, which makes 32 write devices against 23
PMOS gates in all. Nothing has moved into the PMOS row yet. A PMOS reset on the other node would have to beat
the 1.07 um loop NMOS, so the reset stays NMOS. The goals stay on the pending list as misses until the
layouts measure them.
