#!/usr/bin/env python3
import resource
import subprocess
import sys


# The bench's own output passes through and its status is returned. The CPU line counts the bench and every
# process it started and waited for (ngspice and Icarus among them).

def main(argv):
    if not argv:
        raise SystemExit("usage: timed.py BENCH.py [ARGUMENTS...]")
    status = subprocess.call([sys.executable, *argv])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
