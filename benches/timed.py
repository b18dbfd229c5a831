#!/usr/bin/env python3
"""Run one bench script and print the CPU time of it and every process that it started, for CI's table.

usage: timed.py BENCH.py [ARGUMENTS...]

The bench's output passes through unchanged, and its exit status is returned. The last line printed is
bench_cpu_s = SECONDS (user and system time of the bench and of its children, ngspice and Icarus among them).
"""
import resource
import subprocess
import sys


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    status = subprocess.call([sys.executable, *argv])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stdout.flush()
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
