"""Row-cell footprint derived from the rule table: every fixed y and x of the cell grid.

See docs/floorplan.md for the reasons. Nothing here is a rule number: each value is
a sum of named rules, snapped up to the manufacturing grid.
"""
import math
from dataclasses import dataclass
from functools import lru_cache

from .rules import r

N_SHARE = 0.38  # share of the device band given to NMOS (domino cells are NMOS-heavy but PMOS is slower)


def snap(v: float, up: bool = True) -> float:
    g = r("grid")
    n = math.ceil(v / g - 1e-6) if up else math.floor(v / g + 1e-6)
    return round(n * g, 4)


@dataclass(frozen=True)
class Floorplan:
    height: float
    site: float
    rail_half: float
    tap_half: float        # half height of the tap Activ strip centred on each rail
    sub_psd_top: float
    yn0: float             # bottom of every NMOS Activ
    ynt_max: float         # highest NMOS Activ top
    y_well: float          # NWell and PMOS pSD lower edge; gate contacts sit on this line
    ypb_min: float         # lowest PMOS Activ bottom
    yp1: float             # top of every PMOS Activ
    psd_top: float
    nwell_top: float
    x0: float              # first column centre
    col: float             # column pitch (diffusion and gate columns alternate)
    lane_lo: float         # lowest y a signal lane may reach (rail clearance)
    lane_hi: float
    tracks: tuple          # Metal2 track centres
    via_pad_half_w: float  # Metal1 pad around Via1, half width / half height
    via_pad_half_h: float
    m2_end: float          # Metal2 reach beyond a Via1 centre

    @property
    def wn_max(self):
        return round(self.ynt_max - self.yn0, 4)

    @property
    def wp_max(self):
        return round(self.yp1 - self.ypb_min, 4)

    def n_tracks(self):
        """Tracks a split N lane segment can reach."""
        return [t for t in self.tracks if t + self.via_pad_half_h + r("M1_b") / 2 <= self.y_well]

    def p_tracks(self):
        return [t for t in self.tracks if t - self.via_pad_half_h - r("M1_b") / 2 >= self.y_well]

    def width_for(self, last_col: int) -> float:
        need = self.x0 + last_col * self.col + self.x0
        return round(math.ceil(need / self.site - 1e-6) * self.site, 4)

    def col_x(self, i: int) -> float:
        return round(self.x0 + i * self.col, 4)


@lru_cache(maxsize=None)
def floorplan() -> Floorplan:
    h = r("row_height")
    tap_half = snap(r("Cnt_a") / 2 + r("Cnt_c"))
    sub_psd_top = snap(tap_half + r("pSD_c1"))
    yn0 = snap(max(sub_psd_top + r("pSD_j"), tap_half + r("Gat_d") + r("Gat_c")))
    yp1 = snap(h - tap_half - r("pSD_d1") - r("pSD_i"), up=False)
    gap = max(r("NW_d") + r("NW_c"), r("pSD_j") + r("pSD_i"), 2 * r("Cnt_e") + r("Cnt_a"))
    ynt = snap(yn0 + N_SHARE * (yp1 - yn0 - gap), up=False)
    y_well = snap(max(ynt + r("NW_d"), r("nwell_y")))
    ypb = snap(y_well + r("NW_c"))
    assert ypb - ynt >= gap - 1e-9
    pad_hw = snap(r("V1_a") / 2 + r("V1_c"))
    pad_hh = snap(r("V1_a") / 2 + r("V1_c1"))
    rail_half = r("rail_width") / 2
    lane_lo = snap(rail_half + r("M1_b"))
    lane_hi = snap(h - rail_half - r("M1_b"), up=False)
    pitch = r("M2_pitch")
    assert pitch >= r("Mn_a") + r("Mn_b") and pitch >= r("V1_a") + r("V1_b")
    t0 = snap(lane_lo + pad_hh)
    tracks = []
    while t0 + pad_hh <= lane_hi + 1e-9:
        tracks.append(round(t0, 4))
        t0 += pitch
    # adjacent columns: a Via1 pad beside a pad, and a contact beside the gate it serves
    col = snap(max(2 * pad_hw + r("M1_b"), r("Cnt_a") / 2 + r("Cnt_f") + r("Gat_a") / 2,
                   pad_hw + r("M1_b") + r("M1_a") / 2))
    x0 = snap(r("NW_c") + r("Cnt_c") + r("Cnt_a") / 2)
    return Floorplan(
        height=h, site=r("site_width"), rail_half=rail_half, tap_half=tap_half,
        sub_psd_top=sub_psd_top, yn0=yn0, ynt_max=ynt, y_well=y_well, ypb_min=ypb, yp1=yp1,
        psd_top=snap(h - tap_half - r("pSD_d1"), up=False),
        nwell_top=snap(h + tap_half + r("NW_e")), x0=x0, col=col,
        lane_lo=lane_lo, lane_hi=lane_hi, tracks=tuple(tracks),
        via_pad_half_w=pad_hw, via_pad_half_h=pad_hh,
        m2_end=snap(r("V1_a") / 2 + r("M2_c1")),
    )
