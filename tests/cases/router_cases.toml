kind = "cells"
kit = "ihp-sg13g2"

# The test sets out to its own folder; by hand, build the cases and cells/tap.py into build/router_cases.
[vars]
out = "build/router_cases"

# ROUTER CASES
# The tap goes with them because drc judges each row cell between taps.
[library]
cells = ["router_dfrq_nogaps", "router_dfrq_psl_d", "router_dfrq_ns2_m2", "router_dfrq_ns2_mc",
         "router_dfrq_nmc_sb", "router_dfrq_nsc_m1", "arden_tap_1"]
layout = "$out/gds/{cell}.gds"
schematic = "$out/schematic/{cell}.spice"
lef = ["$out/lef/{cell}.lef", "$out/lef/arden_site.lef"]
tap = "arden_tap_1"
joined = ["VDD", "VSS"]
