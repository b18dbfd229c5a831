import re
import subprocess
import sys
from pathlib import Path

TIMED = Path(__file__).resolve().parent.parent / "benches" / "timed.py"

# A bench that starts a child which burns about 0.4 s of CPU, prints a figure, and exits with a given status.
BENCH = """\
import subprocess, sys
subprocess.run([sys.executable, "-c", "import time\\nt = time.process_time()\\nwhile time.process_time() - t < 0.4: pass"])
print("figure = 1")
sys.exit(int(sys.argv[1]))
"""


def run(tmp_path, status):
    bench = tmp_path / "bench.py"
    bench.write_text(BENCH)
    return subprocess.run([sys.executable, str(TIMED), str(bench), str(status)], capture_output=True, text=True)


def test_counts_the_childrens_cpu_and_prints_it_last(tmp_path):
    done = run(tmp_path, 0)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[0] == "figure = 1"
    seconds = float(re.fullmatch(r"bench_cpu_s = ([0-9.]+)", lines[-1]).group(1))
    assert 0.35 <= seconds < 0.8  # 0.4 s burnt in a grandchild, plus start-up; half or double would fail


def test_passes_the_exit_status_through(tmp_path):
    done = run(tmp_path, 3)
    assert done.returncode == 3 and done.stdout.splitlines()[-1].startswith("bench_cpu_s = ")


def test_no_bench_fails():
    done = subprocess.run([sys.executable, str(TIMED)], capture_output=True, text=True)
    assert done.returncode != 0
