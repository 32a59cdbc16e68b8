#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# variant.py: project copies with altered bootswitch instances
# ------------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "bootswitch"
INSTANCES = ("XBSP", "XBSN", "XBSR")
BOOST = re.compile(r"^(XCB\s+\S+\s+\S+\s+cap_cmim\s+)w=([0-9.]+)u\s+l=([0-9.]+)u(.*)$", re.M)
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class VariantError(Exception):
    pass


# ---- Cell text ---------------------------------------------------------------

def renamed(text, name):
    """The switch's schematic with its subcircuit renamed."""
    if not NAME.match(name) or name == CELL:
        raise VariantError(f"'{name}' is no new lower-case cell name")
    pattern = re.compile(rf"^(\.subckt\s+){CELL}\b(.*)$|^(\.ends\s+){CELL}\b", re.M | re.I)
    if len(pattern.findall(text)) != 2:
        raise VariantError(f"the schematic holds no single .subckt {CELL} ... .ends {CELL}")
    return pattern.sub(lambda match: (match.group(1) or match.group(3)) + name + (match.group(2) or ""), text)


def scaled_boost(text, fraction):
    """The boost capacitor at a fraction of its area, or open at zero."""
    if not 0.0 <= fraction <= 1.0:
        raise VariantError(f"boost fraction {fraction} lies outside 0 to 1")
    found = BOOST.findall(text)
    if len(found) != 1:
        raise VariantError(f"the schematic holds {len(found)} boost capacitors XCB, not one")
    if fraction == 0.0:
        return BOOST.sub(r"* XCB open", text)
    ratio = math.sqrt(fraction)
    return BOOST.sub(lambda match: "%sw=%.3fu l=%.3fu $ %.3g of the area" % (
        match.group(1), float(match.group(2)) * ratio, float(match.group(3)) * ratio, fraction), text)


# ---- Project copy ------------------------------------------------------------

def copy_project(destination):
    """Tracked and untracked source files, with the layout and sequencer built."""
    listing = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"],
                             cwd=ROOT, capture_output=True, text=True)
    if listing.returncode != 0:
        raise VariantError(f"git ls-files failed: {listing.stderr.strip()}")
    if destination.exists():
        shutil.rmtree(destination)
    for name in filter(None, listing.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    build = subprocess.run(["make", "-s", "layout", "build/sequencer.vvp"], cwd=destination,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise VariantError(f"make in {destination} failed:\n{build.stdout}{build.stderr}")


def place_cell(destination, name, text, instances):
    """Writes cell NAME and gives it to the named instances of the top level."""
    unknown = set(instances) - set(INSTANCES)
    if not instances or unknown:
        raise VariantError(f"instances must be some of {', '.join(INSTANCES)}")
    (destination / "circuit" / f"{name}.spice").write_text(text)

    top = destination / "circuit" / "agahold.spice"
    lines = top.read_text().split("\n")
    changed = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in instances and CELL in words:
            lines[index] = re.sub(rf"\b{CELL}\b", name, line, count=1)
            changed.add(words[0])
        elif words[:2] == [".include", f"{CELL}.spice"]:
            lines[index] = f"{line}\n.include {name}.spice"
    if changed != set(instances):
        raise VariantError(f"{top} has no {CELL} instance named {', '.join(sorted(set(instances) - changed))}")
    top.write_text("\n".join(lines))

    configs = 0
    for config in (destination / "signoff").rglob("*.toml"):
        text = config.read_text()
        # Only the configurations of the whole circuit, whose cell list starts
        # with the clock generator, simulate the top level.
        added = re.sub(rf'^(cells\s*=\s*\["clockgen".*?"{CELL}")', rf'\1, "{name}"', text, count=1, flags=re.M)
        if added != text:
            config.write_text(added)
            configs += 1
    if not configs:
        raise VariantError(f"no configuration of the whole circuit in {destination / 'signoff'} lists {CELL}")


def apply_patch(destination, patch):
    """A planted-fault patch applied to the copy, with the layout drawn again."""
    with open(patch) as handle:
        applied = subprocess.run(["patch", "-p1", "--forward", "--quiet"], cwd=destination, stdin=handle,
                                 capture_output=True, text=True)
    if applied.returncode != 0:
        raise VariantError(f"{patch} does not apply to {destination}:\n{applied.stdout}{applied.stderr}")
    build = subprocess.run(["make", "-s", "-B", "layout"], cwd=destination, capture_output=True, text=True)
    if build.returncode != 0:
        raise VariantError(f"make -B layout in {destination} failed:\n{build.stdout}{build.stderr}")


def make_variant(destination, name, text, instances):
    copy_project(destination)
    place_cell(destination, name, text, instances)


# ---- Command line ------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Copy the project with altered bootswitch instances")
    parser.add_argument("--out", type=Path, required=True, help="folder of the copy, emptied first")
    change = parser.add_mutually_exclusive_group(required=True)
    change.add_argument("--boost", type=float, help="boost capacitor area over nominal")
    change.add_argument("--patch", type=Path, help="patch applied to the whole copy instead")
    parser.add_argument("--instances", default="XBSP,XBSN,XBSR", help="instances given the altered cell")
    parser.add_argument("--name", default="bootswitch_variant", help="name of the altered cell")
    options = parser.parse_args()
    try:
        if options.patch:
            copy_project(options.out.resolve())
            apply_patch(options.out.resolve(), options.patch.resolve())
            print(f"variant: {options.out} with {options.patch} applied")
            return
        text = (ROOT / "circuit" / f"{CELL}.spice").read_text()
        cell = renamed(scaled_boost(text, options.boost), options.name)
        make_variant(options.out.resolve(), options.name, cell, options.instances.split(","))
    except (OSError, VariantError) as error:
        sys.exit(f"variant: {error}")
    print(f"variant: {options.out} with {options.name} at {options.boost:g} of the boost area "
          f"on {options.instances}")


if __name__ == "__main__":
    main()
