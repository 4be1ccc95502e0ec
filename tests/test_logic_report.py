import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def test_known_summary():
    checks, failures, groups = logic.read_summary((CASES / "logic_summary_good.txt").read_text())
    assert (checks, failures) == (68842, 33)
    assert groups == {"pd_cycles": 15, "pd_every_cycle": 5, "pd_short": 13}


def test_clean_summary():
    assert logic.read_summary("checks = 12\nfailures = 0\n") == (12, 0, {})


def test_garbled_summary_fails():
    with pytest.raises(logic.ResultError):
        logic.read_summary((CASES / "logic_summary_garbled.txt").read_text())


@pytest.mark.parametrize("text", [
    "",
    "checks = 12\n",
    "failures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 12\nfailures = 0\nfailures = 0\n",
    "checks = 12\nfailures = 13\n",
    "checks = 12\nfailures = 3\nfailures.codes = 2\n",
    "checks = 12\nfailures = -1\n",
])
def test_incomplete_summary_fails(text):
    with pytest.raises(logic.ResultError):
        logic.read_summary(text)


def test_finished_bench():
    logic.read_results((CASES / "logic_results_pass.xml").read_text())


def test_crashed_bench_fails():
    with pytest.raises(logic.ResultError):
        logic.read_results((CASES / "logic_results_crashed.xml").read_text())


@pytest.mark.parametrize("text", ["", "<testsuites>", "<testsuites></testsuites>"])
def test_missing_results_fail(text):
    with pytest.raises(logic.ResultError):
        logic.read_results(text)
