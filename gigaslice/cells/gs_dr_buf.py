"""Dual-rail domino buffer."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A_T", "A_F", "PCB", "Y_T", "Y_F", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("short", "dear", SPREADS[1])


def build(p):
    return generate("gs_dr_buf", PINS, p, HINT)
