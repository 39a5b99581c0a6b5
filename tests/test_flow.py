import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def text(name):
    return (CASES / name).read_text()


def test_route_violations_take_the_last_count():
    assert flow.route_violations(text("route_clean.log")) == 0
    assert flow.route_violations(text("route_left.log")) == 3


@pytest.mark.parametrize("name", ["route_garbled.log", "route_cut.log"])
def test_route_log_without_a_count_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text(name))


def test_slacks_known_answer():
    setup, hold = flow.slacks(text("timing_slow.log"))
    assert setup == pytest.approx(1.52671, abs=1e-5)
    assert hold == pytest.approx(0.42851, abs=1e-5)


def test_negative_slack_keeps_its_sign_and_its_check():
    setup, hold = flow.slacks(text("timing_negative.log"))
    assert setup == pytest.approx(0.0831)
    assert hold == pytest.approx(-0.0417)


@pytest.mark.parametrize("name", ["timing_no_hold.log", "timing_garbled.log", "timing_unconstrained.log"])
def test_unreadable_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.slacks(text(name))


def test_missing_report_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    home = tmp_path / "orfs"
    (home / "platforms/ihp-sg13g2/lib").mkdir(parents=True)
    (home / "Makefile").write_text("finish:\n\t@true\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setattr("sys.argv", ["run.py", "--work", str(tmp_path / "work")])
    with pytest.raises(flow.FlowError):
        flow.main()
    assert "=" not in capsys.readouterr().out
