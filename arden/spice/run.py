import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT

LIMITS = ROOT / "signoff/arden.limits.toml"
KIT = "ihp-sg13g2"
CONTROL = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# CORNERS
def read_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
        found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data["corner"]]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as err:
        raise SpiceError(f"limits file {path} garbled: {err}") from None
    if data.get("kit") != KIT:
        raise SpiceError(f"limits file {path} is for kit {data.get('kit')!r}, not {KIT}")
    if not found:
        raise SpiceError(f"limits file {path} names no corner")
    return found


# NETLIST PORTS
def subckt_ports(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"no netlist {netlist}")
    # the schematic netlister puts the ports on a continuation line
    text = re.sub(r"\n\+", " ", netlist.read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise SpiceError(f"{netlist} holds no subcircuit {name}")
    return [port for port in match.group(1).split() if "=" not in port]


# NGSPICE
# ngspice goes on past a line it cannot read, so its warnings of that kind fail the run too
FAILURE = re.compile(r"\berror\b|fatal|ignored|could not find|unknown subckt|no such vector|"
                     r"timestep too small|singular matrix", re.I)


def run_ngspice(folder, deck, allowed=None):
    """Run one deck in its own folder. Failure lines that match allowed are left to the caller to account for."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT
    init = kit / "libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise SpiceError(f"no {init}; is PDK_ROOT set?")
    shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines()
              if FAILURE.search(line) and not (allowed and allowed.search(line))]
    if run.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed in {folder} (exit {run.returncode}): {'; '.join(errors[:3])}")
    return log


# DECK HEADER
def header(spec, corner, title):
    ports = spec.ports or subckt_ports(spec.netlist, spec.name)
    missing = set(spec.inputs + spec.outputs + ["VDD", "VSS"]) - set(ports)
    if missing:
        raise SpiceError(f"{spec.name}: the netlist lacks ports {sorted(missing)}")
    lines = [f"* {spec.name} {title} at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".include {Path(spec.netlist).resolve()}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             "vvdd VDD 0 {vdd}",
             "vvss VSS 0 0",
             f"xdut {' '.join(ports)} {spec.name}"]
    return lines
