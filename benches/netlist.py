# ------------------------------------------------------------------------------
# netlist.py: SPICE reading shared by the command benches
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

ROOT = Path.cwd()
TOP_FILE = ROOT / "circuit" / "agahold.spice"
TOP_CELL = "agahold"

SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                         r"timestep too small|no such (command|vector)|is not a valid .* line, ignored|"
                         r"undefined parameter|unable to open|too (few|many) parameters for subcircuit|"
                         r"^warning: ((upper|lower) limit|ic on non-existent node)", re.I)


class BenchError(Exception):
    pass


# ---- SPICE reading -----------------------------------------------------------

def cards(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s+(\$\s|\$$|;).*", "", raw.strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{path}: a continuation line has no line to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def top_cell():
    lines, inside = [], False
    for line in cards(TOP_FILE):
        words = line.split()
        inside = inside or words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == TOP_CELL
        if inside:
            lines.append(line)
            if words[0].lower() == ".ends":
                return lines
    raise BenchError(f"{TOP_FILE} holds no complete .subckt {TOP_CELL}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value
