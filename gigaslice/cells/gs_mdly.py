"""Matched delay, a domino chain precharged together (lookahead style)."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A", "PCB", "Y", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("roomy", "dear", SPREADS[2])


def build(p):
    return generate("gs_mdly", PINS, p, HINT)
