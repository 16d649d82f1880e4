"""Single-rail to dual-rail converter, drive 2: gs_s2d's circuit with an output inverter
(Y_T) of twice the width (folded into fingers)."""
from ..rowcell import Attempt, generate
from .gs_s2d import PINS

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("roomy")


def build(p):
    return generate("gs_s2d_x2", PINS, p, HINT)
