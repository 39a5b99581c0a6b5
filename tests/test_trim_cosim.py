import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim_cosim", ROOT / "benches/trim_cosim.py")
cosim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cosim)


def test_search_result_known_answer():
    log = "Circuit: trim search\nsearch_done lowest_code = 4 code = 9 fail = 0 at 95860 ns\nNo. of Data Rows : 12\n"
    assert cosim.search_result(log) == (4, 9, 0)


def test_search_result_fail_keeps_its_fields_apart():
    assert cosim.search_result("search_done lowest_code = 15 code = 3 fail = 1 at 3700 ns") == (15, 3, 1)


def test_no_result_before_done():
    assert cosim.search_result("Circuit: trim search\nNo. of Data Rows : 12\n") is None


@pytest.mark.parametrize("log", [
    "search_done lowest_code = x code = 9 fail = 0 at 95860 ns",
    "search_done lowest_code = 4 code = 9 fail = 0 at 95860 ns\nsearch_done lowest_code = 5 code = 9 fail = 0 at 95870 ns",
    "search_done lowest_code = 4 code = 9",
])
def test_garbled_result_fails(log):
    with pytest.raises(ValueError):
        cosim.search_result(log)


def test_whole_search_covers_32_patterns(tmp_path):
    source = tmp_path / "search.sv"
    source.write_text("parameter int DWELL_CYCLES = 200,\nparameter int SETTLE_CYCLES = 400,\n"
                      "parameter int WAKE_TIMEOUT = 64\n")
    # 32 patterns of 730 tester cycles at 5 ns, and 1 us of start and margin
    assert cosim.whole_search(source) == pytest.approx(117.8e-6)


def test_whole_search_without_a_parameter_fails(tmp_path):
    source = tmp_path / "search.sv"
    source.write_text("parameter int DWELL_CYCLES = 200,\n")
    with pytest.raises(ValueError):
        cosim.whole_search(source)
