"""Traditional dual-rail domino AND (APCDP Fig. 2a): Y_T = A_T.B_T through a stack,
Y_F = A_F + B_F through parallel devices. The PS0-style reference's gate."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A_T", "A_F", "B_T", "B_F", "PCB", "Y_T", "Y_F", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("roomy", "cheap", SPREADS[2], escape=True)


def build(p):
    return generate("gs_dr_and2", PINS, p, HINT)
