"""The set-up and the tests carry no path of one machine, and nothing is skipped."""
import os
import re
import subprocess
from collections import Counter

from conftest import ROOT

# the one documented default: the Makefile's `PDK_ROOT ?= /opt/pdk`
ALLOWED = {("Makefile", "export PDK_ROOT ?= /opt/pdk")}
MACHINE = re.compile(r"/opt/|/root/|/home/|\.pyenv|/usr/local/|/usr/bin/python")


def _sources():
    yield ROOT / "Makefile"
    yield from (ROOT / "scripts").glob("*")
    yield from (ROOT / "tests").glob("*.py")


def test_no_machine_paths_in_makefile_scripts_or_tests():
    found = [(p.relative_to(ROOT).as_posix(), line.strip()) for p in _sources() if p.name != "test_portable.py"
             for line in p.read_text().splitlines() if MACHINE.search(line)]
    assert [f for f in found if f not in ALLOWED and not f[1].startswith("#!")] == [], found


def test_no_skip_or_xfail_in_tests():
    hits = [f"{p.name}: {line.strip()}" for p in (ROOT / "tests").glob("*.py") if p.name != "test_portable.py"
            for line in p.read_text().splitlines() if re.search(r"\b(skip|skipif|xfail|importorskip)\b", line)]
    assert hits == [], hits


def test_kpex_python_is_found_and_named():
    p = subprocess.run([str(ROOT / "scripts/kpex_python.sh")], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert p.stderr.startswith("klayout-pex: Python 3.") and p.stdout.strip() in p.stderr, p.stderr
    # a Python below klayout-pex's floor is refused in one line
    bad = subprocess.run([str(ROOT / "scripts/kpex_python.sh")], capture_output=True, text=True,
                         env={**os.environ, "KPEX_PYTHON": "/nonexistent/python3"})
    assert bad.returncode == 2 and bad.stderr.count("\n") == 1 and "error" in bad.stderr, bad.stderr


def test_summed_sizes_do_not_depend_on_the_order_or_the_python():
    """Every committed total FET width is recomputed here in both summation orders: Python
    3.12 changed how sum() adds floats, so a float sum of sizes flips the last reported digit
    between interpreters; sizes sit on the nm grid and are added as integer nm."""
    from gigaslice import cells, kitcompare, rules
    from gigaslice.mult import cells as mcells
    from gigaslice.mult.styles import STYLES

    assert rules.total_um([0.705, 0.705, 0.705, 0.71]) == rules.total_um([0.71, 0.705, 0.705, 0.705]) == 2.825
    sheet = (ROOT / "docs/cells.md").read_text()
    table = (ROOT / "reports/kit_comparison.md").read_text()
    kit = kitcompare.kit_devices()
    for c in cells.NAMES:
        w = [x[1] for x in kitcompare.our_devices(c)]
        total = rules.total_um(w)
        assert total == rules.total_um(w[::-1])
        assert re.search(rf"## {c}\n(?:.*\n)*?\| transistors, total width \| {len(w)}, {total:.3f} um", sheet), c
        if c in kitcompare.KIT_EQUIV:
            kw = [x[1] for m in kitcompare.KIT_EQUIV[c][1] for x in kit[m.split()[0]]]
            assert f"| {total} / {rules.total_um(kw[::-1])} |" in table.split(f"\n| {c} | ")[1].split("\n")[0], c
    # the multipliers' totals, cell by cell in reverse, against docs/multiplier.md
    row = re.search(r"^\| total FET width \(um\) \|(.*)$", (ROOT / "docs/multiplier.md").read_text(), re.M)
    assert row, "docs/multiplier.md: no total FET width row"
    for name, got in zip(STYLES, row.group(1).split("|")):
        d = STYLES[name]().build()
        per = Counter(g.cell for g in d.gates)
        nm = sum(n * mcells.fet_width_nm(c) for c, n in reversed(sorted(per.items())))
        assert d.counts()["fet_width_um"] == nm / 1000 and got.strip() == f"{nm / 1000:.3f}", name
