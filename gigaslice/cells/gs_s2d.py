"""Single-rail to dual-rail encoding converter (APCDP Fig. 11b): precharge gives
(Y_T, Y_F) = (0, 1); in evaluate A=1 pulls the dynamic node Y_F down directly and
Y_T = not Y_F follows, giving (1, 0)."""
from ..rowcell import Attempt, generate

PINS = ["A", "PCB", "Y_T", "Y_F", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("roomy")


def build(p):
    return generate("gs_s2d", PINS, p, HINT)
