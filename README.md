# arden-sync

arden-sync is a clock-domain-crossing macro for IHP SG13G2, built from our own 8-track cell library. Every view of every cell is generated from Python sources in this repository: the schematic in Hdl21 with ihp-hdl21, the layout through our stick step and klayout.db, and the LEF from the same geometry.

The library so far holds `arden_inv_1` (3 sites, 4.84 um2) and `arden_tap_1` (2 sites) on the 0.48 x 3.36 um `arden_site`, with Liberty at three corners and Verilog models from our own characteriser, and a row block that OpenROAD places and routes from them. The flip-flop `arden_dfrq_1` (22 sites, 35.48 um2) is drawn and meets its reset rows after extraction; it has Liberty and Verilog at three corners, and its loop taus are checked after extraction by a second method (`doc/dfrq.rst`, `doc/flipflop_timing.rst`, `doc/compare.rst`). The synchronisers `arden_sync2_1` and `arden_rstsync_1` have schematics with a jamb-latch first stage and the flip-flop's transmission-gate pair as their second stage, first-stage loop taus of 63.1 and 64.5 ps at the slow corner, and reset benches met on the schematic (`doc/sync.rst`); both are drawn (68 and 64 sites), clean in DRC and LVS, and meet their reset rows and the 78 ps first-stage loop budget after extraction; both are in the row block, and both have Liberty at three corners and Verilog models that describe two flip-flop stages in series (`doc/characterisation.rst`). Their metastability rows are met at typ_1p20V_25C and slow_1p08V_125C only. With slow transistors at 1.08 V and -40 C the first-stage loops are far slower, and the bank fails its MTBF target. The row template is described in `doc/template.rst`, the characterisation in `doc/characterisation.rst`, and the open items are listed in `signoff/pending`.

## Set-up

| command | what it does |
|---|---|
| `make` | builds the venv, every cell view and the row block, then runs `signoff run` on each configuration |
| `make taus` | measures the master and slave loop time constants of `arden_dfrq_1` and the kit's sg13g2_dfrbpq_1 on the schematics at the typical and slow corners |
| `make sync-taus`, `make margin`, `make stick` | the synchronisers' loop taus, their static write and reset margins by bisection, and the stick count of their schematics |
| `make taus-extracted`, `make tcq-slope` | the same loops after extraction, with sg13g2_dfrbp_1; the master tau again from the slope of clock-to-Q, and setup by a 10 % push-out |
| `make test` | what CI runs: builds the cells, extracts and characterises them, writes Liberty and Verilog, routes the row block, runs pytest, holds the synchronisers' first-stage loops to 68 ps at slow on the schematic (`make loop-budget`), decides their 1.2 write and reset margins (`make margin-check`), checks that no input pin draws static current (`make pin-current`), holds the metastability bench's failure window to a brute-force bisection of the data offset (`make meta-window`), runs `signoff run signoff/arden.toml` and prints the pending list |

More targets serve development: `make update-views` copies the built LEF, Liberty and Verilog into the committed folders; `make compare` characterises the nearest kit cells with our characteriser, sets each synchroniser beside two sg13g2_dfrbpq_1 in series, and writes `doc/compare.rst`; `make mc200` runs the Monte Carlo benches of the spec rows with 200 samples through `signoff sim` (the clock-to-Q spread at typ, the metastability benches at typ and slow) and leaves their tables and histograms in `build/mc200`; and `make meta-kit` runs the metastability benches with 20 samples beside the same benches on two sg13g2_dfrbpq_1 in series (`doc/mismatch.rst`).

`.ci/run` calls `make venv` and then `make test`. Each stage prints its wall and CPU time. The venv is made with the first Python 3.11 on PATH (`tools/python311.sh`), whatever `python3` is, and `make` stops with a message when there is none.

## Tools

The project needs the machine's `signoff` command, KLayout, Magic, Netgen, ngspice (with its shared library `libngspice.so.0`, which the metastability bench `benches/meta.py` drives), OpenROAD and Icarus Verilog (for the tests of the Verilog models), and the IHP SG13G2 kit under `$PDK_ROOT`. Python packages (hdl21 and ihp-hdl21 7.0.0, klayout, pytest) are pinned in `requirements.txt` and installed into `build/venv` with Python 3.11.

`signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on the pending list, and nothing is released while the list holds a row.

## Layout of the repository

| path | contents |
|---|---|
| `arden/build.py`, `arden/cells.py` | the cell build driver, which writes each cell's schematic netlist, layout and LEF, and the loader of the cell files |
| `arden/schematic/` | the schematic builders that the cell files call: devices with checked names, the flip-flop stage and the synchronisers' jamb-latch stage |
| `arden/layout/` | the layout generator: rule table, row template, stick step, router, drawing steps (columns, diffusion, contacts, gates, pins), own metal checks and LEF |
| `arden/spice/` | the ngspice runner, deck header, corners and waveform measurements that the characterisers and benches share |
| `arden/timing/` | the characteriser (`python -m arden.timing characterise`), sequential arcs, the Liberty and Verilog writers and the comparison report |
| `cells/` | one file per cell |
| `lef/` | committed LEF views, rebuilt and compared by signoff |
| `liberty/`, `verilog/` | committed Liberty (one library per corner) and Verilog models, rebuilt and compared by signoff |
| `flow/` | our OpenROAD platform and the row block |
| `signoff/` | configurations, the locked limits copy and `pending` |
| `tests/` | pytest, with `tests/cases/` for inputs we write |
| `doc/` | engineering notes |
