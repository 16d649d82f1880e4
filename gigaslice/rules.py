"""The one rule table: kit values read at run time, plus the few the kit's table lacks."""
import json
import os
from functools import lru_cache
from pathlib import Path

from .errors import GigasliceError

# Values the kit's JSON table does not carry, each with the rule or source it stands for.
PROJECT_RULES = {
    "M2_c1": 0.05,      # M2.c1 Metal2 endcap enclosure of Via1 (the kit's maximal KLayout DRC deck)
    "row_height": 3.78,  # SITE CoreSite height, libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    "site_width": 0.48,  # SITE CoreSite width, same file
    "rail_width": 0.44,  # Metal1 followpin width of the kit's rows (VDD/VSS pins in the kit LEF)
    "M2_pitch": 0.42,    # horizontal routing track pitch >= Mn_a + Mn_b, on the kit's 0.42 Metal1 grid
    # Abutment with the kit's row cells (libs.ref/sg13g2_stdcell/gds, the same in every cell):
    # a narrow kit cell between two of ours would otherwise leave an NWell gap below NW.b.
    "nwell_y": 1.75,     # lower NWell edge above the VSS rail centre
    "tap_x0": 0.24,      # first tap contact centre; then one per site, so neighbours' taps coincide
    "l_max": 0.40,       # longest gate the cells draw (keepers); a design bound, not a kit rule
}

# GDS layer/datatype of the kit (libs.tech/klayout/tech/sg13g2.map).
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "prBoundary": (189, 4),
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GigasliceError("PDK_ROOT is not set: point it at the folder holding ihp-sg13g2 (e.g. /opt/pdk)")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise GigasliceError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")
    return kit


def rule_json_path() -> Path:
    return pdk_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@lru_cache(maxsize=None)
def rules() -> dict:
    path = rule_json_path()
    if not path.is_file():
        raise GigasliceError(f"kit rule table missing: {path}")
    table = json.loads(path.read_text())["drc_rules"]
    clash = set(table) & set(PROJECT_RULES)
    assert not clash, f"project table repeats kit rules {clash}"
    return {**table, **PROJECT_RULES}


def r(name: str) -> float:
    try:
        return rules()[name]
    except KeyError:
        raise GigasliceError(f"rule {name} is in neither the kit's table nor the project table") from None


def total_um(lengths) -> float:
    """Sum of lengths (um) on the kit's nm grid, added as integer nm: a float sum() of them
    differs at the last digit between Python 3.11 and 3.12 (3.12 compensates), and the figures
    the project reports round on that digit."""
    return sum(round(v * 1000) for v in lengths) / 1000
