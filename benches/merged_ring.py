"""Merged view of the ring for the benches.

Bits 5 to 9 of the fine bank are built from 1 to 16 copies of one unit cell on each ring node. The copies of
one bit on one node share every input and node, so a bench may run them as one instance of a subcircuit that
takes an explicit multiplier: m on each device, and the capacitors times the multiplier. ngspice's m on the
X line is not used, as it is not exact. The product netlist spice/ring.sp keeps its copies; the benches
write this view of it into their run folders, and the mismatch seeds keep every copy, since each device
draws its own offset. One ring deck at tt (coarse 23, fine 382, 5 ns), run by hand with the merged and the
whole ring side by side: crossings within 2e-6 ps of each other, 28 s of ngspice CPU against 48 s.
"""
import os
import re
import threading
from pathlib import Path

SPICE = Path(__file__).resolve().parent.parent / "spice"
RING = SPICE / "ring.sp"
CELL = SPICE / "bankcell.sp"
MERGED_CELL = "bankcell_merged"
FILE_NAME = "ring_merged.sp"

# XF<bit>N<node>U<copy> <node> <bit line> <rest>
UNIT = re.compile(r"^XF(\d)N(\d)U(\d+)\s+(.*)$")
HEADER = re.compile(r"^\.subckt\s+bankcell\s+(.*)$", re.IGNORECASE | re.MULTILINE)


def merged_cell(cell_text):
    """The bank cell as a subcircuit bankcell_merged with a parameter mult: every device takes m={mult} and
    every capacitor's value is multiplied by mult. Any other element cannot be merged exactly and fails."""
    if len(HEADER.findall(cell_text)) != 1:
        raise ValueError("expected one .subckt bankcell line in the bank cell netlist")
    lines, devices, capacitors = [], 0, 0
    for line in cell_text.splitlines():
        body, _, comment = line.partition(";")
        words = body.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
        elif words[0].lower() == ".subckt":
            if any(word.lower().startswith("mult=") for word in words):
                raise ValueError("the bank cell already has a parameter mult")
            lines.append(" ".join([".subckt", MERGED_CELL, *words[2:], "mult=1"]))
        elif words[0].lower() == ".ends":
            lines.append(".ends")
        elif words[0][0] in "Nn":
            if any(word.lower().startswith("m=") for word in words):
                raise ValueError(f"device already has a multiplier: {line}")
            lines.append(" ".join(words + ["m={mult}"]) + (f" ;{comment}" if comment else ""))
            devices += 1
        elif words[0][0] in "Cc":
            if len(words) != 4 or not re.fullmatch(r"\{[^{}]+\}", words[3]):
                raise ValueError(f"capacitor value is not one braced expression: {line}")
            lines.append(" ".join(words[:3] + ["{(" + words[3][1:-1] + ")*mult}"]) + (f" ;{comment}" if comment else ""))
            capacitors += 1
        else:
            raise ValueError(f"element that cannot be merged exactly: {line}")
    if not devices or not capacitors:
        raise ValueError(f"bank cell with {devices} devices and {capacitors} capacitors")
    return "\n".join(lines) + "\n"


def merged_ring(ring_text):
    """The ring subcircuit with each group of unit copies (one fine bit on one ring node) replaced by one
    bankcell_merged instance whose mult is the number of copies. The copies of a group must be alike after
    their names, and number 1, 2, 4, 8 or 16 for bits 5 to 9."""
    groups, lines = {}, []
    for line in ring_text.splitlines():
        found = UNIT.match(line.strip())
        if not found:
            lines.append(line)
            continue
        bit, node, copy, rest = int(found.group(1)), found.group(2), int(found.group(3)), found.group(4)
        words = rest.split()
        if len(words) < 6 or words[5] != "bankcell":
            raise ValueError(f"unit copy is not a bankcell instance: {line}")
        key = (bit, node)
        if key not in groups:
            groups[key] = dict(rest=rest, copies=set())
            lines.append(key)
        elif groups[key]["rest"] != rest:
            raise ValueError(f"unit copies of fine bit {bit} on node {node} differ: {line}")
        if copy in groups[key]["copies"]:
            raise ValueError(f"unit copy {copy} of fine bit {bit} on node {node} twice")
        groups[key]["copies"].add(copy)
    if not groups:
        raise ValueError("no unit copies found in the ring")
    for (bit, node), group in groups.items():
        count = len(group["copies"])
        if group["copies"] != set(range(1, count + 1)) or count != 1 << (bit - 5):
            raise ValueError(f"fine bit {bit} on node {node} has copies {sorted(group['copies'])}")
    out = []
    for line in lines:
        if isinstance(line, tuple):
            bit, node = line
            words = groups[line]["rest"].split()
            words[5] = MERGED_CELL
            out.append(" ".join([f"XF{bit}N{node}M", *words, f"mult={len(groups[line]['copies'])}"]))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def view_text(ring_text, cell_text):
    return ("* Merged view of spice/ring.sp and spice/bankcell.sp, generated by benches/merged_ring.py for the\n"
            "* benches. Not the product netlist.\n\n" + merged_cell(cell_text) + "\n" + merged_ring(ring_text))


def write_view(folder=None, name=FILE_NAME):
    """Write the merged view into folder (by default the bench's $SIGNOFF_DIR) and return its path. The text
    follows from the two product files alone, so runs that write it at once write the same file."""
    if folder is None:
        if "SIGNOFF_DIR" not in os.environ:
            raise RuntimeError("no folder given and SIGNOFF_DIR is not set")
        folder = os.environ["SIGNOFF_DIR"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    temporary = folder / f".{name}.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(view_text(RING.read_text(), CELL.read_text()))
    os.replace(temporary, path)
    return path
