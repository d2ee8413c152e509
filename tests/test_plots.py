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
