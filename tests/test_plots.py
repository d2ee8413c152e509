"""Datasheet plot inputs"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Load the script, which is not a package
_spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

CURVES = " frequency s21db s11db kf b1f\n" + "".join(f" {f}e9 20 -12 3 0.05\n" for f in range(1, 20))


def sp_folder(tmp_path, text):
    run = tmp_path / "out" / "spec" / "sp" / "tt"
    run.mkdir(parents=True)
    (run / "sp_curves.txt").write_text(text)
    (tmp_path / "out" / "spec" / "sp" / "tt_sample_3").mkdir()
    return tmp_path / "out"


def test_sp_plot_from_a_run(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    assert plots.main(["sp", str(sp_folder(tmp_path, CURVES))]) == 0
    assert (tmp_path / "doc" / "sp.png").stat().st_size > 1000


def test_sp_plot_skips_mismatch_dies(tmp_path):
    assert list(plots.runs(sp_folder(tmp_path, CURVES), "sp")) == ["tt"]


@pytest.mark.parametrize("text", ["", " frequency s21db\n 1e9 20\n", CURVES.replace("-12", "nope", 1)])
def test_garbled_curves_fail(tmp_path, monkeypatch, text):
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    assert plots.main(["sp", str(sp_folder(tmp_path, text))]) == 1
    assert not (tmp_path / "doc").exists()


def test_missing_runs_fail(tmp_path):
    assert plots.main(["det", str(tmp_path / "nowhere")]) == 1


def test_labels_name_the_condition():
    assert plots.corner_of("tt_temp_-40") == "tt -40 C"
    assert plots.corner_of("fast_sweep_1") == "fast"


REPORT = """model bench, corner tt, 1.1 V, 27 C
bias (bayneut_bias): i0=0.0144 i1=0.0005 i2=0.001 i4=0.002 i8=0.004 tc1=0 tnom=27
bias points (code, V, C: I(VCCO) mA, model mA): 0000 1.1 27: 14.40 14.41, 1000 1.1 27: 18.30 18.40, 1000 1.1 -40: 18.5 18.5
"""


def test_bias_points_and_model_line(tmp_path):
    path = tmp_path / "model_report.txt"
    path.write_text(REPORT)
    points, model = plots.read_bias(path)
    assert points == {0: 14.40, 8: 18.30}
    assert model[0] == pytest.approx(14.4) and model[1] == pytest.approx(14.9)
    assert model[8] == pytest.approx(18.4) and model[15] == pytest.approx(21.9)


@pytest.mark.parametrize("text", ["", REPORT.replace("i8=0.004", "i8=x"), REPORT.replace("bias points", "points")])
def test_garbled_bias_fails(tmp_path, text):
    path = tmp_path / "model_report.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_bias(path)
