"""Run folders: each worker of a parallel step runs in a folder of its own (no worker's folder
holds another's), replaced at the start of each run: a leftover from an earlier run is
removed first, never run on top of or crashed on."""
import shutil
from pathlib import Path


def fresh(run_dir):
    """An empty run folder at run_dir (its parents made as needed)."""
    run_dir = Path(run_dir)
    if run_dir.is_symlink() or run_dir.is_file():
        run_dir.unlink()
    elif run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir
