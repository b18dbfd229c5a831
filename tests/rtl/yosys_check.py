
import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

LATCH_CELLS = ("$dlatch", "$adlatch", "$dlatchsr", "$sr", "$_DLATCH_", "$_DLATCHSR_", "$_SR_")
NORMAL_END = "End of script."
# Yosys and slang messages ("Warning: ...", "file:1:2: warning: ...") and the totals of both
WARNING = re.compile(r"\bwarnings?\s*:|\b[1-9][0-9]* warnings?\b", re.IGNORECASE)


def yosys_script(sources, top, netlist):
    reads = "; ".join(f"read_slang {source}" for source in sources)
    return (f"{reads}; hierarchy -check -top {top}; proc; check -assert; "
            f"synth -noabc -top {top}; check -assert; write_json {netlist}")


def warnings_in(log):
    return [line for line in log.splitlines() if WARNING.search(line)]


def latches_in(module):
    return sorted(name for name, cell in module["cells"].items()
                  if cell["type"].startswith(LATCH_CELLS))


def undriven_outputs(module):
    driven = set()
    for port in module["ports"].values():
        if port["direction"] == "input":
            driven.update(bit for bit in port["bits"] if isinstance(bit, int))
    for cell in module["cells"].values():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction in ("output", "inout"):
                driven.update(bit for bit in cell["connections"][pin] if isinstance(bit, int))

    undriven = []
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for index, bit in enumerate(port["bits"]):
            if bit in ("x", "z") or (isinstance(bit, int) and bit not in driven):
                undriven.append(f"{name}[{index}]")
    return undriven


def check(yosys, sources, top, log_path, netlist_path):
    """Returns the list of problems, empty when the RTL is clean."""
    executable = shutil.which(yosys)
    if executable is None:
        return [f"yosys not found ({yosys})"]

    log_path.parent.mkdir(parents=True, exist_ok=True)
    netlist_path.unlink(missing_ok=True)
    run = subprocess.run([executable, "-p", yosys_script(sources, top, netlist_path)],
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(run.stdout)

    problems = []
    if run.returncode != 0:
        problems.append(f"yosys exited with {run.returncode}")
    if NORMAL_END not in run.stdout:
        problems.append(f"log lacks '{NORMAL_END}'")
    problems += [f"warning: {line.strip()}" for line in warnings_in(run.stdout)]
    if problems:
        return problems

    try:
        module = json.loads(netlist_path.read_text())["modules"][top]
    except (OSError, ValueError, KeyError) as error:
        return [f"netlist of {top} unreadable: {error}"]
    problems += [f"latch: {name}" for name in latches_in(module)]
    problems += [f"undriven output: {bit}" for bit in undriven_outputs(module)]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys lint of the RTL")
    parser.add_argument("sources", nargs="+", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--yosys", default="yosys")
    parser.add_argument("--log", type=Path, default=Path("build/rtl/yosys.log"))
    parser.add_argument("--netlist", type=Path, default=Path("build/rtl/yosys.json"))
    arguments = parser.parse_args(argv)

    problems = check(arguments.yosys, arguments.sources, arguments.top, arguments.log, arguments.netlist)
    for problem in problems:
        print(f"FAIL yosys_check: {problem}")
    if problems:
        return 1
    print(f"PASS yosys_check: {arguments.top} has no warning, latch or undriven output "
          f"(log in {arguments.log})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
