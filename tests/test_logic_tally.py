import importlib.util
from pathlib import Path

import pytest

# Loaded by path so that benches/ does not go on the import path ahead of the model package.
_SPEC = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(logic)


def result(name, passed=True):
    return {"case": name, "passed": passed, "detail": ""}


def test_every_case_counted_and_missing_ones_fail():
    cases = [result(name) for name in logic.EXPECTED if name != "dr3_frames"]
    cases[0]["passed"] = False
    complete, failed = logic.tally(cases)
    assert len(complete) == len(logic.EXPECTED)
    assert set(failed) == {logic.EXPECTED[0], "dr3_frames"}
    assert len(failed) == 2


def test_no_results_fail_every_case():
    _, failed = logic.tally([])
    assert len(failed) == len(logic.EXPECTED)


@pytest.mark.parametrize("bad", [
    [{"case": "dr3_frames", "passed": "yes", "detail": ""}],
    [{"case": "dr3_frames", "detail": ""}],
    [result("dr3_frames"), result("dr3_frames")],
    [result("made_up_case")],
])
def test_garbled_results_fail(bad):
    with pytest.raises(ValueError):
        logic.tally(bad)
