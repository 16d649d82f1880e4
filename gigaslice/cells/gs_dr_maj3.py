"""Traditional dual-rail domino majority AB + C(A + B): the full adders' carry in the PS0-style and
lookahead-style multipliers."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A_T", "A_F", "B_T", "B_F", "C_T", "C_F", "PCB", "Y_T", "Y_F", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("roomy", "cheap", SPREADS[1])


def build(p):
    return generate("gs_dr_maj3", PINS, p, HINT)
