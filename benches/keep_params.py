#!/usr/bin/env python3
import json
import sys
from pathlib import Path

KEYS = ("corner", "vdd", "temp", "f_ref_hz", "coarse_codes", "coarse_periods_s", "fine_weights", "correction", "beta",
        "null_s", "lock_range_s", "supply_sensitivity_per_v", "detector", "reference_noise_rms_s", "ring_noise",
        "bank_linger", "divider_delay_s")


def keep(source, target, command):
    params = json.loads(Path(source).read_text())
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise SystemExit(f"{source} lacks {', '.join(missing)}")
    params["generated_by"] = f"{command} ({params.get('generated_by', 'benches/model.py')})"
    Path(target).write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: keep_params.py SOURCE TARGET COMMAND")
    keep(*sys.argv[1:])
