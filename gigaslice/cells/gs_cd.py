"""Completion detector: static NOR of the critical dual-rail pair, then an even chain of
inverters that drives the previous stage's PCB. Y = NOR(D_T, D_F). The chain length and
each stage's widths are parameters (buf_wn, buf_wp: one entry per stage; an empty
chain lets the NOR drive Y itself)."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["D_T", "D_F", "Y", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("dense", "dear", SPREADS[2])


def build(p):
    return generate("gs_cd", PINS, p, HINT)
