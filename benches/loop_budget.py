import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from arden.spice.measure import MeasureError  # noqa: E402
from arden.spice.run import SpiceError  # noqa: E402
from latch_tau import TauError, add_corner_arguments, corner_of, latch_tau, parse_levels  # noqa: E402


class BudgetError(Exception):
    pass


def parse_loop(text):
    """FIRST:SECOND:CLOCK, two latch nodes and the CLK level at which the loop holds."""
    parts = text.split(":")
    if len(parts) != 3 or not all(parts) or parts[2] not in ("0", "1"):
        raise BudgetError(f"loop {text!r} is not FIRST:SECOND:CLOCK with CLOCK 0 or 1")
    return parts[0], parts[1], int(parts[2])


def largest(taus):
    """The loop with the largest tau; the first of equal taus stands."""
    if not taus:
        raise BudgetError("no loop was measured")
    found = None
    for loop, tau in taus:
        if found is None or tau > found[1]:
            found = (loop, tau)
    return found


def judge(taus, limit):
    loop, tau = largest(taus)
    return loop, tau, tau <= limit


def measure(netlist, cell, loops, levels, outputs, corner, out, workers=None):
    def run(loop):
        first, second, clock = loop
        folder = Path(out) / cell / corner.name / f"{first}_{second}"
        fit = latch_tau(netlist, cell, f"xdut.{first}".lower(), f"xdut.{second}".lower(),
                        {**levels, "CLK": clock}, outputs, corner, folder)
        return f"{first}/{second}", fit["tau"] * 1e12

    with ThreadPoolExecutor(max_workers=workers or len(loops)) as pool:
        return list(pool.map(run, loops))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loop_budget", description="the larger loop tau of a cell's latches "
                                     "against a budget")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--loops", nargs="+", required=True, metavar="FIRST:SECOND:CLOCK")
    parser.add_argument("--limit", type=float, required=True, help="ps")
    parser.add_argument("--pins", nargs="*", default=[], help="held pin states besides CLK")
    parser.add_argument("--outputs", nargs="*", default=[])
    add_corner_arguments(parser)
    parser.add_argument("--out", type=Path, default=ROOT / "build/loop_budget")
    args = parser.parse_args(argv)

    try:
        loops = [parse_loop(text) for text in args.loops]
        corner = corner_of(args)
        taus = measure(args.netlist, args.cell, loops, parse_levels(args.pins), args.outputs, corner, args.out)
        loop, tau, passed = judge(taus, args.limit)
    except (BudgetError, TauError, SpiceError, MeasureError) as err:
        print(f"loop_budget: FAILED: {args.cell}: {err}", file=sys.stderr)
        return 1
    for name, value in taus:
        print(f"{args.cell} {name} at {corner.name}: tau {value:.1f} ps")
    verdict = "pass" if passed else "FAILED, over the budget"
    print(f"{args.cell} largest {loop} {tau:.1f} ps against {args.limit:g} ps: {verdict}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
