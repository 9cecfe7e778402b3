import re
from pathlib import Path

import pytest

from arden.spice.run import run_ngspice
from arden.timing.liberty import parse, values

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"
LIBERTY = ROOT / "liberty/arden_typ_1p20V_25C.lib"
LOAD_PF = 0.005         # the benches' load on Q
SLEW_NS = 0.06          # the benches' CLK edges, 0.1 ns ramps

# SECOND SIMULATION
# signoff runs benches/sync_tcq.sp and benches/rstsync_tcq.sp only over mismatch and judges the spread of
# their clock-to-Q. Here each deck runs once without mismatch, under the typical corner's plain models, and its
# rise and fall must match the typical Liberty at 0.06 ns, interpolated to 5 fF, within 2 ps. The rise and the
# fall of arden_sync2_1 differ by some 37 ps, so a swapped edge fails, as does a factor of 2.


def liberty_delay(cell_name, table):
    """CLK to Q at SLEW_NS, linear in load between the table's first two loads."""
    cell = parse(LIBERTY.read_text()).one("cell", cell_name)
    for timing in cell.one("pin", "Q").find("timing"):
        if timing.attributes.get("timing_type") == "rising_edge":
            found = timing.one(table)
            slews = [float(x) for x in found.attributes["index_1"][0][0].split(",")]
            loads = [float(x) for x in found.attributes["index_2"][0][0].split(",")]
            assert slews[0] == SLEW_NS and loads[0] < LOAD_PF < loads[1]
            row = values(found)[0]
            share = (LOAD_PF - loads[0]) / (loads[1] - loads[0])
            return (row[0] + share * (row[1] - row[0])) * 1e3
    raise AssertionError(f"{cell_name} has no rising_edge {table}")


def run_bench(tmp_path, bench, cell):
    """The bench deck under the plain typical models, as signoff would build it without mismatch."""
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        raise AssertionError(f"no extracted netlist {netlist}; run make extract")
    title, body = (ROOT / f"benches/{bench}.sp").read_text().split("\n", 1)
    deck = "\n".join([title, ".lib cornerMOSlv.lib mos_tt", f".include {netlist}", ".temp 25", ".param vdd=1.2",
                      body])
    log = run_ngspice(tmp_path / bench, deck)
    found = dict(re.findall(r"^(tcq\w*_ps)\s*=\s*(\S+)", log, re.M))
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("bench,cell,figures", [
    ("sync_tcq", "arden_sync2_1", {"tcq_rise_ps": "cell_rise", "tcq_fall_ps": "cell_fall"}),
    ("rstsync_tcq", "arden_rstsync_1", {"tcq_ps": "cell_rise"})])
def test_clock_to_q_bench_matches_the_typical_liberty(tmp_path, bench, cell, figures):
    found = run_bench(tmp_path, bench, cell)
    for figure, table in figures.items():
        assert figure in found, f"{bench} printed no {figure}"
        assert found[figure] == pytest.approx(liberty_delay(cell, table), abs=2.0), figure
    # the spread row reads the slower edge of the two
    if "tcq_rise_ps" in found:
        assert found["tcq_ps"] == max(found["tcq_rise_ps"], found["tcq_fall_ps"])


# MISMATCH OFF
# signoff reports samples that all read the same as an error, not as a failed row, so its [[fault]] for the
# statement of work's "mismatch off" cannot count as caught (signoff/pending, faults:tcq_mismatch_off). This
# stands in: the bench under the kit's mismatch library with two seeds reads two clock-to-Q values, and the
# same bench with tests/faults/tcq_mismatch_off.patch applied to a copy reads one.
def mismatch_runs(tmp_path, deck_path):
    netlist = EXTRACTED / "arden_sync2_1.spice"
    title, body = deck_path.read_text().split("\n", 1)
    found = []
    for seed in (1, 2):
        deck = "\n".join([title, ".lib cornerMOSlv.lib mos_tt_mismatch", f".option seed={seed}",
                          f".include {netlist}", ".temp 25", ".param vdd=1.2", body])
        log = run_ngspice(tmp_path / f"{deck_path.parent.name}_seed{seed}", deck)
        found.append(float(re.search(r"^tcq_ps\s*=\s*(\S+)", log, re.M).group(1)))
    return found


def test_mismatch_off_patch_leaves_one_clock_to_q(tmp_path):
    import shutil
    import subprocess
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches/sync_tcq.sp", copy / "benches/sync_tcq.sp")
    clean = mismatch_runs(tmp_path, copy / "benches/sync_tcq.sp")
    assert abs(clean[0] - clean[1]) > 0.05, clean
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/tcq_mismatch_off.patch")], cwd=copy, check=True)
    off = mismatch_runs(tmp_path / "off", copy / "benches/sync_tcq.sp")
    assert off[0] == off[1], off
