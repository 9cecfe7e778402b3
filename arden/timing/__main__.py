import argparse
import sys
from pathlib import Path

from .. import BUILD
from ..spice.measure import MeasureError
from ..spice.run import SpiceError, read_corners
from .characterise import characterise
from .specs import spec_for


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arden.timing")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterise", help="ngspice tables from the netlists of signoff extract")
    run.add_argument("cells", nargs="+")
    run.add_argument("--corner", action="append", help="only these corners (default: every corner of the limits)")
    run.add_argument("--out", type=Path, default=BUILD / "characterise")
    run.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    try:
        corners = read_corners()
        if args.corner:
            unknown = set(args.corner) - {c.name for c in corners}
            if unknown:
                raise SpiceError(f"unknown corners {sorted(unknown)}")
            corners = [c for c in corners if c.name in args.corner]
        specs = [spec_for(name) for name in args.cells]
        for path in characterise(specs, corners, args.out, args.jobs):
            print(f"wrote {path}")
    except (SpiceError, MeasureError) as err:
        print(f"arden characterise: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
