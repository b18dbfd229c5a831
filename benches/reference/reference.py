#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
sys.path.append(str(HERE.parent))
import divider  # noqa: E402
import ringcodes  # noqa: E402

DECK = HERE / "ring_adcc5b6.sp"
STOP_S = 5e-9


# The kit's model card and buffer are read at run time, so the frozen deck holds only this project's text.

def main(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    models, library = pdk / "models" / "ngspice" / "7nm_TT.pm", pdk / "netlist" / "asap7sc7p5t_28_R.sp"
    for path in (models, library, pdk / "models" / "osdi" / "bsimcmg.osdi"):
        if not path.exists():
            raise SystemExit(f"reference: {path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Template(DECK.read_text()).substitute(models=models, kit=divider.kit_cell("HB1xp67_ASAP7_75t_R", library))
    (folder / "reference.sp").write_text(text)
    ringcodes.write_spiceinit(folder)
    (folder / "reference.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = done.stdout + done.stderr
    (folder / "reference.log").write_text(output)
    if done.returncode != 0 or ringcodes.failed(output) or not re.search(r"(?m)^ring_charge\s*=", output):
        raise SystemExit(f"reference: ngspice failed; see {folder / 'reference.log'}")
    rows = [line.split() for line in (folder / "reference.txt").read_text().splitlines() if line.strip()]
    if not rows or float(rows[-1][0]) < 0.999 * STOP_S:
        raise SystemExit(f"reference: the run ended early; see {folder / 'reference.log'}")
    print(f"reference_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: reference.py FOLDER")
    main(sys.argv[1])
