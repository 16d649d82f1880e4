"""Synchronizing XOR3 (SLG), a full adder's sum."""
from ..rowcell import SPREADS, Attempt, generate

PINS = ["A_T", "A_F", "B_T", "B_F", "C_T", "C_F", "PCB", "S_T", "S_F", "VDD", "VSS"]

# the narrowest way found with every pin pad over two routing tracks whose layout the kit's LVS
# matches (see the schematic's comment on the parity nodes' names)
HINT = Attempt("dense", "dear", SPREADS[5], escape=True)


def build(p):
    return generate("gs_slg_xor3", PINS, p, HINT)
