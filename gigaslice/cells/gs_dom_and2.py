"""Single-rail footed domino AND2 with keeper. X is the dynamic node, Y = A.B in evaluate."""
from ..rowcell import Attempt, generate

PINS = ["A", "B", "PCB", "Y", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("roomy")


def build(p):
    return generate("gs_dom_and2", PINS, p, HINT)
