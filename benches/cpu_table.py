#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"(?m)^bench_cpu_s = ([0-9]+(?:\.[0-9]*)?)\s*$")
REFERENCE = re.compile(r"(?m)^reference_cpu_s = ([0-9]+(?:\.[0-9]*)?)\s*$")
USAGE = "usage: cpu_table.py RUN_FOLDER REFERENCE_LOG"


def reference_seconds(text):
    found = REFERENCE.findall(text)
    if len(found) != 1 or not float(found[0]) > 0:
        raise ValueError("the reference log has no single positive reference_cpu_s line")
    return float(found[0])


def bench_seconds(run_folder):
    """{bench: {corner: seconds}} from every spec/BENCH/CORNER/command.log under run_folder."""
    logs = sorted(Path(run_folder).glob("spec/*/*/command.log"))
    if not logs:
        raise ValueError(f"no bench logs under {run_folder}/spec")
    table, untimed = {}, []
    for log in logs:
        bench, corner = log.parent.parent.name, log.parent.name
        if "benches/timed.py" not in (log.parent / "command.log.cmd").read_text():
            untimed.append(f"{bench} {corner}")
            continue
        found = LINE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} bench_cpu_s lines, need one")
        table.setdefault(bench, {})[corner] = float(found[0])
    return table, untimed


def render(table, untimed, reference_s, cores):
    found = {corner for row in table.values() for corner in row}
    corners = [c for c in ("tt", "ss", "ff") if c in found] + sorted(found - {"tt", "ss", "ff"})
    lines = [f"CPU per bench and corner, in u (1 u = {reference_s:.1f} s, the reference deck on this machine) and in "
             f"seconds; {cores} cores",
             "| bench | " + " | ".join(corners) + " | sum |", "|---|" + "---|" * (len(corners) + 1)]
    total = 0.0
    for bench in sorted(table, key=lambda b: -sum(table[b].values())):
        row = table[bench]
        cells = [f"{row[c] / reference_s:.1f} u, {row[c]:.0f} s" if c in row else "" for c in corners]
        total += sum(row.values())
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {sum(row.values()) / reference_s:.1f} u |")
    lines.append(f"| all | " + " | ".join("" for _ in corners) + f" | {total / reference_s:.1f} u, {total:.0f} s |")
    if untimed:
        lines.append("not timed (not run through benches/timed.py): " + ", ".join(untimed))
    lines.append("Benches that signoff runs as decks (skew) are not timed.")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise SystemExit(USAGE)
    try:
        reference_s = reference_seconds(Path(argv[1]).read_text())
        table, untimed = bench_seconds(argv[0])
    except (OSError, ValueError) as error:
        print(f"cpu table: {error}", file=sys.stderr)
        return 1
    print(render(table, untimed, reference_s, os.cpu_count()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
