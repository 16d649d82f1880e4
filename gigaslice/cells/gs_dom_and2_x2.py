"""Single-rail footed domino AND2 with keeper, drive 2: gs_dom_and2's circuit with an
output inverter of twice the width (folded into fingers). Y = A.B in evaluate."""
from ..rowcell import SPREADS, Attempt, generate
from .gs_dom_and2 import PINS

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("dense", "dear", SPREADS[2])


def build(p):
    return generate("gs_dom_and2_x2", PINS, p, HINT)
