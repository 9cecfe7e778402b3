import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
CONFIG = CASES / "router_cases.toml"
NAMES = ["router_dfrq_nogaps", "router_dfrq_psl_d", "router_dfrq_ns2_m2", "router_dfrq_ns2_mc",
         "router_dfrq_nmc_sb", "router_dfrq_nsc_m1"]
BUILDS = 3      # the shared machine takes three heavy processes at a time


def build(path, out):
    return subprocess.run([sys.executable, "-m", "arden.build", str(path), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def judged(tmp_path_factory):
    """Each case's build and its signoff items, from one build of every case and one run of drc and lvs."""
    out = tmp_path_factory.mktemp("router_cases")
    paths = [CASES / f"{name}.py" for name in NAMES] + [ROOT / "cells/tap.py"]
    with ThreadPoolExecutor(BUILDS) as pool:
        runs = dict(zip(NAMES + ["arden_tap_1"], pool.map(lambda path: build(path, out), paths)))
    assert runs["arden_tap_1"].returncode == 0, runs["arden_tap_1"].stderr

    # SIGNOFF
    report = out / "signoff"
    verdict = subprocess.run(["signoff", "run", str(CONFIG.relative_to(ROOT)), "--only", "drc,lvs",
                              "-D", f"out={out}", "--out", str(report), "-j", str(BUILDS)],
                             cwd=ROOT, capture_output=True, text=True)
    assert (report / "report.json").exists(), verdict.stdout + verdict.stderr
    checks = json.loads((report / "report.json").read_text())["checks"]
    return runs, checks, verdict.stdout


def test_config_lists_every_case():
    text = CONFIG.read_text()
    assert all(f'"{name}"' in text for name in NAMES)
    assert sorted(path.stem for path in CASES.glob("router_dfrq_*.py")) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_case_routes_and_passes_drc_and_lvs(judged, name):
    runs, checks, printed = judged
    run = runs[name]
    failed = [line for line in run.stderr.splitlines() if line.startswith(f"cell {name}")]
    assert run.returncode == 0, failed[-1] if failed else run.stderr[-2000:]
    for check in ("drc", "lvs"):
        assert check in checks, f"signoff ran no {check}:\n{printed}"
        items = [item for item in checks[check]["items"] if item["name"].split("/")[0] == name]
        assert items, f"signoff's {check} judged nothing of {name}:\n{printed}"
        for item in items:
            assert item["status"] == "pass", f"{check} {item['name']}: {item['status']}, {item['text']}"
