"""C-element tree stage: a three-input C-element (Q rises when A, B, C are all 1, falls
when all are 0, holds otherwise). Joining bit-done signals three at a time, it is the node
of the PS0 reference's completion tree; two levels of it cover nine bits."""
from ..rowcell import RowCell, island

PINS = ["A", "B", "C", "Q", "VDD", "VSS"]


def build(p):
    return RowCell(
        "gs_ctree", PINS,
        n_islands=[island(0, "VSS A@wn x1 B@wn x2 C@wn Qn Q@wnh yn A@wnh VSS B@wnh yn C@wnh VSS Qn@wni Q")],
        p_islands=[island(0, "VDD A@wp u1 B@wp u2 C@wp Qn Q@wph yp A@wph VDD B@wph yp C@wph VDD Qn@wpi Q")],
        params=p,
    ).build()
