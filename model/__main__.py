import argparse
import sys

from .figures import figures
from .params import load


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("params", help="model parameter file (JSON)")
    parser.add_argument("--plot", help="phase noise by source, PNG")
    arguments = parser.parse_args()

    params = load(arguments.params)
    values, missed = figures(params, arguments.plot)
    for name, value in values.items():
        print(f"model.{name} = {value:.6g}")
    for ratio, phase in missed:
        print(f"no lock: N = {ratio}, start phase {phase:+.2f} ring periods", file=sys.stderr)


if __name__ == "__main__":
    main()
