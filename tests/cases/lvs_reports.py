# Cut-down lvsdb reports and deck logs in the forms the SG13G2 deck writes for lvs_cell

HEADER = """#%lvsdb-klayout
J(
 W(lvs_cell)
 U(0.001)
 X(lvs_cell
  R((-3030 -610) (18230 7220))
  N(1 I(vss))
  P(1 I(vss))
 )
)
H(
 X(LVS_CELL
  N(1 I(VSS))
  P(1 I(VSS))
 )
)
"""

MATCH_LOG = """Starting SG13G2 LVS Comparison in strict port mode.
==========================================
INFO : Congratulations! Netlists match.
==========================================
LVS Total Run time 1.1 seconds
"""

MISMATCH_LOG = """Starting SG13G2 LVS Comparison in strict port mode.
xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
ERROR : Netlists don't match
xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
"""

CRASHED_LOG = """Starting SG13G2 LVS Comparison in strict port mode.
ERROR: Unknown device class
"""


def xref(status, entries, log=""):
    body = "\n".join(f"   {entry}" for entry in entries)
    return HEADER + f"Z(\n X(lvs_cell LVS_CELL {status}\n{log}  Z(\n{body}\n  )\n )\n)\n"


MATCHED = ["N(5 6 1)", "N(3 1 1)", "P(2 0 1)", "P(() 1 1)", "D(3 2 1)", "D(1 1 1)"]


def matched():
    return xref("1", MATCHED)


def swapped_drain_and_gate():
    """Three nets and the nmos do not match."""
    return xref("X", ["N(5 6 1)", "N(3 1 0)", "N(2 2 0)", "N(1 4 0)", "P(2 0 1)", "D(3 2 1)", "D(1 1 0)"])


def swapped_with_net_log():
    """swapped_drain_and_gate with the comparer's log, which repeats two of its nets."""
    log = ("  L(\n   M(E B('Net $5 is not matching any net from reference netlist'))\n"
           "   M(E B('Net out is not matching any net from reference netlist'))\n  )\n")
    return xref("X", ["N(5 6 1)", "N(3 1 0)", "N(2 2 0)", "N(1 4 0)", "P(2 0 1)", "D(3 2 1)", "D(1 1 0)"], log)


def unlabelled_port():
    """Every item matches, and the deck's port check logs one error."""
    log = "  L(\n   M(E B('Port mismatch \\'$2\\' vs. \\'OUT\\''))\n   M(W B('a warning'))\n  )\n"
    return xref("1", MATCHED, log)


def long_keys():
    """The long form of swapped_drain_and_gate, with an unmatched subcircuit added."""
    return HEADER.replace("J(", "layout(").replace("H(", "reference(") + """xref(
 circuit(lvs_cell LVS_CELL nomatch
  xref(
   net(5 6 match)
   net(3 1 mismatch)
   net(2 2 mismatch)
   net(1 4 mismatch description('net mismatch'))
   pin(2 0 match)
   device(3 2 warning)
   device(1 1 mismatch)
   circuit(1 () nomatch)
  )
 )
)
"""


def without_schematic():
    """The deck read no schematic cell, so the top circuit has no partner and no items."""
    return HEADER + "Z(\n X(lvs_cell () 0\n  Z(\n  )\n )\n)\n"
