Characterisation
================

Every logic cell is characterised by ``python -m arden.timing characterise`` (``arden/timing/characterise.py``) on the netlist that
``signoff extract`` writes to ``build/extracted``, with the kit's ngspice models at each corner of the locked
limits. The results go to ``build/characterise/CELL/CORNER.json``. ``arden/timing/liberty.py`` turns them into one
Liberty library per corner, and ``arden/timing/verilog.py`` writes each cell's Verilog model with its ``specify``
delays taken from the typical Liberty. ``make update-views`` copies the built views into ``liberty/`` and
``verilog/``, and signoff's rebuilt check holds the committed copies equal to what CI builds.

Method
------

- The input is a straight ramp from rail to rail. Its 20 to 80 % time is the table's slew index, so the whole
  ramp lasts the index over 0.6.
- Delay is taken from 50 % of the input to 50 % of the output, and the output slew from 20 to 80 %. Both
  follow the thresholds of the kit's Liberty.
- Tables of combinational cells are 5 x 5, input slew by output load. The index is 0.02 to 0.8 ns and 1 to
  60 fF, which covers the nets of the row block and of the macro's clock spine. Flip-flops and synchronisers
  use 3 x 3 (0.06, 0.15 and 0.8 ns by 4, 10 and 60 fF), because every point of theirs runs through a preset
  of clock edges; the grid keeps the points of the comparison with the kit and the middle point of the
  Verilog delays. A cell file may give its own ``SLEWS`` and ``LOADS``.
- An arc is simulated in every state of the other inputs that lets the pin move the output, and each table
  point keeps the slowest of them.
- Energy is what VDD delivers over the transient, less the leakage before and after the edge and, for a
  rising output, less the load's CV2. It is stored as ``rise_power`` or ``fall_power`` by the output edge. A
  falling output can read slightly negative, because the input edge couples charge back into VDD through the
  PMOS overlap. The sum of the two is the switching energy.
- Pin capacitance is the charge that the input source delivers over the whole transient, divided by VDD, at
  the middle slew and the smallest load. The largest over all arcs and side states is kept.
- Leakage is the power of every source at the operating point of each input state, so an input held high
  counts its gate leakage. ``cell_leakage_power`` is the mean of the states.
- Every table runs in one ngspice process, one thread, in its own folder under ``build/characterise``. A pool
  of workers, one for each core, shares the runs. A measure that cannot be made (no crossing, an output that
  has not settled within 2 % of its rail, a missing or garbled ``wrdata`` file, an ngspice error or an ignored
  netlist line) stops the run.
- The ``specify`` delays of the Verilog models are the typical table values at the middle slew and load.

Flip-flops
----------

A cell file that names the roles of its pins in ``SEQUENTIAL`` (clock, data, clear, output) is characterised
as a flip-flop by ``arden/timing/sequential.py``. It gets CLK to Q and RESET_B to Q tables, setup, hold, recovery,
removal and minimum pulse widths, pin capacitances, internal power and the leakage of every state, and
the Liberty writer gives it an ``ff`` group. ``doc/dfrq.rst`` lists the tables and states once the criterion
of the constraint searches, which run as bisections inside ngspice.

- Each bench sets the state with fast edges first (CLK at 0.2 ns, and at 0.7 ns back low) and then runs the
  measured edge.
- Each transient starts from an operating point that already holds the value those edges write into every
  stage. The deck carries a ``.nodeset`` of every net, the starting guess: for 0 the operating point with
  RESET_B low, which has one solution; for 1 the end of a transient that clocks a 1 through every stage and
  settles for 3 ns, whose Q must lie within 10 % of VDD or the characterisation stops. Each guess runs once
  for a cell at a corner. The preset edges stay, so every run keeps the same recent clock edges as before.
- A deck declares its parameters once, and each run sets the sources' points with ``alter``, which takes effect
  without a ``reset``. The clock-to-Q tables run in two decks, one for the kinds whose Q starts at 0 and one
  for those whose Q starts at 1, each with its own guess.
- Leakage is read 2 us after the state is set, with Gear integration and steps of up to 10 ns. Trapezoidal
  steps of that length ring in the supply currents. Steps of 1 ns read the same leakage within 0.01 % at the
  slow corner on ``arden_sync2_1`` and took four times as long.
- The Verilog model of a flip-flop is behavioural, with its ``specify`` delays and its ``$setuphold``,
  ``$recrem`` and ``$width`` checks taken from the middle of the typical tables.

Constraint searches
~~~~~~~~~~~~~~~~~~~

Each point of a constraint table or of a pulse row is a bisection inside ngspice down to a bracket of 3 ps.
The flip-flop's tables are 3 x 3 (0.02, 0.15 and 0.6 ns on both pins). A point passes when the output is
within 10 % of its new value at the clock edge plus twice its nominal clock-to-Q, and at the end. The nominal
clock-to-Q comes from one run well past the passing end of the window, once for each row of a table. The
searches run in three rounds:

- the first point (both slews fastest) over the whole window;
- the first row and column over a window around the first point, 50 ps wide on each side plus 0.35 of the
  change in ramp time (0.8 for a pulse);
- the inner points over 50 ps on each side of the sum of their row's and column's changes.

A point whose result does not lie inside its narrowed window is searched again over the whole window, and
the bracket of every point must hold a failing and a passing run, or the characterisation stops. For a setup
or a recovery, the nominal run lies 0.3 ns past a narrowed window's passing end, so the preamble stays short;
a hold takes the whole window's end, which costs nothing. Each of these choices was held against the tables it
moves:

- With a 1.5 ps bracket, the rounds read every point within 1.5 ps of a whole-window search of the same
  tables at slow_1p08V_125C, with about a fifth fewer transients (83 in place of 108 for a setup table). The
  tables compared were setup_rise, hold_fall, mpw_high and mpw_clear of ``arden_dfrq_1``, and setup_rise,
  setup_fall, hold_fall, recovery and removal of ``arden_sync2_1``.
- A nominal run 0.3 ns past a narrowed end moved one hold point of ``arden_dfrq_1`` by 5.5 ps at slow, so
  holds keep the whole window's end.

Synchronisers
~~~~~~~~~~~~~

``arden_sync2_1`` and ``arden_rstsync_1`` name ``stages = 2`` and a ``probe`` net in ``SEQUENTIAL``, and
``arden_rstsync_1`` names no data pin, because its first D is tied to 1 inside the cell.

- Liberty describes them as two ``ff`` groups on one clock and one clear, IQ1 taking D (or 1) and IQ2 taking
  IQ1, and Q as IQ2. OpenSTA and Yosys read this, and signoff's logic check agrees with it.
- CLK to Q needs one more clock edge before the measured one: two preset edges fill both stages, D moves, one
  edge carries it into the first stage and the measured edge into Q. The preset cycles are 1 ns, and D moves
  0.9 ns before the next edge, because the jamb master takes about 0.45 ns to be written at the slow corner.
  RESET_B to Q follows two preset edges.
- ``arden_rstsync_1`` has only a rising CLK to Q. For its rise, RESET_B is held low through the preset edges and
  released before the carrying edge.
- Their constraint tables are 2 x 2 (0.06 and 0.6 ns on both pins), since D and RESET_B are asynchronous
  in use. The cell files give that index as ``CONSTRAINT_SLEWS``. The ``specify`` checks of their Verilog
  models take the point nearest 0.15 ns, which is 0.06 ns.
- Setup, hold, recovery, removal and the clock pulse widths are judged on the first stage's copy of its bit,
  the net ``md2``, with the flip-flop's criterion. That is the first stage's aperture; in use the second
  stage has a whole cycle to take the first stage's value. A clearing pulse must clear both ``md2`` and Q.
- The probe's clock-to-Q is about 0.55 ns at the slow corner, so the searches run 1.4 ns past the edge, and
  their windows reach 0.7 ns before and 0.9 ns after it.
- Leakage presets take 2 ns cycles, with RESET_B released 1.3 ns before the first edge.

Cost
~~~~

The first full run with both synchronisers, with 4 x 4 delay tables and 3 x 3 constraint tables on every
sequential cell and a 1.5 ps bracket, took 32.1 CPU-minutes for the four logic cells at three corners, twice
the plan's 16 for all nine cells. Almost all of it is the PSP model evaluated at each Newton iteration: an
extracted synchroniser costs about 0.4 ms an iteration. Against the flip-flop's characterisation before the
synchronisers, we cut it by:

- 3 x 3 delay tables for sequential cells in place of 5 x 5, without the 0.02 ns slew and the 1 fF load;
- 2 x 2 constraint tables (0.06 and 0.6 ns) for the synchronisers, whose D and RESET_B are asynchronous;
- the rounds of the constraint searches, a 3 ps bracket in place of eleven halvings, no separate runs at the
  window's ends, and one nominal run for each row of a table, since the clock-to-Q that times the check
  depends on the clock's ramp;
- leakage steps of 10 ns in place of 1 ns;
- ending a CLK to Q transient at the falling CLK edge where Q moves, and settling a sequential cell's output
  for 1 ns plus 20 ns/pF after its edge in place of 40 ns/pF.

Against the first run, no delay or slew at a shared grid point moved by more than 0.3 ps, no constraint or
pulse width by more than 2.8 ps (a hold of ``arden_dfrq_1`` at fast, within the 3 ps bracket), and the shorter
settling moved switching energies by up to 4.4 % (the smallest at fast) and no delay by more than 0.3 ps.
That left the clean-clone stage at 16.0 to 19.6 CPU-minutes, at or over the plan for four cells.

Two more cuts took it further. We timed them by the CPU time of every ngspice process of one
``python -m arden.timing characterise`` of the four cells at three corners (eight workers, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - step
     - ngspice CPU-minutes
   * - before
     - 14.81
   * - ``alter`` in place of ``alterparam`` and ``reset``
     - 12.76
   * - starting guess (``.nodeset``) for the operating point
     - 9.89

- A ``reset`` reads the netlist and the kit's model library again: about 0.1 CPU-seconds for an extracted
  synchroniser, a third of a search run. Setting the sources with ``alter`` gives the same waveforms: every
  constraint was unchanged, and no delay moved by more than 0.001 ps.
- The operating point that starts each transient took about 260 Newton iterations through gmin stepping on
  ``arden_sync2_1`` at slow, as many as the rest of a search run; from the guess it takes about a dozen.

In the clean-clone CI run of commit 5b1e83b (``.ci/run``, 2026-12-23) the characterise stage took 10.75
CPU-minutes for the four logic cells, against 16.0 in the run before these cuts. That leaves 5 of the plan's
16 for the three combinational cells still to come; ``arden_inv_1`` takes 0.06 of them at three corners.

The guess moved figures, and we judged each change. Without it, the operating point held whichever value gmin
stepping found. Where that was not the value that the preset edges write, Q toggled at the first preset
edge and was still settling into its load when the measured event came: at slow, with 60 fF, Q of
``arden_sync2_1`` stood at 1.055 V with 8.7 uA still flowing from VDD when RESET_B fell (1.062 V and
6.2 uA for ``arden_dfrq_1``). From the guess Q stands at 1.080 V with under 0.2 uA. Against the run before
both cuts:

- RESET_B to Q became slower by up to 6.1 ps (``arden_sync2_1``, slow, 0.06 ns and 60 fF), 5.7 ps
  (``arden_rstsync_1``) and 4.7 ps (``arden_dfrq_1``), all at 60 fF; its energy rose by up to 3.5 % for the
  synchronisers;
- CLK to Q of ``arden_dfrq_1`` with Q falling moved by up to 2.6 ps at 60 fF, and its fall energy at slow,
  0.8 ns and 60 fF rose from 0.0152 to 0.0187 pJ. The old value stood out of its row (0.0184 to 0.0190 pJ at
  the other points); the new row is smooth;
- the least RESET_B pulse grew by up to 5.5 ps (``arden_sync2_1``, slow, 0.06 ns), since that search starts
  from the same preset edges; a few setup and hold points moved by up to 2.9 ps, within the 3 ps bracket.

Dropping the preset edges as well, with the guess alone setting the state, took the ngspice time to 7.95
CPU-minutes, but it moved the flip-flop's setup by up to 8.3 ps and its recovery and removal by up to 5.1 ps
at slow, and the passive clock energy by 1.7 %. Nodes between stacked devices then start from their
operating point instead of from a recent clock edge, as in use, so we kept the preset edges.

Four other cuts were tried and dropped:

- A 50 ps VDD ramp at the start of each deck spares the synchroniser's operating point its gmin stepping and
  made its shortest transients twice as fast, but it moved the flip-flop's recovery by up to 5.4 ps at slow
  against a start from the operating point.
- A 20 ps step ceiling with time points forced by a dummy source over the measured edge only took 100.6 s
  for the CLK to Q tables of ``arden_sync2_1`` at typ, against 67.4 s with the fine ceiling.
- A coarser step ceiling in the searches moved the synchroniser's setup at typ by up to 12.2 ps (50 ps) and
  26.2 ps (100 ps), so the searches keep their 20 ps ceiling. A 10 ps ceiling in the CLK to Q tables moved
  the flip-flop's slew by up to 5.0 % at fast, so those keep theirs.
- Preset cycles of 0.8 ns for the synchronisers left their second master unsettled at slow and moved CLK to Q
  by up to 11.7 ps.

Check against a hand calculation
--------------------------------

Signoff simulates the delay, slew, capacitance, leakage and energy tables again. We also compare the
inverter's input capacitance once with the gate area times the kit's oxide capacitance (``toxo`` of the
typical corner gives 15.4 fF/um2 for the NMOS and 17.5 fF/um2 for the PMOS), plus the extracted wiring on A
with its capacitance to Y counted twice. The charge over a full swing must lie between half of that sum and
the sum itself, because below threshold the gate sees only the depletion capacitance. In the run of
``make views`` on 2026-12-22 the measured 2.92 fF stood against a hand value of 4.17 fF (a ratio of 0.70).
The test is ``tests/test_input_capacitance.py``, and it would catch a factor of 2 either way.

Comparison with the kit
-----------------------

``make compare`` characterises the nearest sg13g2_stdcell cells from the netlists that ``signoff extract``
writes for them, with the same code, and writes ``doc/compare.rst``.

- The kit has no synchroniser, so each of ours stands beside two sg13g2_dfrbpq_1 in series.
  ``arden/timing/chain.py`` writes the chain around the kit cell's extracted netlist, with the first Q on the
  net ``middle`` that the characteriser probes as the first stage's bit.
- For ``arden_rstsync_1`` the chain's first D is tied to VDD inside the chain, as ours ties its first D to 1.
- ``make compare-taus`` measures the first-stage master and slave loop taus of both sides at the typical and
  slow corners. The chain's are measured in the chain, where the first Q drives the second D.
