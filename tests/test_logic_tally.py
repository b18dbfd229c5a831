import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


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
