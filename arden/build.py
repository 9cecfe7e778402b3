import argparse
import sys
import traceback
from pathlib import Path

import hdl21 as h
import ihp_hdl21

from . import BUILD
from .cells import load_cell
from .layout.draw import draw_cell, draw_tap, stick_count
from .layout.lef import cell_lef, site_lef
from .layout.stick import Device
from .layout.template import build_template


# SCHEMATIC TO DEVICES
def devices_of(module):
    found = []
    for name, instance in module.instances.items():
        params = instance.of.params if hasattr(instance.of, "params") else None
        if not isinstance(params, h.primitives.MosParams):
            raise ValueError(f"instance {name} is not a MOS device")
        if params.family != h.MosFamily.CORE:
            raise ValueError(f"instance {name} is not a core device")
        kind = {h.MosType.NMOS: "n", h.MosType.PMOS: "p"}[params.tp]
        conns = {port: sig.name for port, sig in instance.conns.items()}
        found.append(Device(name, kind, conns["d"], conns["g"], conns["s"],
                            float(params.w) * 1e6, float(params.l) * 1e6))
    return found


def build(path, out, schematic_only=False):
    cell = load_cell(path)
    name = cell.NAME
    out_schematic = out / "schematic"
    out_gds = out / "gds"
    out_lef = out / "lef"
    for folder in (out_schematic, out_gds, out_lef):
        folder.mkdir(parents=True, exist_ok=True)
    template = build_template()
    module = cell.schematic()
    if schematic_only:
        ihp_hdl21.compile(module)
        with open(out_schematic / f"{name}.spice", "w") as stream:
            h.netlist(module, stream, fmt="spice")
        return name
    if getattr(cell, "TAP", False):
        canvas, width = draw_tap(name)
        ports, directions = [], {}
    else:
        devices = devices_of(module)
        ports = list(cell.PORTS)
        directions = dict(cell.DIRECTIONS)
        canvas, width = draw_cell(name, devices, ports, getattr(cell, "HINTS", None))
    ihp_hdl21.compile(module)
    with open(out_schematic / f"{name}.spice", "w") as stream:
        h.netlist(module, stream, fmt="spice")
    canvas.layout.write(str(out_gds / f"{name}.gds"))
    (out_lef / f"{name}.lef").write_text(cell_lef(name, width, template, canvas.metal, ports, directions,
                                                      canvas.metal2))
    (out_lef / "arden_site.lef").write_text(site_lef(template))
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arden build")
    parser.add_argument("cells", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=BUILD)
    parser.add_argument("--schematic-only", action="store_true", help="write the netlist and draw nothing")
    parser.add_argument("--stick", action="store_true", help="print the stick count and the compacted width")
    args = parser.parse_args(argv)
    if args.stick:
        for path in args.cells:
            cell = load_cell(path)
            count = stick_count(devices_of(cell.schematic()), list(cell.PORTS), getattr(cell, "HINTS", None))
            print(cell.NAME, " ".join(f"{key}={value}" for key, value in count.items()))
        return 0
    failed = []
    for path in args.cells:
        try:
            print(f"built {build(path, args.out, args.schematic_only)}")
        except Exception as err:
            traceback.print_exc()
            print(f"cell {path.stem} ({path}) failed: {err}", file=sys.stderr)
            failed.append(path.stem)
    if failed:
        print(f"failed cells: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
