import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rules"


def draw(path, boxes):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, datatype, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie_at(x, y):
    return [(1, 0, x, y, x + 0.8, y + 0.3), (14, 0, x - 0.1, y - 0.1, x + 0.9, y + 0.4),
            (6, 0, x + 0.07, y + 0.07, x + 0.23, y + 0.23)]


def rule_names(path):
    return [finding.rule for finding in rules.check(path)]


# latch-up tie distance

def test_n_diffusion_just_inside_reach_passes(tmp_path):
    gds = draw(tmp_path / "near.gds", tie_at(0, 0) + [(1, 0, 20.4, 0, 20.7, 0.3)])
    assert rule_names(gds) == []


def test_n_diffusion_just_beyond_reach_fails(tmp_path):
    gds = draw(tmp_path / "far.gds", tie_at(0, 0) + [(1, 0, 20.9, 0, 21.2, 0.3)])
    assert rule_names(gds) == ["LU.b"]


def test_part_of_a_long_diffusion_beyond_reach_fails(tmp_path):
    gds = draw(tmp_path / "long.gds", tie_at(0, 0) + [(1, 0, 1.5, 0, 30.0, 0.3)])
    findings = rules.check(gds)
    assert [finding.rule for finding in findings] == ["LU.b"]
    assert findings[0].box.left == pytest.approx(20.8, abs=0.01)


def test_diffusion_in_a_well_is_not_counted(tmp_path):
    gds = draw(tmp_path / "well.gds", tie_at(0, 0) + [(1, 0, 40.0, 0, 40.3, 0.3),
                                                     (31, 0, 39.5, -0.5, 41.0, 1.0)])
    assert rule_names(gds) == []


def test_tie_without_contact_does_not_count(tmp_path):
    boxes = [box for box in tie_at(0, 0) if box[0] != 6] + [(1, 0, 5.0, 0, 5.3, 0.3)]
    gds = draw(tmp_path / "open_tie.gds", boxes)
    assert rule_names(gds) == ["LU.b"]


# wide-line spacing

def wide_pair(layer, width, space, run, narrow=0.2):
    return [(layer, 0, 0, 0, width, run), (layer, 0, width + space, 0, width + space + narrow, run)]


def test_metal1_wide_line_space_below_limit_fails(tmp_path):
    gds = draw(tmp_path / "m1_fail.gds", wide_pair(8, 0.31, 0.21, 1.5))
    assert rule_names(gds) == ["Metal1 wide"]


def test_metal1_wide_line_space_at_limit_passes(tmp_path):
    gds = draw(tmp_path / "m1_pass.gds", wide_pair(8, 0.31, 0.22, 1.5))
    assert rule_names(gds) == []


def test_metal1_line_at_width_limit_is_not_wide(tmp_path):
    gds = draw(tmp_path / "m1_narrow.gds", wide_pair(8, 0.30, 0.19, 1.5))
    assert rule_names(gds) == []


def test_metal1_short_run_passes(tmp_path):
    gds = draw(tmp_path / "m1_short.gds", wide_pair(8, 0.5, 0.19, 0.95))
    assert rule_names(gds) == []


def test_metal2_wide_line_space_below_limit_fails(tmp_path):
    gds = draw(tmp_path / "m2_fail.gds", wide_pair(10, 0.40, 0.23, 2.0))
    assert rule_names(gds) == ["Metal2 wide"]


def test_metal5_wide_line_space_at_limit_passes(tmp_path):
    gds = draw(tmp_path / "m5_pass.gds", wide_pair(67, 0.40, 0.24, 2.0))
    assert rule_names(gds) == []


def test_metal3_ten_micron_line_fails_below_0p6(tmp_path):
    gds = draw(tmp_path / "m3_fail.gds", wide_pair(30, 10.5, 0.55, 12.0, narrow=0.5))
    assert rule_names(gds) == ["Metal3 10 um"]


def test_metal3_ten_micron_line_passes_at_0p6(tmp_path):
    gds = draw(tmp_path / "m3_pass.gds", wide_pair(30, 10.5, 0.60, 12.0, narrow=0.5))
    assert rule_names(gds) == []


def test_topmetal2_wide_line_fails_below_5um(tmp_path):
    gds = draw(tmp_path / "tm2_fail.gds", wide_pair(134, 5.5, 4.9, 55.0, narrow=2.0))
    assert rule_names(gds) == ["TopMetal2 wide"]


def test_topmetal2_wide_line_passes_at_5um(tmp_path):
    gds = draw(tmp_path / "tm2_pass.gds", wide_pair(134, 5.5, 5.0, 55.0, narrow=2.0))
    assert rule_names(gds) == []


def test_topmetal2_run_at_limit_passes(tmp_path):
    gds = draw(tmp_path / "tm2_run.gds", wide_pair(134, 5.5, 3.0, 50.0, narrow=2.0))
    assert rule_names(gds) == []


# command line

def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *args],
                          capture_output=True, text=True)


def test_command_counts_and_fails_on_a_violation(tmp_path):
    gds = draw(tmp_path / "m2_fail.gds", wide_pair(10, 0.40, 0.23, 2.0))
    result = run(str(gds))
    assert result.returncode == 1
    assert result.stdout.strip().endswith("violations = 1")


def test_command_passes_a_clean_case(tmp_path):
    gds = draw(tmp_path / "clean.gds", wide_pair(10, 0.40, 0.24, 2.0))
    result = run(str(gds))
    assert result.returncode == 0
    assert "violations = 0" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_gds_fails():
    result = run(str(CASES / "garbled.gds"))
    assert result.returncode == 2
    assert "can't be read" in result.stderr


def test_column_passes(tmp_path):
    gds = tmp_path / "column.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "column.py"), str(gds)], check=True)
    result = run(str(gds))
    assert result.returncode == 0, result.stdout
