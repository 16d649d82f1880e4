"""The set-up's first step (gigaslice/toolcheck.py): the Python in the tested range, the Debian
packages of the toolchain installed when missing, and a missing tool or folder failing at once
with one line naming it."""
import os
import shutil
import subprocess
import sys
import time

import pytest

from conftest import ROOT
from gigaslice import toolcheck

HIDDEN_ALWAYS = {"apt-get", "sudo"}  # the tests never install on the machine that runs them


def _bin(tmp_path, hide, extra=None):
    """A folder of links to every command on the PATH but `hide`, as the only PATH entry."""
    b = tmp_path / "bin"
    b.mkdir()
    for d in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(d):
            continue
        for name in os.listdir(d):
            p = os.path.join(d, name)
            if name not in hide | HIDDEN_ALWAYS and not (b / name).exists() and os.access(p, os.X_OK) \
                    and os.path.isfile(p):
                (b / name).symlink_to(p)
    for name, text in (extra or {}).items():
        (b / name).write_text(text)
        (b / name).chmod(0o755)
    return b


@pytest.mark.parametrize("version,ok", [((3, 10, 13), False), ((3, 11, 0), True), ((3, 13, 9), True),
                                        ((3, 14, 0), False)])
def test_python_outside_the_tested_range_is_refused(version, ok):
    bad = toolcheck.python_problem(version, "python3")
    assert (bad is None) is ok
    if not ok:
        assert "\n" not in bad and ".".join(map(str, version)) in bad and "3.11 to 3.13" in bad


@pytest.mark.parametrize("tool", ["magic", "ngspice"])
def test_make_setup_with_a_tool_hidden_fails_at_once_naming_it(tmp_path, tool):
    """On a copy with one tool off the PATH (and no apt-get to fetch it), `make setup` stops
    within seconds, before any venv is made, with one line naming the tool and the PATH; the
    tools that are there are not named."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=lambda d, n: [x for x in n if x in {".git", "build", ".venv", ".venv-kpex",
                                                                           "__pycache__", ".pytest_cache"}])
    b = _bin(tmp_path, {tool})
    t0 = time.time()
    p = subprocess.run(["make", "setup"], cwd=copy, capture_output=True, text=True,
                       env={"PATH": str(b), "HOME": str(tmp_path), "PDK_ROOT": os.environ["PDK_ROOT"]})
    assert p.returncode != 0 and time.time() - t0 < 60
    errors = [ln for ln in p.stderr.splitlines() if ln.startswith("gigaslice: error:")]
    assert len(errors) == 1 and errors[0].startswith(f"gigaslice: error: {tool} not found on the PATH ("), p.stderr
    assert str(b) in errors[0]  # where it looked (a pyenv shim puts its own folders first)
    assert "no apt-get" in errors[0]
    assert not (copy / ".venv").exists()


def _check(tmp_path, env, hide=frozenset(), extra=None):
    b = _bin(tmp_path, set(hide), extra)
    return subprocess.run([sys.executable, "-m", "gigaslice.toolcheck"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": str(b), "HOME": str(tmp_path), **env})


@pytest.mark.parametrize("name,value,words", [("FLOW_HOME", "/nonexistent/flow", "FLOW_HOME=/nonexistent/flow"),
                                              ("KIT_PYTHON", "/nonexistent/python", "KIT_PYTHON=/nonexistent/python"),
                                              ("PDK_ROOT", "/nonexistent/nokit", "no ihp-sg13g2 in PDK_ROOT"),
                                              ("PDK_ROOT", "", "PDK_ROOT is not set")])
def test_a_missing_folder_fails_in_one_line(tmp_path, name, value, words):
    env = {"PDK_ROOT": os.environ["PDK_ROOT"], name: value}
    p = _check(tmp_path, {k: v for k, v in env.items() if v})
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and words in p.stderr, p.stderr


def test_a_missing_tool_debian_carries_is_installed(tmp_path):
    """With iverilog missing, one apt-get update then the install of Debian's iverilog (here an
    apt-get that records its calls and puts the commands in place), and the check passes."""
    log = tmp_path / "apt.log"
    b = tmp_path / "bin"
    apt = (f"#!/bin/sh\necho \"$*\" >> {log}\n"
           f"case \"$1\" in install) for c in iverilog vvp; do printf '#!/bin/sh\\n' > {b}/$c; chmod +x {b}/$c; done;; esac\n")
    p = _check(tmp_path, {"PDK_ROOT": os.environ["PDK_ROOT"]}, {"iverilog", "vvp"},
               {"apt-get": apt, "sudo": "#!/bin/sh\nexec \"$@\"\n"})
    assert p.returncode == 0, p.stderr
    assert log.read_text().splitlines() == ["update -qq", "install -y -qq --no-install-recommends iverilog"]
    assert "installing Debian packages iverilog" in p.stdout


def test_a_tool_debian_lacks_is_named_not_installed(tmp_path):
    log = tmp_path / "apt.log"
    p = _check(tmp_path, {"PDK_ROOT": os.environ["PDK_ROOT"]}, {"openroad"},
               {"apt-get": f"#!/bin/sh\necho \"$*\" >> {log}\n"})
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and "openroad not found on the PATH" in p.stderr, p.stderr
    assert not log.exists()
