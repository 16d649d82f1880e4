"""Run folders: one per worker in every parallel step, and a leftover from an earlier run
replaced rather than crashed on."""
import itertools

from gigaslice import cells, runs, simulate


def _nested(folders):
    return [(a, b) for a, b in itertools.permutations(folders, 2) if a == b or b.is_relative_to(a)]


def test_a_leftover_folder_is_replaced(tmp_path):
    run = tmp_path / "gs_c2"
    (run / "kpex").mkdir(parents=True)
    (run / "kpex" / "old.spice").write_text("left from an earlier run")
    (run / "magic.log").write_text("old")
    assert runs.fresh(run) == run and run.is_dir() and list(run.iterdir()) == []
    stray = tmp_path / "file_in_the_way"
    stray.write_text("x")
    assert runs.fresh(stray).is_dir()


def test_make_pex_workers_never_share_a_folder():
    """Magic's folder of a cell once held klayout-pex's: the worker replacing one removed the
    other's under it (FileExistsError with two workers)."""
    folders = [d for n in simulate.TARGETS for d in simulate.pex_dirs(n)]
    assert len(folders) == len(simulate.TARGETS) + len(cells.NAMES)
    assert _nested(folders) == []


def test_make_sim_workers_never_share_a_folder():
    folders = [simulate.sim_dir(c, k) for c in cells.NAMES for k in simulate.SIM_CORNERS]
    folders += [simulate.sim_dir(c, "typ", "kpex") for c in cells.NAMES]
    assert _nested(folders) == []
