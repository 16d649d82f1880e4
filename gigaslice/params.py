"""One parameter set per cell, in params/<cell>.json: the sizes the tuner changes."""
import json
from pathlib import Path

from .errors import GigasliceError

ROOT = Path(__file__).resolve().parent.parent
PARAM_DIR = ROOT / "params"


def load(cell, path=None):
    path = Path(path) if path else PARAM_DIR / f"{cell}.json"
    if not path.is_file():
        raise GigasliceError(f"{cell}: parameter file {path} not found")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise GigasliceError(f"{cell}: malformed parameter file {path}: {e.msg} at line {e.lineno}") from None
    if not isinstance(data, dict):
        raise GigasliceError(f"{cell}: parameter file {path} must hold a JSON object")
    for k, v in data.items():
        vals = v if isinstance(v, list) else [v]
        if not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in vals):
            raise GigasliceError(f"{cell}: parameter '{k}' in {path} must be a number (um) or a list of numbers")
    return data
