"""The metastability bench on two of the kit's sg13g2_dfrbpq_1 in series, sample for sample beside ours.

Reads the sample folders that `signoff sim` left for one of our benches (each holds the sample's header.spice),
runs benches/meta.py on the matching kit chain with the same header, and prints one line per sample and the
range of each figure for both. The kit chain's guesses start further from balance (the guess's lag was fitted
on our cells), so these runs may use up to 24 transients a sample; our samples keep the rows' 18.

    python3 benches/meta_kit.py SIM_FOLDER CELL CHAIN VDD [--workers 8]
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = None
    return found


def run_kit(sample, chain, vdd, out):
    env = dict(os.environ, SIGNOFF_F_CLK="250e6", SIGNOFF_F_DATA="25e6",
               SIGNOFF_CORNER=sample.name.rsplit("_sample_", 1)[0])
    run = subprocess.run([sys.executable, str(ROOT / "benches/meta.py"), chain, "--header",
                          str(sample / "header.spice"), "--netlist", str(ROOT / f"build/chain/{chain}.spice"),
                          "--vdd", repr(vdd), "--out", str(out), "--max-transients", "24"],
                         capture_output=True, text=True, env=env)
    (out / "meta.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SystemExit(f"meta_kit: the kit run of {sample.name} failed; see {out / 'meta.log'}")
    return figures(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meta_kit")
    parser.add_argument("sim", type=Path, help="a spec/BENCH folder that signoff sim left")
    parser.add_argument("cell")
    parser.add_argument("chain")
    parser.add_argument("vdd", type=float)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--out", type=Path, default=ROOT / "build/meta_kit")
    args = parser.parse_args(argv)
    samples = sorted((p for p in args.sim.iterdir() if (p / "header.spice").is_file()),
                     key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not samples:
        print(f"meta_kit: FAILED: no sample folders with a header in {args.sim}", file=sys.stderr)
        return 1
    ours = {p.name: figures((p / "command.log").read_text()) for p in samples}
    outs = [args.out / args.chain / p.name for p in samples]
    for out in outs:
        out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(args.workers) as pool:
        kit = dict(zip((p.name for p in samples),
                       pool.map(lambda pair: run_kit(pair[0], args.chain, args.vdd, pair[1]), zip(samples, outs))))
    names = ("tau_ps", "tau_master_ps", "tau_slave_ps", "setup_ps", "fail_fraction")
    print(f"{'sample':<28}" + "".join(f"{args.cell + ' ' + n:>34}{args.chain + ' ' + n:>44}" for n in names[:1]))
    for name in samples:
        key = name.name
        line = f"{key:<28}"
        for n in names:
            a, b = ours[key].get(n), kit[key].get(n)
            line += f"  {n} {'failed' if a is None else f'{a:.4g}'} / {'failed' if b is None else f'{b:.4g}'}"
        print(line)
    print("RANGES (ours / kit chain, samples with figures)")
    for n in names:
        for label, table in ((args.cell, ours), (args.chain, kit)):
            values = [t[n] for t in table.values() if t.get(n) is not None]
            failed = sum(1 for t in table.values() if t.get(n) is None)
            span = f"{min(values):.4g} to {max(values):.4g}" if values else "none"
            print(f"  {n:<14} {label:<30} {span} ({len(values)} with figures, {failed} failed)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
