"""The set-up's first step (`make setup`, so `.ci/run` too): the Python the venv is made with,
the Debian packages of the toolchain installed when missing, then every tool and folder the
project runs checked before anything else runs. Standard library only: it runs before the venv.

Each missing item fails with one line naming it and where it was looked for."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

# Python versions the test command has passed on (the main venv's interpreter)
PYTHON_RANGE = ((3, 11), (3, 13))

# command -> Debian package carrying it (None: Debian has none; it must be on the PATH).
# netgen is not listed: no step of the project runs it (LVS is the kit's KLayout deck).
TOOLS = {"magic": "magic", "ngspice": "ngspice", "iverilog": "iverilog", "vvp": "iverilog",
         "yosys": "yosys", "klayout": "klayout", "openroad": None, "sta": None}

# where the tools' folders are, unless the environment says otherwise (one place: read by
# the block flow, the kit runners and this check)
DEFAULTS = {"FLOW_HOME": "/opt/orfs/flow", "KIT_PYTHON": "/opt/eda/bin/python"}


def setting(name):
    return os.environ.get(name) or DEFAULTS.get(name)


def python_in_range(version):
    low, high = PYTHON_RANGE
    return low <= tuple(version[:2]) <= high


def python_problem(version=sys.version_info, where=sys.executable):
    v = ".".join(map(str, version[:3]))
    if not python_in_range(version):
        low, high = (".".join(map(str, x)) for x in PYTHON_RANGE)
        return f"Python {v} at {where} is outside the tested {low} to {high}: put one of them first on the PATH as python3"
    return None


def missing_commands(path=None):
    return [c for c in TOOLS if not shutil.which(c, path=path)]


def venv_missing():
    try:
        import ensurepip  # noqa: F401  (Debian splits it off into python3-venv)
        import venv  # noqa: F401
    except ImportError:
        return True
    return False


def debian_packages(commands, venv_too):
    return sorted({TOOLS[c] for c in commands if TOOLS[c]} | ({"python3-venv"} if venv_too else set()))


def install(packages):
    """One apt-get update, then the packages; as root, or through sudo. Returns a problem or None."""
    apt = shutil.which("apt-get")
    if not apt:
        return f"no apt-get on the PATH to install Debian's {' '.join(packages)}"
    cmd = [] if os.geteuid() == 0 else ([shutil.which("sudo")] if shutil.which("sudo") else None)
    if cmd is None:
        return f"neither root nor sudo to install Debian's {' '.join(packages)}"
    print(f"setup: installing Debian packages {' '.join(packages)}", flush=True)
    env = {**os.environ, "DEBIAN_FRONTEND": "noninteractive"}
    for step in ([apt, "update", "-qq"], [apt, "install", "-y", "-qq", "--no-install-recommends", *packages]):
        if subprocess.run(cmd + step, env=env, stdout=subprocess.DEVNULL).returncode:
            return f"'{' '.join(step[1:3])}' failed for {' '.join(packages)}"
    return None


def folder_problems():
    out = []
    flow = Path(setting("FLOW_HOME"))
    if not (flow / "Makefile").is_file():
        out.append(f"OpenROAD-flow-scripts not found: no Makefile in FLOW_HOME={flow}")
    kit_py = setting("KIT_PYTHON")
    if not (Path(kit_py).is_file() or shutil.which(kit_py)):
        out.append(f"the kit's Python with klayout not found at KIT_PYTHON={kit_py}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        out.append("PDK_ROOT is not set: point it at the folder holding ihp-sg13g2")
    elif not (Path(root) / "ihp-sg13g2").is_dir():
        out.append(f"the kit not found: no ihp-sg13g2 in PDK_ROOT={root}")
    return out


def check():
    """Problems, one line each: the Python, then the tools still missing after the packages
    Debian carries are installed, then the folders."""
    bad = python_problem()
    if bad:
        return [bad]
    packages = debian_packages(missing_commands(), venv_missing())
    why = install(packages) if packages else None  # why they could not be installed
    where = os.environ.get("PATH", "")
    out = [f"{c} not found on the PATH ({where})" + (f"; {why}" if why and TOOLS[c] else "")
           for c in missing_commands()]
    out += [f"Python's venv module missing (Debian: python3-venv){'; ' + why if why else ''}"] if venv_missing() else []
    return out + folder_problems()


def main():
    problems = check()
    for p in problems:
        print(f"gigaslice: error: {p}", file=sys.stderr)
    if problems:
        sys.exit(2)
    print(f"setup: Python {'.'.join(map(str, sys.version_info[:3]))} at {sys.executable}; "
          f"{', '.join(TOOLS)} found; kit in {os.environ['PDK_ROOT']}, flow scripts at {setting('FLOW_HOME')}")


if __name__ == "__main__":
    main()
