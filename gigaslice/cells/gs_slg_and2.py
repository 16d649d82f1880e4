"""Dual-rail synchronizing AND (SLG): one pull-down path per valid input pattern,
each three devices deep (data, data, footer), so evaluation delay barely depends on data.
Each rail has its own footer, which keeps the two halves' layouts apart.
Y_T = A_T.B_T ; Y_F = A_T.B_F + A_F.(B_T + B_F). XT/XF are the dynamic nodes."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A_T", "A_F", "B_T", "B_F", "PCB", "Y_T", "Y_F", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("dense", "dear", SPREADS[2])


def build(p):
    return generate("gs_slg_and2", PINS, p, HINT)
