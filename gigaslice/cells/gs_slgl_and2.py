"""SLG with latch enable (SLGL): the footer path passes through EN_T || EN_F, so the gate
cannot evaluate until EN carries valid data. Every path is four devices deep; the two
rails share the enable pair and the footer through node f."""
from ..rowcell import RowCell, island

PINS = ["A_T", "A_F", "B_T", "B_F", "EN_T", "EN_F", "PCB", "Y_T", "Y_F", "VDD", "VSS"]


def build(p):
    return RowCell(
        "gs_slgl_and2", PINS,
        n_islands=[
            island(0, "VSS PCB@wf g EN_T@wn f B_T@wn m1 A_T@wn XT"),
            island(10, "VSS XT@wni Y_T"),
            island(14, "g EN_F@wn f B_F@wn m2 A_T@wn XF A_F@wn m3 B_F@wn f B_T@wn m3"),
            island(28, "VSS XF@wni Y_F"),
        ],
        p_islands=[
            island(0, "VDD PCB@wpre XT"),
            island(8, "XT Y_T@wk/lk VDD XT@wpi Y_T"),
            island(26, "XF PCB@wpre VDD XF@wpi Y_F"),
            island(32, "VDD Y_F@wk/lk XF"),
        ],
        params=p,
    ).build()
