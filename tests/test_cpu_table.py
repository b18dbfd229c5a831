import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_table  # noqa: E402


def bench_log(root, bench, corner, text, timed=True):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (folder / "command.log.cmd").write_text(
        f"cd /x && bash -c 'python3 {'benches/timed.py ' if timed else ''}benches/{bench}.py'\n")


def test_table_in_u_and_seconds_largest_bench_first(tmp_path):
    bench_log(tmp_path, "ring", "tt", "f = 1\nbench_cpu_s = 100.0\n")
    bench_log(tmp_path, "ring", "ff", "bench_cpu_s = 300\n")
    bench_log(tmp_path, "loop", "ss", "bench_cpu_s = 500.5\n")
    table, untimed = cpu_table.bench_seconds(tmp_path)
    assert table == {"ring": {"tt": 100.0, "ff": 300.0}, "loop": {"ss": 500.5}} and untimed == []
    text = cpu_table.render(table, untimed, 50.0, 8)
    lines = text.splitlines()
    assert "1 u = 50.0 s" in lines[0] and "8 cores" in lines[0]
    assert lines[1] == "| bench | tt | ss | ff | sum |"
    assert lines[3] == "| loop |  | 10.0 u, 500 s |  | 10.0 u |"
    assert lines[4] == "| ring | 2.0 u, 100 s |  | 6.0 u, 300 s | 8.0 u |"
    assert lines[5].endswith("| 18.0 u, 900 s |")


def test_order_follows_the_sum_whichever_comes_first(tmp_path):
    bench_log(tmp_path, "aaa", "tt", "bench_cpu_s = 10\n")
    bench_log(tmp_path, "zzz", "tt", "bench_cpu_s = 20\n")
    lines = cpu_table.render(*cpu_table.bench_seconds(tmp_path), 10.0, 2).splitlines()
    assert lines[3].startswith("| zzz |") and lines[4].startswith("| aaa |")


def test_untimed_command_is_listed(tmp_path):
    bench_log(tmp_path, "ring", "tt", "bench_cpu_s = 10\n")
    bench_log(tmp_path, "other", "tt", "x = 1\n", timed=False)
    table, untimed = cpu_table.bench_seconds(tmp_path)
    assert untimed == ["other tt"]
    assert "not timed (not run through benches/timed.py): other tt" in cpu_table.render(table, untimed, 1.0, 1)


@pytest.mark.parametrize("text", ["x = 1\n", "bench_cpu_s = ten\n", "bench_cpu_s = 1\nbench_cpu_s = 2\n"])
def test_missing_garbled_or_doubled_line_fails(tmp_path, text):
    bench_log(tmp_path, "ring", "tt", text)
    with pytest.raises(ValueError, match="bench_cpu_s"):
        cpu_table.bench_seconds(tmp_path)


def test_no_logs_fails(tmp_path):
    with pytest.raises(ValueError, match="no bench logs"):
        cpu_table.bench_seconds(tmp_path)


@pytest.mark.parametrize("text", ["", "reference_cpu_s = 0\n", "reference_cpu_s = x\n",
                                  "reference_cpu_s = 3\nreference_cpu_s = 4\n"])
def test_bad_reference_fails(text):
    with pytest.raises(ValueError, match="reference"):
        cpu_table.reference_seconds(text)


def test_main_fails_on_a_missing_reference(tmp_path, capsys):
    bench_log(tmp_path, "ring", "tt", "bench_cpu_s = 10\n")
    assert cpu_table.main([str(tmp_path), str(tmp_path / "absent.log")]) == 1
    (tmp_path / "ref.log").write_text("reference_cpu_s = 5.0\n")
    assert cpu_table.main([str(tmp_path), str(tmp_path / "ref.log")]) == 0
    assert "| ring | 2.0 u, 10 s | 2.0 u |" in capsys.readouterr().out
