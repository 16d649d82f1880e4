"""Single-rail domino AND2 whose dynamic node is the false rail (converter form)."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A", "B", "PCB", "Y_T", "Y_F", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("short", "dear", SPREADS[2])


def build(p):
    return generate("gs_s2d_and2", PINS, p, HINT)
