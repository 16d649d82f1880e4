"""SLG with latch enable (SLGL): the footer path passes through EN_T || EN_F, so the gate
cannot evaluate until EN carries valid data. Every path is four devices deep; the two
rails share the enable pair and the footer through node f."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A_T", "A_F", "B_T", "B_F", "EN_T", "EN_F", "PCB", "Y_T", "Y_F", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("dense", "cheap", SPREADS[3])


def build(p):
    return generate("gs_slgl_and2", PINS, p, HINT)
