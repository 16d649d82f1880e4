"""Lookahead stage control, NAND(R, PCB) and drive chain."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["R", "PCB", "Y", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("dense", "dear", SPREADS[2])


def build(p):
    return generate("gs_lpctl", PINS, p, HINT)
