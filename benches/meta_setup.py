"""Second method for the second stage's setup that benches/meta.py derives (tm1's delay after the first slave).

One sample: the first slave leaves its balance point with CLK low as in the slave run of benches/meta.py,
and CLK rises x after the slave has moved half of VDD from balance. The second master has taken the slave's
new value when tm1 ends on the slave's side. x is bisected to 1 ps; the setup is the least x that takes it.

    python3 benches/meta_setup.py CELL HEADER NETLIST VDD
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import meta  # noqa: E402
from arden.spice.shared import Shared  # noqa: E402

RESOLUTION = 1e-12
WINDOW = (-300e-12, 700e-12)


def main(argv=None):
    cell, header, netlist, vdd = (argv or sys.argv[1:])[:4]
    vdd = float(vdd)
    out = ROOT / "build/meta_setup" / f"{cell}_{Path(header).stem}"
    out.mkdir(parents=True, exist_ok=True)
    (out / "deck.sp").write_text(meta.deck(header, netlist, cell, vdd))
    spice = Shared(out / "ngspice.log")
    spice.load(out / "deck.sp")
    sample = meta.Sample(spice, cell, vdd)
    sample.max_transients = 100
    balance, sign = sample.slave_balance()
    slave = sample.slave(balance, sign)
    time, s, sb = sample.waves("time", *sample.nodes["slave"])
    derived = slave["follow"]
    difference = balance[0] - balance[1]
    deviation = [sign * (a - b - difference) for a, b in zip(s, sb)]
    resolved = [at for at, d in meta.crossings(time, deviation, vdd / 2, 2e-12) if d > 0][0]

    def taken(x):
        edge = resolved + x
        settings = sample.slave_params(balance, sign)
        settings.update(dedge=meta.LEAD, off=edge - meta.LEAD)
        sample.params(**settings)
        sample.transient(None, edge + 700e-12)
        tm1 = sample.waves(sample.nodes["second"])[0]
        return (tm1[-1] - vdd / 2) * sign > 0

    low, high = WINDOW
    if taken(low) or not taken(high):
        print(f"meta_setup: FAILED: the second master does not change its value across {WINDOW}", file=sys.stderr)
        return 1
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if taken(middle):
            high = middle
        else:
            low = middle
    print(f"{cell}: setup by bisection {high * 1e12:.1f} ps, as meta.py derives it {derived * 1e12:.1f} ps "
          f"(tm1 {slave['follow'] * 1e12:.1f} ps after the slave, CLK to cn {slave['cn'] * 1e12:.1f} ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
