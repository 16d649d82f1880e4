"""The behavioural Verilog models compile and hold their truth tables in Icarus Verilog."""
import subprocess


from conftest import ROOT


def test_models_truth_tables(tmp_path):
    models = sorted(str(p) for p in (ROOT / "models").glob("*.v"))
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "tests/cases/models_tb.v"), *models], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True).stdout
    assert "PASS models" in out, out
    assert "FAIL" not in out, out


def test_every_cell_has_model_schematic_params():
    from gigaslice import cells
    for name in cells.NAMES:
        for folder, ext in (("models", "v"), ("schematics", "cdl"), ("params", "json")):
            assert (ROOT / folder / f"{name}.{ext}").is_file(), f"{folder}/{name}.{ext}"
