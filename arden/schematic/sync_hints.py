# Gate columns of arden_sync2_1 and arden_rstsync_1, NMOS over PMOS from left to right, None where a column has
# no device of that kind. Both cells take the same order, and arden_rstsync_1 leaves out the input gates.
#
# The write stacks and reset devices are NMOS only and stand alone in their columns, so the PMOS row breaks
# over them at no cost in width. The first master's and first slave's stacks interleave, which keeps the nets
# that cross any gap between columns to five. With each latch's stacks on either side of its inverter pair,
# six or seven nets crossed the pair and the cell routed only at 83 sites.

INPUT = ("ndin", "ndba", "ndbb")

FIRST_STAGE = [
    # first master's stacks and the input gates
    ("ndin", "pdin"), ("nm1bw_1", None), ("nm1bw_2", None), ("nm1w_1", None),
    ("ndba", "pdba"), ("ndbb", "pdbb"), ("nm1w_2", None), ("nm1c", None), ("nm1bc", None),

    # first master's loop and buffers, among the first slave's stacks
    ("nm1b", "pm1b"), ("nm1", "pm1"), ("nsd1", "psd1"), ("ns1bw_1", None), ("ns1bw_2", None),
    ("nsd1b", "psd1b"), ("nm1r", None), ("ns1w_1", None), ("ns1w_2", None), ("nrst", "prst"),

    # first slave's loop and buffers
    ("ns1r", None), ("ns1c", None), ("ns1bc", None), ("ns1b", "ps1b"), ("ns1", "ps1"),
    ("nmd2", "pmd2"), ("ntdx", "ptdx"),

    # clocks
    ("ncp", "pcp"), ("ncn", "pcn"),

    # second stage input
    ("nmd2b", "pmd2b"), ("ntd", "ptd"),
]

# The flip-flop's own order (cells/dfrq.py) without its clock pair
SECOND_STAGE = [
    ("nd", "pd"), ("nmc", "pmc"), ("nmf", "pmf"), ("nmr", "pmr"), ("nm2", "pm2"),
    ("nsl", "psr"), ("nsc", "psl"), ("nsf", "psc"), ("nsr", "psf"), ("ns2", "ps2"),
    ("nq", "pq"),
]


def columns(data=True):
    """Gate columns of arden_sync2_1, or of arden_rstsync_1 when its first master has no data input."""
    first = [column for column in FIRST_STAGE if data or column[0] not in INPUT]
    return first + [(f"t{nmos}", f"t{pmos}") for nmos, pmos in SECOND_STAGE]
