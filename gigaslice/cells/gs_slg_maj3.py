"""Synchronizing dual-rail majority (SLG, depth 4): the carry of the APCDP critical full adders."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A_T", "A_F", "B_T", "B_F", "C_T", "C_F", "PCB", "Y_T", "Y_F", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("roomy", "dear", SPREADS[1], escape=True)


def build(p):
    return generate("gs_slg_maj3", PINS, p, HINT)
