"""C-element tree stage: a three-input C-element (Q rises when A, B, C are all 1, falls
when all are 0, holds otherwise). Joining bit-done signals three at a time, it is the node
of the PS0 reference's completion tree; two levels of it cover nine bits."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A", "B", "C", "Q", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("dense", "cheap", SPREADS[3], escape=True)


def build(p):
    return generate("gs_ctree", PINS, p, HINT)
