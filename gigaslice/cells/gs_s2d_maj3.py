"""Single-rail domino majority whose dynamic node is the false rail (converter form)."""
from ..rowcell import Attempt, generate

PINS = ["A", "B", "C", "PCB", "Y_T", "Y_F", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("roomy")


def build(p):
    return generate("gs_s2d_maj3", PINS, p, HINT)
