import math
import re
import tomllib
from pathlib import Path

import pytest

from arden.spice.run import LIMITS, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/dfrq_release.sp"
CASES = ROOT / "tests/cases"
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def rows():
    spec = tomllib.loads(LIMITS.read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: row for row in spec if row["figure"].startswith("dfrq_release.")}


def run_bench(stand_in, folder):
    title, body = BENCH.read_text().split("\n", 1)
    deck = "\n".join([title, ".lib cornerMOSlv.lib mos_tt", f".include {stand_in}", ".temp 25",
                      ".param vdd=1.2", body])
    log = run_ngspice(folder, deck)
    return {name.lower(): float(value) for name, value in PRINTED.findall(log)}


def outside(value, row):
    return value < row.get("min", -math.inf) or value > row.get("max", math.inf)


@pytest.mark.parametrize("stand_in, failing", [
    ("dfrq_release_early.spice", ["q_peak_high_frac", "q_peak_low_frac"]),
    ("dfrq_stuck_low.spice", ["q_end_high_frac", "q_end_low_frac"]),
])
def test_stand_in_falls_outside_its_rows(tmp_path, stand_in, failing):
    limits = rows()
    figures = run_bench(CASES / stand_in, tmp_path / "run")
    assert set(limits) <= set(figures)
    for name in failing:
        assert outside(figures[name], limits[name]), f"{stand_in}: {name} = {figures[name]} holds its row"
