==================================
arden_sync2_1 and arden_rstsync_1
==================================

``arden_sync2_1`` brings an asynchronous bit into the CLK domain through two flip-flop stages, and
``arden_rstsync_1`` turns an asynchronous RESET_B into one that falls at once and rises on a CLK edge. Both
have a first stage of two jamb latches in master-slave order and a second stage that is the flip-flop's
transmission-gate pair, and they differ only in what the first master writes. The schematics are
``cells/sync2.py`` and ``cells/rstsync.py``, and both call the builder in ``arden/schematic/jamb.py``. All devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with L = 130 nm.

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

Each cell has two stages on one pair of clock inverters. The first stage is a master and a slave jamb
latch, which set the cell's resolution time. The second stage is the transmission-gate master and slave of
``arden_dfrq_1`` with its reset scheme, sizes and output inverter, and only samples the first. Both cells
are built by ``arden/schematic/jamb.py``, and the second stage comes from ``flip_flop_stage`` in
``arden/schematic/flipflop.py``, the same function that builds ``arden_dfrq_1``, so no device list is written
twice. Its net and device names take the prefix ``t`` (tm1, tnd), and ``arden_dfrq_1`` calls it with no
prefix, so the flip-flop's netlist is unchanged.

A jamb latch is a pair of cross-coupled inverters with no clocked device in its loop. Two NMOS stacks,
each a clock device over a data device, write it: one pulls the latch node down to write a 0 and the
other pulls the inverse node down to write a 1. The clock device sits next to the latch node, so a latch
that holds sees one drain per node and none of the stack's middle nets. A third NMOS, gated by the inverse
of RESET_B, clears the latch node.

- Two inverters make the local clocks: cn from CLK and cp from cn. Each is a single 1.07 um finger, and one
  pair serves both stages.
- An inverter makes rst from RESET_B. rst drives the reset devices of the two jamb latches. The second
  stage takes RESET_B itself, as in the flip-flop.
- In ``arden_sync2_1`` a NAND2 of D and RESET_B makes db, and an inverter makes din from it. While RESET_B is
  low, din is 0 and db is 1, so a write during reset writes the reset value and the stacks stay two devices
  high (review row R18). In ``arden_rstsync_1`` the first master's stacks take RESET_B and rst instead.
- The master m1 writes while CLK is low (cn high) and resolves while CLK is high. The slave s1 writes while
  CLK is high (cp high) and resolves while CLK is low.
- m1 drives the slave's stacks through two 0.30 um inverters (sd1 and sd1b), so the slave's write devices do
  not load the master's loop (review row R16). s1 drives two more (md2 and md2b) in the same way.
- A 0.42/0.64 um inverter on md2b makes td, the second stage's data, and an identical inverter on md2 drives
  the unused net tdx, so both nodes of the first slave carry the same load (review row R20).
- The second stage's master is open while CLK is low and samples s1 at the end of the low phase. Its slave
  passes the value on at the CLK rise, and tq drives Q. Q follows D at the second CLK rise.

Each node of a jamb latch carries its own inverter, the other inverter's gate, one clock device's drain and
one buffer inverter's gate. Only the latch node adds the reset device. Every device keeps its drain toward
the node it switches, and a transmission gate's drain faces the latch node it drives. Devices wider than the
1.07 um of the active rows are repeated instances of equal width, named with a suffix (nm1w_1, nm1w_2),
and no instance carries a multiplier.

SPICE and netgen ignore case, so a net named d in a cell with a port D is the port. The input inverter's
output was once named d, and in the first schematic it drove the D pin itself (review row R19). The
schematic builder in ``arden/schematic/builder.py`` now refuses an internal net whose name is a port's in
another case, or another net's, and an instance name that is used twice.

The clock inverters' outputs overlap at CLK fall, when cn rises before cp falls and the master and the slave
are briefly both open. With single-finger clock inverters the overlap at half swing read 41 ps at tt, 1.2 V,
25 C, 27 ps at ff, 1.32 V, -40 C, 65 ps at ss, 1.08 V, 125 C, 55 ps at sf, 1.08 V, -40 C and 33 ps at fs,
1.32 V, 125 C, against 30, 20, 48, 41 and 24 ps with two 1.00 um fingers, in ngspice runs of the
schematic with CLK at 250 MHz. A value must flip m1, pass the buffer and flip s1 to race through, which
takes several times the longest overlap, so we kept the single finger, which drives half the gate width.

Devices
-------

``arden_sync2_1`` has 68 devices (32.5 um of NMOS and 17.5 um of PMOS). A width written as 2 x 1.07 is two
parallel instances of 1.07 um.

.. csv-table::
   :header: device, type, W (um), gate, drain, source

   ncn, NMOS, 1.07, CLK, cn, VSS
   pcn, PMOS, 1.07, CLK, cn, VDD
   ncp, NMOS, 1.07, cn, cp, VSS
   pcp, PMOS, 1.07, cn, cp, VDD
   nrst, NMOS, 0.64, RESET_B, rst, VSS
   prst, PMOS, 0.64, RESET_B, rst, VDD
   ndba, NMOS, 0.64, D, db, dbx
   ndbb, NMOS, 0.64, RESET_B, dbx, VSS
   pdba, PMOS, 0.64, D, db, VDD
   pdbb, PMOS, 0.64, RESET_B, db, VDD
   ndin, NMOS, 0.64, db, din, VSS
   pdin, PMOS, 0.64, db, din, VDD
   nm1, NMOS, 1.07, m1b, m1, VSS
   pm1, PMOS, 0.90, m1b, m1, VDD
   nm1b, NMOS, 1.07, m1, m1b, VSS
   pm1b, PMOS, 0.90, m1, m1b, VDD
   nm1bc, NMOS, 1.07, cn, m1b, m1bw
   nm1bw, NMOS, 2 x 1.07, din, m1bw, VSS
   nm1c, NMOS, 1.07, cn, m1, m1w
   nm1w, NMOS, 2 x 1.07, db, m1w, VSS
   nm1r, NMOS, 0.80, rst, m1, VSS
   nsd1, NMOS, 0.30, m1b, sd1, VSS
   psd1, PMOS, 0.30, m1b, sd1, VDD
   nsd1b, NMOS, 0.30, m1, sd1b, VSS
   psd1b, PMOS, 0.30, m1, sd1b, VDD
   ns1, NMOS, 1.07, s1b, s1, VSS
   ps1, PMOS, 0.90, s1b, s1, VDD
   ns1b, NMOS, 1.07, s1, s1b, VSS
   ps1b, PMOS, 0.90, s1, s1b, VDD
   ns1bc, NMOS, 1.07, cp, s1b, s1bw
   ns1bw, NMOS, 2 x 1.07, sd1, s1bw, VSS
   ns1c, NMOS, 1.07, cp, s1, s1w
   ns1w, NMOS, 2 x 1.07, sd1b, s1w, VSS
   ns1r, NMOS, 0.80, rst, s1, VSS
   nmd2, NMOS, 0.30, s1b, md2, VSS
   pmd2, PMOS, 0.30, s1b, md2, VDD
   nmd2b, NMOS, 0.30, s1, md2b, VSS
   pmd2b, PMOS, 0.30, s1, md2b, VDD
   ntd, NMOS, 0.42, md2b, td, VSS
   ptd, PMOS, 0.64, md2b, td, VDD
   ntdx, NMOS, 0.42, md2, tdx, VSS
   ptdx, PMOS, 0.64, md2, tdx, VDD
   tnd, NMOS, 0.42, cn, tm1, td
   tpd, PMOS, 0.42, cp, tm1, td
   tnm2, NMOS, 1.00, tm1, tm2, tma
   tnmr, NMOS, 1.00, RESET_B, tma, VSS
   tpm2, PMOS, 1.00, tm1, tm2, VDD
   tpmr, PMOS, 0.42, RESET_B, tm2, VDD
   tpmf, PMOS, 0.74, tm2, tmb, VDD
   tpmc, PMOS, 0.74, cn, tm1, tmb
   tnmc, NMOS, 0.74, cp, tm1, tmc
   tnmf, NMOS, 0.74, tm2, tmc, VSS
   tnsl, NMOS, 0.74, cp, ts1, tm2
   tpsl, PMOS, 0.74, cn, ts1, tm2
   tns2, NMOS, 0.42, ts1, ts2, VSS
   tps2, PMOS, 0.42, ts1, ts2, VDD
   tpsf, PMOS, 0.42, ts2, tsa, VDD
   tpsc, PMOS, 0.42, cp, ts1, tsa
   tpsr, PMOS, 0.42, RESET_B, ts1, VDD
   tnsc, NMOS, 0.42, cn, ts1, tsb
   tnsf, NMOS, 0.42, ts2, tsb, tsc
   tnsr, NMOS, 0.42, RESET_B, tsc, VSS
   tnq, NMOS, 0.74, ts1, Q, VSS
   tpq, PMOS, 1.00, ts1, Q, VDD

``arden_rstsync_1`` has 62 devices (30.6 um of NMOS and 15.6 um of PMOS). It has no NAND2 and no din
inverter (ndba, ndbb, pdba, pdbb, ndin and pdin), and two devices of its first master take other gates. All
other devices are those of ``arden_sync2_1``.

.. csv-table::
   :header: device, type, W (um), gate, drain, source

   nm1bw, NMOS, 2 x 1.07, RESET_B, m1bw, VSS
   nm1w, NMOS, 2 x 1.07, rst, m1w, VSS

Sizing
------

.. list-table::
   :header-rows: 1

   * - part
     - NMOS (um)
     - PMOS (um)
   * - clock inverters (cn, cp)
     - 1.07
     - 1.07
   * - rst inverter
     - 0.64
     - 0.64
   * - NAND2 and din inverter
     - 0.64
     - 0.64
   * - latch inverters
     - 1.07
     - 0.90
   * - write stack, clock device
     - 1.07
     -
   * - write stack, data device
     - 2 x 1.07
     -
   * - reset device
     - 0.80
     -
   * - buffer inverters (sd1, sd1b, md2, md2b)
     - 0.30
     - 0.30
   * - second stage input (td) and its dummy (tdx)
     - 0.42
     - 0.64
   * - second stage
     - as ``arden_dfrq_1``
     - as ``arden_dfrq_1``

The generator draws no active narrower than a contact (0.30 um), so the buffers that the plan sized at
0.15/0.20 um are 0.30/0.30 um. ``tests/test_cell_widths.py`` holds every device of every cell to the
widths that the generator draws. With the plan's first stage (a single 1.07 um write device in each stack
position, 0.70 um loop PMOS and a 0.70 um reset) and these buffers, the first-stage loops read 68.7 and
69.4 ps at slow, over the 68 ps that we allow the schematic. A smaller loop PMOS made the loops slower, not
faster. A stronger PMOS speeds the loop but takes write margin, so we doubled the data device of each stack
instead. The data device sits below the clock device, away from the latch node, so its width adds nothing
to the node while the latch resolves, and the stack gains strength for the write.

.. list-table::
   :header-rows: 1

   * - data device (um)
     - loop PMOS (um)
     - reset (um)
     - m1 tau, slow (ps)
     - s1 tau, slow (ps)
     - least write margin
     - least reset margin
   * - 1.07
     - 0.70
     - 0.70
     - 68.7
     - 69.4
     - 1.34
     - 1.56
   * - 1.07
     - 0.75
     - 0.70
     - 67.0
     - 67.8
     - 1.27
     - 1.47
   * - 1.07
     - 0.80
     - 0.70
     - 65.9
     - 66.5
     - 1.20
     - 1.39
   * - 1.07
     - 0.90
     - 0.70
     - 63.2
     - 64.2
     - 1.09
     - 1.25
   * - 2 x 0.80
     - 0.80
     - 0.70
     - 65.3
     - 66.5
     - 1.39
     - 1.39
   * - 2 x 1.07
     - 0.80
     - 0.70
     - 65.1
     - 66.5
     - 1.55
     - 1.39
   * - 2 x 1.07
     - 0.90
     - 0.80
     - 63.1
     - 64.5
     - 1.40
     - 1.43
   * - 2 x 1.07
     - 1.07
     - 0.90
     - 60.9
     - 61.8
     - 1.21
     - 1.39

Every row keeps the clock device at 1.07 um, the loop NMOS at 1.07 um and the 0.30/0.30 um buffers. The taus
come from ``benches/latch_tau.py`` at slow_1p08V_125C on ``arden_sync2_1`` built with each row's sizes, and
the margins from ``benches/margin.py`` at sf, 1.08 V, -40 C, the worst condition of every earlier run, all
on 2026-12-22. The second-last row is the cell. Splitting the loop NMOS into two fingers made the loops
slower (72.5 ps at 1.60 um and 73.8 ps at 2.14 um, with a 0.70 um PMOS), so it stays a single 1.07 um device.

Reset
=====

rst clears each jamb latch node through its own device, and RESET_B clears the second stage as in
``arden_dfrq_1``: through the NAND2 that makes tm2 in its master and through tpsr, which pulls ts1 high
inside its slave's loop. The cell is cleared in each phase as follows.

- **CLK low.** m1 is open and writes the 0 that the NAND2 (or RESET_B itself in ``arden_rstsync_1``)
  presents, so its write stack pulls the same way as its reset device. s1 holds, and its reset device clears
  it against the loop PMOS. The second stage's master is open to td, and its slave holds with ts1 pulled
  high, so Q falls at once. After the release the slave holds the cleared value until the next CLK rise,
  and that rise copies a master that sampled the cleared s1 (review row R11). Q first rises at the second
  CLK rise.
- **CLK high.** m1 holds, and its reset device clears it against the loop PMOS. s1 is open and writes what
  the buffers carry, and its reset device wins as soon as the master's 0 reaches them. The second stage's
  master holds, and its NAND2 forces tm2 high, which its open slave passes on, so Q falls at once. After the
  release both masters still hold the cleared value and the slaves copy it, so Q stays low with no clock
  edge (review row R9). Q first rises at the second CLK rise.
- **Held, with CLK running.** Every jamb node is held at 0 by its reset device, every write stack that opens
  writes a 0, and the second stage is held as in the flip-flop, so Q stays low whatever D and CLK do (review
  row R1).

Loop time constants
===================

``benches/latch_tau.py`` measures each loop on the whole cell's schematic netlist, so every latch carries
its real load: the buffer inverters of the next latch, and for the second stage its output inverter with Q
unloaded. The masters are measured with CLK high, the slaves with CLK low, RESET_B high and D low.

.. list-table::
   :header-rows: 1

   * - loop
     - typ_1p20V_25C (ps)
     - slow_1p08V_125C (ps)
   * - first stage master (m1, m1b), CLK high
     - 34.7
     - 63.1
   * - first stage slave (s1, s1b), CLK low
     - 35.5
     - 64.5
   * - second stage master (tm1, tm2), CLK high
     - 50.5
     - 89.6
   * - second stage slave (ts1, ts2), CLK low
     - 70.0
     - 131.7

The figures come from ``make sync-taus`` on 2026-12-22, and the table holds for both cells to 0.1 ps. The
first-stage loops meet the 68 ps that we allow the schematic at slow, with 3.5 ps to spare on the slave,
which leaves room under the 78 ps that every first-stage loop must meet after extraction. ``make test`` holds
both first-stage loops of each cell to 68 ps at slow on the schematic through ``benches/loop_budget.py``
(``make loop-budget``), which fails when the larger loop is over the budget or any loop cannot be measured.
The spec's tau rows bind the first stage's loops only. The second stage's loops are reported beside them, and no row binds
them, because the failure fraction counts the second
stage through its setup time alone (review row R22).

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
     - 34.2
     - 34.7
     - -1.4 %
   * - fall
     - typ_1p20V_25C
     - 34.1
     - 34.7
     - -1.6 %
   * - rise
     - slow_1p08V_125C
     - 62.3
     - 63.1
     - -1.3 %
   * - fall
     - slow_1p08V_125C
     - 62.2
     - 63.1
     - -1.5 %

The figures come from ``benches/tcq_slope.py tau`` on the revised ``build/schematic/arden_sync2_1.spice`` on
2026-12-22. Each fit spans 12 to 14 offsets and 7.6 to 9.0 tau of rise, and each run took 45 ngspice runs and
3.8 to 4.1 CPU-minutes. Both D edges agree, so the two write stacks leave the loop alike.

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
     - 0.0031
     - 0.0028
     - 0.0034
   * - sync_release_clk_high
     - -0.1 to 0.1
     - 0.0038
     - 0.0035
     - 0.0041
   * - sync_capture_after_high
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000
   * - sync_release_clk_low
     - -0.1 to 0.1
     - 0.0038
     - 0.0035
     - 0.0041
   * - sync_capture_after_low
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000
   * - rstsync_reset_hold
     - -0.1 to 0.1
     - 0.0031
     - 0.0028
     - 0.0034
   * - rstsync_release_clk_high
     - -0.1 to 0.1
     - 0.0038
     - 0.0035
     - 0.0041
   * - rstsync_capture_after_high
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000
   * - rstsync_release_clk_low
     - -0.1 to 0.1
     - 0.0038
     - 0.0035
     - 0.0041
   * - rstsync_capture_after_low
     - at least 0.9
     - 1.000
     - 1.000
     - 1.000

The figures come from ``signoff sim signoff/arden.toml BENCH --schematic --corner CORNER`` for each bench
and corner on 2026-12-22, on the schematic netlists of the revised circuit. The small peaks are CLK edges
coupling into Q. Now that both cells are drawn, ``signoff run signoff/arden.toml`` judges the rows on the
extracted netlists, and in the clean-clone CI run of 2026-12-23 all ten passed at the three corners. The
figures it reported, the worst over the corners, were 0.0013 (sync_reset_hold), 0.0023 and 0.0021
(sync_release_clk_high and _low), 0.0014 (rstsync_reset_hold), 0.0020 and 0.0019 (rstsync_release_clk_high and
_low), and 1.000 for every capture row. The release bench runs 32 ns against the flip-flop's 24 ns, because the window reaches
the second CLK rise after each release.

Logic run
=========

``tests/test_sync2_logic.py`` runs ``build/schematic/arden_sync2_1.spice`` in ngspice at the typical
corner for 72 ns, with one thread in its own folder. D falls and rises twice, and RESET_B is released with
CLK high, pulsed inside one low phase, inside one high phase, and from a high phase into a low one. The test
holds Q within 10 % of VDD of its expected level over eleven windows: D two CLK rises back, given 1 ns
after each rise, and 0 from half a nanosecond after each reset until the second rise after its release.
A stand-in in ``tests/cases/sync2_one_stack.py`` keeps only the stack that writes a 1 in each jamb latch.
It must fail the run where D has fallen, and it does, because nothing writes its 0 (review row R15). Both
pass and fail hold on the revised circuit, in the pytest run of 2026-12-22. The test keeps to the typical
corner. An earlier run of the same deck over sf, fs, ss, ff and tt at 1.08 to 1.32 V and -40 to 125 C was
made on the all-jamb circuit and has not been repeated on this one.

Input pins
==========

``benches/pin_current.py`` checks that no input pin of any cell draws static current, which is how a net
that is a port in another case shows up (review row R19). At the typical corner it drives every input
vector and, for a clocked cell, each clock phase and reset state with each stored value, and reads every
input source's current at the end of a 1 us dwell. It fails above 10 nA, and it fails when Q does not hold
the value that the sequence should have left, so a state that was not reached is never counted.
``make pin-current`` runs it on the schematic netlists of every cell with inputs and on the extracted
netlists of the drawn ones, as part of ``make test``.

.. list-table::
   :header-rows: 1

   * - netlist
     - states
     - worst pin
     - current
   * - ``arden_sync2_1``, schematic
     - 16
     - RESET_B (stored 1, CLK low, D high, RESET_B high)
     - 74 pA
   * - ``arden_rstsync_1``, schematic
     - 8
     - RESET_B (stored 1, CLK low, RESET_B high)
     - 120 pA
   * - first ``arden_sync2_1`` schematic (``tests/cases/sync2_input_on_pin.spice``)
     - 16
     - D (D high, RESET_B low)
     - 248 uA

The figures come from runs of the check on 2026-12-22. The old netlist, whose inverter drove the D pin,
fails it, and ``tests/test_pin_current.py`` keeps that case. Some readings are the tail of a current that
decays after a clock or reset edge, which overstates the current and so errs on the safe side.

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
  both methods fails the check. In the run below 2 of the 5 940 transients were run again.
- In ``arden_rstsync_1`` the first master holds a 0 only from a reset, and with RESET_B high it writes a 1
  whenever CLK is low. For the first slave's write of a 0, the master's nodes are therefore kept at their
  start levels until the pins return to hold, as after a reset released while CLK is high. Without this the
  operation cannot flip at any width (a test shows both). The first master's own write of a 0 happens only
  with RESET_B low, with the reset device pulling the same node, so ``m1_reset`` judges that node.

Worst margins of the revised circuit, from ``make margin`` on 2026-12-22 (7.5 and 4.9 CPU-minutes on 8
workers). Every operation has its least margin at sf, 1.08 V, -40 C. A write stack is scaled as a whole, its
1.07 um clock device with its two 1.07 um data fingers.

.. list-table::
   :header-rows: 1

   * - operation
     - devices scaled
     - drawn width (nm)
     - least width (nm)
     - margin, ``arden_sync2_1``
     - margin, ``arden_rstsync_1``
   * - write of a 1 (m1, s1)
     - clock and data devices to the 1-side
     - 1070 and 2 x 1070
     - 764 and 2 x 764
     - 1.400
     - 1.400
   * - write of a 0 (m1, s1)
     - clock and data devices to the 0-side
     - 1070 and 2 x 1070
     - 764 and 2 x 764
     - 1.400
     - 1.400 (s1; m1 by reset)
   * - reset (m1, s1)
     - reset NMOS
     - 800
     - 558 to 559
     - 1.432
     - 1.432 to 1.434
   * - overall
     -
     -
     -
     - 1.400, m1_write_1
     - 1.400, m1_write_1

The decision that ``make test`` runs found the same, every operation flipping at 1/1.2 of its drawn widths at
all 45 conditions. The write stacks' 1.40 and the reset's 1.43 leave room over the 1.2 limit for the layout's
diffusion and wiring.

Second method. ``tests/test_margin_dc.py`` takes ``m1_reset`` of ``arden_sync2_1`` at its worst condition,
breaks the loop at the gates of the inverter that drives m1, sweeps those gates in DC with the reset device on,
and counts the loop's fixed points over reset widths of 0.50 to 0.80 times the drawn width in steps of 0.01.
Three fixed points mean the old state still exists, one means only the reset state is left. In its run on
2026-12-22 on the revised circuit the fixed points fell from three to one at 0.700, against 0.699 from the
transient bisection. The test requires the transient to lie within -3 % and +10 % of the DC threshold and runs in CI.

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
     - 41
     - 27
     - 41 (22, 14)
     - 10, 9
     - 72
     - 116.1
     - 85
   * - ``arden_rstsync_1``
     - 38
     - 24
     - 38 (21, 14)
     - 9, 8
     - 67
     - 108.1
     - 85

The figures come from ``make stick`` on the revised schematics on 2026-12-22. Both cells exceed the locked
area goal of 85 um2 (52 sites), by 37 % and 27 % before routing. The transmission-gate second stage and the
single-finger clock inverters and write clock devices took 22 NMOS gate columns out of the all-jamb cell's
59, and the doubled data devices put 4 back. The automatic pairing splits 22 gate columns between an NMOS and a PMOS of different gates, and column
hints are the next lever (the flip-flop's hints took it to 1.69 sites a column). The goals stay on the
pending list as misses until the layouts measure them.

Layout
======

Both cells are drawn by the generator in one row, with a column hint shared in
``arden/schematic/sync_hints.py``. The first stage's write stacks and reset devices are NMOS only and stand
alone in their columns, so the PMOS row breaks over them. The first master's and the first slave's stacks
interleave around the master's loop, which keeps the nets that cross any gap between columns to five. The
clock inverters sit between the first stage and the second, and the second stage keeps the flip-flop's own
column order. Gaps on the left of some columns, found where the router left nets sharing grid nodes, give the
router room.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - area (um2)
     - goal (um2)
   * - ``arden_sync2_1``
     - 68
     - 109.67
     - 85
   * - ``arden_rstsync_1``
     - 64
     - 103.22
     - 85

The NMOS row sets the width: 41 NMOS gate columns in ``arden_sync2_1`` and 38 in ``arden_rstsync_1``, each
about 0.5 um with its diffusion contact, and the gaps of the hint (6.3 and 2.5 um). Both cells miss the 85 um2
goal, which stays on the pending list with the measured areas. In ``signoff run signoff/arden.toml`` of
2026-12-23 both cells pass drc, abutment, lvs, pex, lef and original, and the ten hold and release rows pass at
all three corners on the extracted netlists. The clock nets cn and cp are routed by the generator from the
clock inverters in the middle of the cell to both stages; they are not drawn as a straight spine on fixed
tracks.

Both cells are in the row block, one ``arden_sync2_1`` (sy0) between the flip-flops and one
``arden_rstsync_1`` (rs0) that clears every flip-flop and the slice. The block router reaches the CLK pin of
``arden_sync2_1`` only on the Metal2 tracks at x = 20.40 and 20.88 um, between the cell's own Metal2 one track
above and one track below, and the kit's default Via2 (Via2_YX) puts its Metal2 pad along y there, 0.175 um
from that Metal2. The row block therefore routes with Via2_XX as its default Via2. With it, ``make rowblock``
of 2026-12-23 routed with no violation in 4 iterations, and signoff's routed check passed with every cell in
use.

Loop time constants after extraction
------------------------------------

.. list-table::
   :header-rows: 1

   * - loop
     - ``arden_sync2_1`` typ (ps)
     - ``arden_sync2_1`` slow (ps)
     - ``arden_rstsync_1`` typ (ps)
     - ``arden_rstsync_1`` slow (ps)
   * - first stage master (m1, m1b)
     - 38.4
     - 71.2
     - 41.1
     - 76.4
   * - first stage slave (s1, s1b)
     - 40.0
     - 74.0
     - 40.4
     - 74.8
   * - second stage master (tm1, tm2)
     - 50.2
     - 91.4
     - 51.4
     - 93.6
   * - second stage slave (ts1, ts2)
     - 91.2
     - 176.5
     - 81.0
     - 156.4

The figures come from ``benches/loop_budget.py`` on the netlists that ``signoff extract`` wrote on 2026-12-23.
Every first-stage loop meets the 78 ps budget at slow, which ``make loop-budget`` holds in ``make test``. With
slow transistors at 1.08 V and -40 C the same loops are far slower and miss that budget. The largest at slow, 76.4 ps
in the reset synchroniser's master, leaves 1.6 ps. Extraction added 13 to 21 % to the first-stage loops. No row
binds the second stage's loops.

Second method after extraction. ``benches/tcq_slope.py tau`` on the extracted ``arden_sync2_1``, with a rising
D at slow_1p08V_125C and ``--output xdut.s1 --master xdut.m1 xdut.m1b``, fitted 70.1 ps from the slope of the
delay from CLK to s1 over 12 offsets and 7.6 tau of rise, against 71.2 ps by divergence (-1.5 %), in its run on
2026-12-23.

Timing views
------------

Both cells have Liberty at the three corners, in the same libraries as the other cells, and Verilog models.
Liberty gives each two ``ff`` groups on CLK and on the clear !RESET_B, IQ1 taking D (1 in the reset
synchroniser) and IQ2 taking IQ1, with Q as IQ2. The Verilog model shifts D (or 1) through two registers on
each CLK rise and clears both at once when RESET_B falls, with its ``specify`` delays and checks from the middle
of the typical tables. The way the characteriser handles the two stages is in ``doc/characterisation.rst``.

The table gives the tables that ``make update-views`` wrote on 2026-12-23 with the code of commit 7b1bb9d: delays at
0.15 ns on the input and 10 fF on Q, and constraints and pulse widths at 0.06 ns on both pins, the first point
of their 2 x 2 index. Setup and hold are the first stage's aperture, judged on its buffered slave node md2.

.. list-table::
   :header-rows: 1

   * - figure
     - ``arden_sync2_1`` typ
     - slow
     - fast
     - ``arden_rstsync_1`` typ
     - slow
     - fast
   * - CLK to Q rise (ps)
     - 277.2
     - 412.6
     - 195.0
     - 268.3
     - 398.6
     - 188.3
   * - CLK to Q fall (ps)
     - 240.1
     - 351.5
     - 169.3
     - no arc
     - no arc
     - no arc
   * - RESET_B to Q (ps)
     - 220.9
     - 318.2
     - 159.4
     - 213.6
     - 306.1
     - 154.6
   * - setup of D, rising and falling (ps)
     - 207.2, 172.1
     - 339.1, 282.8
     - 143.9, 117.6
     - no pin
     - no pin
     - no pin
   * - hold of D, rising and falling (ps)
     - -200.6, -167.2
     - -332.4, -276.2
     - -140.8, -112.7
     - no pin
     - no pin
     - no pin
   * - recovery of RESET_B (ps)
     - 210.7
     - 346.1
     - 143.9
     - 108.8
     - 187.9
     - 75.4
   * - removal of RESET_B (ps)
     - -209.4
     - -344.7
     - -142.6
     - -107.4
     - -184.8
     - -74.0
   * - least CLK high, low (ps)
     - 141.1, 209.2
     - 225.6, 329.2
     - 102.9, 146.5
     - 143.8, 203.8
     - 231.0, 321.0
     - 102.9, 143.8
   * - least RESET_B low (ps)
     - 157.4
     - 225.6
     - 113.8
     - 217.4
     - 345.5
     - 152.0
   * - CLK, RESET_B, D capacitance (fF)
     - 3.92, 15.31, 2.71
     - 3.78, 14.99, 2.62
     - 4.07, 15.66, 2.80
     - 3.85, 18.23
     - 3.71, 17.83
     - 4.00, 18.70
   * - leakage, mean of states (nW)
     - 1.27
     - 4.93
     - 3.23
     - 1.15
     - 4.51
     - 2.97

- Each D edge has an aperture of 3 to 7 ps between its setup and its hold (207.2 and -200.6 ps for a rising D
  at typ), so setup and hold are where the first master balances. A rising D needs 26 to 56 ps more than a
  falling one.
- The setup of D is 172.1 to 207.2 ps at typ, against at most 58.0 ps for the flip-flop at 0.15 ns. In use D
  is asynchronous and the integration block declares it so.
- RESET_B carries about three times the flip-flop's pin capacitance (15.31 against 5.42 fF at typ).
- The least RESET_B pulse of ``arden_rstsync_1`` is the one that clears the first stage's md2 as well as Q.
  signoff's arcs check judges Q alone and finds the slow table too long; that item stands on the pending list
  with its reason, and ``tests/test_sync_constraints.py`` holds the typical table on both stages.

Planted fault
-------------

``tests/faults/sync2_second_clock_cut.patch`` is the statement of work's fault "the second-stage clock of a
synchroniser slice cut". It gives the gates of the second stage's clock devices nets of their own in the
generator's drawing, so the transmission gates of that stage never see cn or cp. Two ``[[fault]]`` entries
plant it. In ``signoff run signoff/arden.toml`` of 2026-12-23, lvs caught it on ``arden_rstsync_1`` (34 nets
in the layout against 32 in the schematic, cn and cp unmatched), and logic caught it on ``arden_sync2_1`` at
typ_1p20V_25C, where 34 of 133 steps differ and Q stays at 0 V after the second CLK rise with D high.

First routing
-------------

Before the column hint, we ran the whole generator (``python -m arden.build``) on both revised schematics on 2026-12-22, with the
automatic pairing and no hints, as a first sight of the layouts. Neither routes yet. In each cell the router
stopped at its first setting, before any pass of negotiation, with "net s1b cannot reach its terminal", at
x = 6.605 um in ``arden_sync2_1`` and at x = 4.175 um in ``arden_rstsync_1``, in about 4 CPU-seconds each. In
``arden_sync2_1`` that terminal is the PMOS gate contact of a split column that pairs nm1c (gate cn) with
pmd2 (gate s1b), hemmed in by the contacts and straps of its neighbours. A terminal that cannot be reached is
not congestion, so the generator's widening does not act on it. Column hints in the cell files, as the
flip-flop has, which pair each latch's NMOS and PMOS on one gate and cut the 22 split columns, are the next
step, together with the area.
