"""Two-input C-element, symmetric static form: Qn is set by A.B, reset by A'.B', and
held through the Q-gated branch while the inputs disagree. Q = not Qn."""
from ..rowcell import RowCell, island

PINS = ["A", "B", "Q", "VDD", "VSS"]


def build(p):
    return RowCell(
        "gs_c2", PINS,
        n_islands=[island(0, "VSS A@wn xn B@wn Qn Q@wnh yn A@wnh VSS B@wnh yn"), island(12, "VSS Qn@wni Q")],
        p_islands=[island(0, "VDD A@wp xp B@wp Qn Q@wph yp A@wph VDD B@wph yp"), island(12, "VDD Qn@wpi Q")],
        params=p,
    ).build()
