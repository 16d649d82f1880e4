"""Extraction of a routed multiplier: Magic, R and C (pex.extract's script), on the merged GDS
the flow wrote (the cells' own layout and the router's wires), into build/mult_pex/<style>/.
The netlist's top subcircuit is the design's, with the ports the layout labels."""
from .. import gds, pex
from ..errors import GigasliceError
from .styles import STYLES

PEX_DIR = gds.BUILD / "mult_pex"


def netlist_path(style_name):
    path = pex.netlist_path(STYLES[style_name].top, PEX_DIR / style_name)
    if not path.is_file():
        raise GigasliceError(f"{path} missing: run 'python -m gigaslice.mult block' and 'pex' first")
    return path


def extract(style_name):
    """(netlist path, seconds) of the routed style's layout."""
    from . import block
    d = block.design(style_name, write=False)
    layout = d.results() / "6_final.gds"
    if not layout.is_file():
        raise GigasliceError(f"{layout} missing: run 'python -m gigaslice.mult block --styles {style_name}' first")
    return pex.extract(d.name, layout, PEX_DIR / style_name)
