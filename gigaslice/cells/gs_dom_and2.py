"""Single-rail footed domino AND2 with keeper. X is the dynamic node, Y = A.B in evaluate."""
from ..rowcell import RowCell, island

PINS = ["A", "B", "PCB", "Y", "VDD", "VSS"]


def build(p):
    return RowCell(
        "gs_dom_and2", PINS,
        n_islands=[island(0, "X A@wn n1 B@wn n2 PCB@wf VSS X@wni Y")],
        p_islands=[island(4, "X PCB@wpre VDD X@wpi Y"), island(10, "VDD Y@wk/lk X")],
        params=p,
    ).build()
