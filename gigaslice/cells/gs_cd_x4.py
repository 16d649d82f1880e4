"""Completion detector, drive 4: the circuit of gs_cd (schematics/gs_cd_x4.cdl shares its
template) with a drive chain sized by logical effort for a multiplier stage's PCB line
(docs/drives.md). Y = NOR(D_T, D_F)."""
from ..rowcell import SPREADS, Attempt, generate
from .gs_cd import PINS

# the narrowest way found to wire it with every pin pad over two routing tracks (rowcell.attempts
# tries the rest if it fails)
HINT = Attempt("dense", "dear", SPREADS[3])


def build(p):
    return generate("gs_cd_x4", PINS, p, HINT)
