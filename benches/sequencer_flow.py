#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sequencer_flow.py: sequencer through the kit's OpenROAD flow, then timed
# ------------------------------------------------------------------------------

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

# ---- Project and kit files -----------------------------------------------------

ROOT     = Path.cwd()
CONFIG   = ROOT / "flow" / "config.mk"
SDC      = ROOT / "flow" / "constraint.sdc"
TIMING   = ROOT / "flow" / "timing.tcl"
WORK     = ROOT / "build" / "flow"
RESULTS  = WORK / "results" / "ihp-sg13g2" / "sequencer" / "base"
REPORTS  = WORK / "reports" / "ihp-sg13g2" / "sequencer" / "base"
LIBERTY  = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Slacks beyond this mean that no path was timed.
LARGEST_SLACK_NS = 1.0e6


class FlowError(Exception):
    pass


# ---- Report parsers --------------------------------------------------------------

DRC_FIELD = re.compile(r"^\t(srcs:|bbox = |comment:)")


def route_violations(path):
    """Count the entries of the detailed router's DRC report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: the detailed router's DRC report is missing")
    count = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif not DRC_FIELD.match(line) or count == 0:
            raise FlowError(f"{path}:{number}: unparsed line: {line!r}")
    return count


def corner_timing(path):
    """Read the figures that timing.tcl prints at one corner."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: the timing log is missing")
    text = path.read_text(errors="replace")

    figures = {}
    for name, pattern, kind in (
            ("cells",       r"^cells (\S+)\s*$",       int),
            ("setup_slack", r"^setup_slack (\S+)\s*$", float),
            ("hold_slack",  r"^hold_slack (\S+)\s*$",  float),
            ("unannotated", r"^Found (\S+) unannotated drivers\.\s*$", int),
            ("partial",     r"^Found (\S+) partially unannotated drivers\.\s*$", int)):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{path}: expected one '{name}' line, found {len(found)}")
        try:
            figures[name] = kind(found[0])
        except ValueError:
            raise FlowError(f"{path}: unparsed {name}: {found[0]!r}") from None

    for name in ("setup_slack", "hold_slack"):
        if not math.isfinite(figures[name]) or abs(figures[name]) > LARGEST_SLACK_NS:
            raise FlowError(f"{path}: {name} {figures[name]} ns means that no path was timed")
    if figures["cells"] <= 0:
        raise FlowError(f"{path}: the routed design holds no cells")
    unannotated = figures.pop("unannotated") + figures.pop("partial")
    if unannotated:
        raise FlowError(f"{path}: {unannotated} drivers have no parasitics from the flow")

    check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not check:
        raise FlowError(f"{path}: the constraint check did not run")
    if check.group(1).strip():
        raise FlowError(f"{path}: the constraints leave holes:\n{check.group(1).rstrip()}")
    return figures


def worst(corners):
    """Worst slacks over the corners, and the cell count they share."""
    if not corners:
        raise FlowError("no corner was timed")
    cells = {figures["cells"] for figures in corners.values()}
    if len(cells) != 1:
        raise FlowError(f"the corners count different cells: {sorted(cells)}")
    return {
        "setup_slack": min(figures["setup_slack"] for figures in corners.values()),
        "hold_slack":  min(figures["hold_slack"] for figures in corners.values()),
        "cells":       cells.pop(),
    }


# ---- Flow ----------------------------------------------------------------------

def run_logged(command, log, environment, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return result.returncode


def tail(path, lines=20):
    return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])


def run_flow(folder, environment):
    # A fresh build every run, because no bench may reuse another's results.
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    log = folder / "flow.log"
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}"]
    status = run_logged(command, log, environment, WORK)
    shutil.copy(log, WORK / "flow.log")
    if status != 0:
        raise FlowError(f"the flow stopped with exit code {status} (log {log}):\n{tail(log)}")

    for built in (RESULTS / "6_final.odb", RESULTS / "6_final.spef"):
        if not built.is_file():
            raise FlowError(f"{built}: the flow ended without writing it")


def time_corner(folder, environment, corner):
    library = Path(environment["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY[corner]
    if not library.is_file():
        raise FlowError(f"{library}: the {corner} Liberty file is missing")
    session = dict(environment, LIBERTY=str(library), ODB=str(RESULTS / "6_final.odb"),
                   SPEF=str(RESULTS / "6_final.spef"), SDC=str(SDC))

    log = folder / f"timing_{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING)]
    status = run_logged(command, log, session, ROOT)
    if status != 0:
        raise FlowError(f"timing at the {corner} corner stopped with exit code {status} "
                        f"(log {log}):\n{tail(log)}")
    return corner_timing(log)


# ---- Main ----------------------------------------------------------------------

def main():
    environment = dict(os.environ)
    if not environment.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set, so the kit's OpenROAD flow cannot be found")
    for name in ("WORK_HOME", "FLOW_VARIANT", "DESIGN_CONFIG"):
        environment.pop(name, None)
    for needed in (CONFIG, SDC, TIMING):
        if not needed.is_file():
            raise FlowError(f"{needed}: missing")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool}: not found on PATH")

    folder = Path(environment.get("SIGNOFF_DIR", WORK.parent / "flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    run_flow(folder, environment)
    violations = route_violations(REPORTS / "5_route_drc.rpt")

    corners = {corner: time_corner(folder, environment, corner) for corner in LIBERTY}
    overall = worst(corners)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack']:.4f}")
    print(f"setup_slack_ns = {overall['setup_slack']:.4f}")
    print(f"hold_slack_ns = {overall['hold_slack']:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {overall['cells']}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        sys.exit(1)
