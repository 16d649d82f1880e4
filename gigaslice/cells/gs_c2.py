"""Two-input C-element, symmetric static form: Qn is set by A.B, reset by A'.B', and
held through the Q-gated branch while the inputs disagree. Q = not Qn."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A", "B", "Q", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("dense", "dear", SPREADS[1], escape=True)


def build(p):
    return generate("gs_c2", PINS, p, HINT)
