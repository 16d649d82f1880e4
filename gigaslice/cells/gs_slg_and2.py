"""Dual-rail synchronizing AND (SLG): one pull-down path per valid input pattern,
each three devices deep (data, data, footer), so evaluation delay barely depends on data.
Each rail has its own footer, which keeps the two halves' layouts apart.
Y_T = A_T.B_T ; Y_F = A_T.B_F + A_F.(B_T + B_F). XT/XF are the dynamic nodes."""
from ..rowcell import RowCell, island

PINS = ["A_T", "A_F", "B_T", "B_F", "PCB", "Y_T", "Y_F", "VDD", "VSS"]


def build(p):
    return RowCell(
        "gs_slg_and2", PINS,
        n_islands=[
            island(0, "VSS PCB@wf fT B_T@wn m1 A_T@wn XT"),
            island(8, "VSS XT@wni Y_T"),
            island(12, "VSS PCB@wf fF B_F@wn m2 A_T@wn XF A_F@wn m3 B_F@wn fF B_T@wn m3"),
            island(26, "VSS XF@wni Y_F"),
        ],
        p_islands=[
            island(0, "VDD PCB@wpre XT"),
            island(6, "XT Y_T@wk/lk VDD XT@wpi Y_T"),
            island(12, "VDD PCB@wpre XF"),
            island(24, "XF Y_F@wk/lk VDD XF@wpi Y_F"),
        ],
        params=p,
    ).build()
