#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
from pathlib import Path

PHASES_PS = [60, -60, 100, -100, 125]
LOCK_LIMIT_NS = 400
# A start on the weak side of the injection retreats once before lock, which takes it past the loop bench's
# 180 cycles. The run still ends 8 cycles after the lock flag.
CYCLES = 400
FIGURES = ["start_phase_ps", "settle_lock_ns", "settle_lock_flag", "fine_settled", "settle_cpu_s"]


def run_tag(phase_ps):
    return f"dr1_{'m' if phase_ps < 0 else 'p'}{abs(phase_ps)}"


def start(config, corner, phase_ps, folder):
    # Each start phase gets a configuration of its own name, so its runs land in a folder of their own.
    tag = run_tag(phase_ps)
    own = folder / f"{tag}.toml"
    own.write_text(f'include = "{config}"\n')
    log = open(folder / f"{tag}.log", "w")
    environment = os.environ | {"LOOP_PHASE_PS": str(phase_ps), "LOOP_SETTLE_ONLY": "1", "LOOP_CYCLES": str(CYCLES)}
    process = subprocess.Popen(["signoff", "sim", str(own), "loop", "--corner", corner], stdout=log,
                               stderr=subprocess.STDOUT, env=environment)
    return tag, process, log


def read(tag, corner):
    # The bench's own log keeps what it printed before a failure, which signoff's summary leaves out.
    log = Path(f"build/signoff/{tag}.sim.loop/spec/loop/{corner}/command.log")
    text = log.read_text() if log.is_file() else ""
    found = dict(re.findall(r"(?m)^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)$", text))
    return {name: found.get(name, "") for name in FIGURES}


def main():
    parser = argparse.ArgumentParser(description="Loop runs from the start phases of design review DR1.")
    parser.add_argument("--config", default="signoff/alginjectclock.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/dr1_runs.csv")
    parser.add_argument("--from-logs", action="store_true", help="read the logs of the last runs, run nothing")
    arguments = parser.parse_args()

    folder = Path("build/dr1")
    folder.mkdir(parents=True, exist_ok=True)
    tags = [run_tag(phase) for phase in PHASES_PS]
    if not arguments.from_logs:
        runs = [start(arguments.config, arguments.corner, phase, folder) for phase in PHASES_PS]
        for tag, process, log in runs:
            process.wait()
            log.close()
    failed = 0
    rows = []
    for tag, phase in zip(tags, PHASES_PS):
        figures = read(tag, arguments.corner)
        flag = figures["settle_lock_flag"] != "" and float(figures["settle_lock_flag"]) == 1
        settled = figures["settle_lock_ns"] != "" and float(figures["settle_lock_ns"]) <= LOCK_LIMIT_NS
        failed += not (flag and settled)
        if flag and settled:
            result = "locked"
        elif flag:
            result = f"lock flag held but phase settled after {LOCK_LIMIT_NS} ns"
        else:
            result = f"not locked (see build/dr1/{tag}.log)"
        rows.append([str(phase), arguments.corner, *(figures[name] for name in FIGURES), result])

    lines = ["# Written by benches/dr1.py (make dr1): settling runs of the loop bench (behavioural ring and divider, "
             "transistor injection and detector path, RTL in d_cosim) from each DR1 start phase.",
             ",".join(["asked_phase_ps", "corner", *FIGURES, "result"])]
    Path(arguments.out).write_text("\n".join(lines + [",".join(row) for row in rows]) + "\n")
    print("\n".join(lines[1:] + [",".join(row) for row in rows]))
    raise SystemExit(1 if failed else 0)


if __name__ == "__main__":
    main()
