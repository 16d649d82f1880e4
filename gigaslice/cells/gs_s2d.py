"""Single-rail to dual-rail encoding converter (APCDP Fig. 11b): precharge gives
(Y_T, Y_F) = (0, 1); in evaluate A=1 pulls the dynamic node Y_F down directly and
Y_T = not Y_F follows, giving (1, 0)."""
from ..rowcell import RowCell, island

PINS = ["A", "PCB", "Y_T", "Y_F", "VDD", "VSS"]


def build(p):
    return RowCell(
        "gs_s2d", PINS,
        n_islands=[island(0, "Y_F A@wn f PCB@wf VSS Y_F@wni Y_T")],
        p_islands=[island(2, "Y_F PCB@wpre VDD Y_F@wpi Y_T"), island(8, "VDD Y_T@wk/lk Y_F")],
        params=p,
    ).build()
