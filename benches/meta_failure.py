"""Failure fraction and MTBF of a synchroniser slice from one sample's metastability figures.

The share of data transitions that leave the slice unresolved is

    T0 f_clk exp(-t_high / tau_master - (T - t_high - t_setup) / tau_slave)

with T = 1 / f_clk and t_high = T / 2: the first master resolves while CLK is high, the first slave for the
rest of the period less the second stage's setup. T0 is the data window, both sides of balance, that leaves
the first slave short of half VDD t after the CLK edge, T0 exp(-t / tau_master). The slice fails f_data times
that share per second.

    python3 benches/meta_failure.py FIGURES    reads 'name = value' lines (t0_ps, tau_master_ps, tau_slave_ps,
                                               setup_ps) and prints fail_fraction and mtbf_years
"""
import argparse
import math
import re
import sys
from pathlib import Path

YEAR = 365.25 * 86400
NEEDED = ("t0_ps", "tau_master_ps", "tau_slave_ps", "setup_ps")


class FailureError(Exception):
    pass


def fail_fraction(t0, tau_master, tau_slave, setup, f_clk):
    """All times in seconds, f_clk in Hz."""
    for name, value in (("T0", t0), ("tau_master", tau_master), ("tau_slave", tau_slave), ("f_clk", f_clk)):
        if not (math.isfinite(value) and value > 0):
            raise FailureError(f"{name} is {value!r}, not a positive number")
    if not math.isfinite(setup):
        raise FailureError(f"the setup time is {setup!r}, not a number")
    period = 1 / f_clk
    high = period / 2
    slave_time = period - high - setup
    if slave_time <= 0:
        raise FailureError(f"the second stage's setup of {setup * 1e12:.1f} ps leaves the first slave no time "
                           f"in a {period * 1e9:g} ns period")
    return t0 * f_clk * math.exp(-high / tau_master - slave_time / tau_slave)


def mtbf_years(fraction, f_data):
    if not (math.isfinite(fraction) and fraction > 0):
        raise FailureError(f"the failure fraction is {fraction!r}, not a positive number")
    if not (math.isfinite(f_data) and f_data > 0):
        raise FailureError(f"f_data is {f_data!r}, not a positive number")
    return 1 / (f_data * fraction) / YEAR


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise FailureError(f"no figures file {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise FailureError(f"{path.name}: {match.group(1)} is {match.group(2)!r}, not a number") from None
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise FailureError(f"{path.name} lacks {', '.join(missing)}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meta_failure")
    parser.add_argument("figures", type=Path)
    parser.add_argument("--f-clk", type=float, default=250e6)
    parser.add_argument("--f-data", type=float, default=25e6)
    args = parser.parse_args(argv)
    try:
        f = read_figures(args.figures)
        fraction = fail_fraction(f["t0_ps"] * 1e-12, f["tau_master_ps"] * 1e-12, f["tau_slave_ps"] * 1e-12,
                                 f["setup_ps"] * 1e-12, args.f_clk)
        years = mtbf_years(fraction, args.f_data)
    except FailureError as err:
        print(f"meta_failure: FAILED: {err}", file=sys.stderr)
        return 1
    print(f"fail_fraction = {fraction:.6g}")
    print(f"mtbf_years = {years:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
