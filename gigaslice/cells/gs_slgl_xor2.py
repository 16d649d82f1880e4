"""Synchronizing XOR2 with latch enable (SLGL), a half adder's sum."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A_T", "A_F", "B_T", "B_F", "EN_T", "EN_F", "PCB", "S_T", "S_F", "VDD", "VSS"]

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("roomy", "cheap", SPREADS[4])


def build(p):
    return generate("gs_slgl_xor2", PINS, p, HINT)
