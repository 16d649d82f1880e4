"""Completion detector, drive 4: the circuit of gs_cd (schematics/gs_cd_x4.cdl shares its
template) with a drive chain sized by logical effort for a multiplier stage's PCB line
(docs/drives.md). Y = NOR(D_T, D_F)."""
from ..rowcell import SPREADS, Attempt, generate
from .gs_cd import PINS

# Two routing tracks on every pin (what the pin check asks of a multiplier's cell) did not wire
# with any attempt up to the widest spread: the cell is drawn with one track on every pin, and
# the pin check lists the pin with one as a miss (reports/pin_access.md). The hint: the
# narrowest way found that way.
HINT = Attempt("dense", "dear", SPREADS[3])
TRACKS = 1


def build(p):
    return generate("gs_cd_x4", PINS, p, HINT, TRACKS)
