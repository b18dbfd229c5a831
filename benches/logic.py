import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")


def parameter_files():
    """Each corner's parameters as the model bench measured them (make model-params)."""
    files = {}
    for corner in CORNERS:
        measured = ROOT / "tests" / "cases" / f"model_params_{corner}.json"
        if not measured.is_file():
            raise SystemExit(f"logic: {measured.name} is missing; make model-params CORNER={corner} writes it")
        files[corner] = str(measured)
    return files


def run_cocotb(work, files):
    from cocotb_tools.runner import get_runner

    results = work / "results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "ilcm_ctrl.sv"], hdl_toplevel="ilcm_ctrl", build_dir=work / "sim",
                 timescale=("1ps", "1ps"), always=True)
    environment = {
        "LOGIC_RESULTS": str(results),
        "LOGIC_PARAMS": json.dumps(files),
        "PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "benches"), os.environ.get("PYTHONPATH", "")]),
    }
    runner.test(hdl_toplevel="ilcm_ctrl", test_module="logic_cases", build_dir=work / "sim",
                test_dir=ROOT / "benches", extra_env=environment, results_xml=str(work / "results.xml"), seed=1)
    if not results.is_file():
        raise RuntimeError("the cocotb run wrote no case results")
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]


def run_reset_test():
    completed = subprocess.run(["make", "-s", "test-rtl-reset"], cwd=ROOT, capture_output=True, text=True)
    return {"case": "rtl_reset", "passed": completed.returncode == 0,
            "detail": "make test-rtl-reset " + ("passed" if completed.returncode == 0 else "failed")}


EXPECTED = ("tracking_port", "calibration_port", "dr5_starts", "cold_start_tt", "cold_start_ss", "cold_start_ff", "cal_fail_unreachable",
            "dr6_ring_below_target", "dr6_ss_n18", "dr6_ff_n12", "ratio_write_in_lock", "dr7_ratio_17",
            "refused_writes", "count_slip", "dr3_frames", "dr4_coarse", "rtl_reset")


def tally(cases):
    """Every expected case once; one that crashed before it recorded a result counts as failed."""
    seen = {}
    for case in cases:
        if set(case) != {"case", "passed", "detail"} or not isinstance(case["passed"], bool):
            raise ValueError(f"garbled case result: {case}")
        if case["case"] in seen:
            raise ValueError(f"case {case['case']} recorded twice")
        seen[case["case"]] = case
    unknown = set(seen) - set(EXPECTED)
    if unknown:
        raise ValueError(f"unknown cases: {', '.join(sorted(unknown))}")
    complete = [seen.get(name, {"case": name, "passed": False, "detail": "no result recorded"})
                for name in EXPECTED]
    return complete, [case["case"] for case in complete if not case["passed"]]


LOCK_LIMIT_S = 400e-9


def manual_start_report(files):
    """Manual starts on the model at each corner, presets 4 LSB either side of the locked code and 32 phases:
    the count of starts that lock later than LOCK_LIMIT_S or hold no lock to the end of the run."""
    # The package, not benches/model.py beside this script.
    sys.path.insert(0, str(ROOT))
    from model import load
    from model.loop import manual_starts

    failed = 0
    for corner, path in files.items():
        starts = manual_starts(load(path))
        missed = sorted((key, start) for key, start in starts.items()
                        if start[0] is None or start[1] is None or start[1] > LOCK_LIMIT_S)
        settled = [start[1] for start in starts.values() if start[1] is not None]
        failed += len(missed)
        print(f"manual_starts_failed_{corner} = {len(missed)}")
        if settled:
            print(f"manual_start_worst_lock_ns_{corner} = {max(settled) * 1e9:.0f}")
        for (offset, index), (held, settle, phase) in missed:
            lock_text = "no lock held to the end" if held is None else "lock held"
            settle_text = "phase never settled" if settle is None else f"lock time {settle * 1e9:.0f} ns"
            print(f"manual start {corner}: preset {offset:+d} LSB, phase {index} of 32, {phase * 1e12:+.1f} ps "
                  f"from the null at the first injection, {settle_text}, {lock_text}")
    return failed


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    files = parameter_files()
    for corner, path in files.items():
        print(f"parameters {corner}: {os.path.relpath(path, ROOT)}")

    start = time.process_time()
    cases, failed = tally(run_cocotb(work, files) + [run_reset_test()])
    for case in cases:
        print(f"{'pass' if case['passed'] else 'FAIL'} {case['case']}: {case['detail']}")
    print(f"failing cases: {', '.join(failed) if failed else 'none'}")
    children = os.times()
    print(f"cpu seconds: {time.process_time() - start + children.children_user + children.children_system:.0f}")
    print(f"failures = {len(failed)}")
    print(f"manual_start_failures = {manual_start_report(files)}")


if __name__ == "__main__":
    sys.exit(main())
