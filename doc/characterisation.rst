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
- Tables are 5 x 5, input slew by output load. The default index is 0.02 to 0.8 ns and 1 to 60 fF, which
  covers the nets of the row block and of the macro's clock spine. A cell file may give its own ``SLEWS`` and
  ``LOADS``.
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
- Leakage is read 2 us after the state is set, with Gear integration, because nanosecond steps of the
  trapezoidal rule ring in the supply currents.
- The Verilog model of a flip-flop is behavioural, with its ``specify`` delays and its ``$setuphold``,
  ``$recrem`` and ``$width`` checks taken from the middle of the typical tables.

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
