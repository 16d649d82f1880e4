"""The main job's long steps whose results are committed (the tuner's sizes in params/, the
robustness report) run again only when a file they read has changed. Each full run records a
digest of those files in params/inputs.json; `make all` on a tree whose files give the recorded
digest says so and goes on, as make leaves a target that is newer than its prerequisites (file
times cannot tell that in a fresh clone). `--again` runs the step regardless. The row
`main-job-current` of docs/targets.md reads whether the records match the tree."""
import hashlib
import json

from .errors import GigasliceError
from .params import ROOT

RECORD = ROOT / "params" / "inputs.json"

# what each step reads: the benches' circuits (schematics, sizes) and the code that builds,
# runs and judges them; the sizes it starts from are among its inputs, so a run that moves
# them records the digest of what it wrote
BENCH = ["gigaslice/pipeline.py", "gigaslice/sim.py", "gigaslice/schematic.py", "gigaslice/stimuli.py",
         "gigaslice/params.py", "schematics/*.cdl", "params/*.json", "params/ps0/*.json"]
STEPS = {
    "tune": BENCH + ["gigaslice/tune.py", "gigaslice/robust.py", "params/hand/*.json"],
    "robust": BENCH + ["gigaslice/robust.py", "params/before_robust/*.json"],
}


def files(step):
    if step not in STEPS:
        raise GigasliceError(f"no record of the inputs of '{step}' (known: {', '.join(STEPS)})")
    found = sorted({p for pattern in STEPS[step] for p in ROOT.glob(pattern) if p.is_file() and p != RECORD})
    if not found:
        raise GigasliceError(f"{step}: none of its input files found under {ROOT}")
    return found


def digest_of(paths, root):
    """sha256 over files' names (relative to root) and contents, in name order."""
    h = hashlib.sha256()
    for p in sorted(paths):
        h.update(p.relative_to(root).as_posix().encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()[:16]


def digest(step):
    return digest_of(files(step), ROOT)


def recorded():
    if not RECORD.is_file():
        return {}
    try:
        data = json.loads(RECORD.read_text())
    except ValueError as e:
        raise GigasliceError(f"{RECORD.relative_to(ROOT)} unreadable: {e}") from None
    if not isinstance(data, dict):
        raise GigasliceError(f"{RECORD.relative_to(ROOT)} is not a record of digests")
    return data


def current(step):
    return recorded().get(step) == digest(step)


def record(step):
    data = recorded()
    data[step] = digest(step)
    tmp = RECORD.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    tmp.replace(RECORD)
