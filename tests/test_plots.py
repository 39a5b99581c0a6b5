import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
CASES = ROOT / "tests/cases/plots"


def test_figures_are_read_with_their_sign():
    found = plots.figures(CASES / "command.log")
    assert found == {"leak_model_code0_na": 12.5, "leak_error_pct": -0.31}


def test_a_log_without_figures_fails():
    with pytest.raises(ValueError):
        plots.figures(CASES / "garbled.log")


def test_a_missing_code_fails():
    with pytest.raises(KeyError):
        plots.per_code(plots.figures(CASES / "command.log"), "leak_model_code{code}_na")


def test_every_code_in_order():
    found = {f"snm_code{code}_mv": 10.0 * code for code in range(16)}
    assert plots.per_code(found, "snm_code{code}_mv") == {code: 10.0 * code for code in range(16)}


@pytest.fixture
def saved(monkeypatch):
    drawn = {}
    monkeypatch.setattr(plots, "save", lambda plot, name, source: drawn.update(name=name, source=source))
    return drawn


def test_leakage_curve_from_a_run_of_its_own_is_named(saved):
    plots.leakage_plot(CASES / "spec", "CI run", CASES / "settled", "leakage at ff on a commit")
    assert saved["name"] == "leakage_vs_code.png"
    assert "CI run" in saved["source"] and "leakage at ff on a commit" in saved["source"]


def test_leakage_curve_of_another_run_needs_its_name(saved):
    with pytest.raises(ValueError):
        plots.leakage_plot(CASES / "spec", "CI run", CASES / "settled")


def test_leakage_curve_from_an_unsettled_run_fails(saved):
    with pytest.raises(KeyError):
        plots.leakage_plot(CASES / "spec", "CI run", CASES / "unsettled", "leakage at ff")
    with pytest.raises(FileNotFoundError):
        plots.leakage_plot(CASES / "spec", "CI run")
