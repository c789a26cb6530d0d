"""Decks of the command benches, built on signoff's header and netlist for the corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
FAILURES = re.compile(r"error|fail|mismatched|abort|not available|no such", re.IGNORECASE)
CELL_INCLUDE = re.compile(r"^\.include \.\./cells/(\w+)\.spice\s*$")
MISMATCH_SWITCH = re.compile(r"(?m)^\.param MC_MM_SWITCH=\S+$")


def prepare(folder):
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")


def top_level():
    # the analog top with its cells left to the netlist, coils kept
    lines = [f".include {ROOT / 'cells' / 'coils.spice'}"]
    for line in (ROOT / "cells" / "flex_tank.spice").read_text().splitlines():
        if not line.lower().startswith(".include"):
            lines.append(line)
    return "\n".join(lines)


def nominal_header(folder):
    # the corner's header with mismatch off, for runs that must not draw a sample
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, count = MISMATCH_SWITCH.subn(".param MC_MM_SWITCH=0", text)
    if count != 1:
        raise ValueError(f"the header sets MC_MM_SWITCH {count} times, expected once")
    path = folder / "header_nominal.spice"
    path.write_text(text)
    return path


def build_deck(name, replacements=None, header=None):
    # put the header and netlist under the title, and drop the deck's own cell includes
    lines = (ROOT / "benches" / name).read_text().splitlines()
    header = header or os.environ["SIGNOFF_HEADER"]
    out = [lines[0], f".include {header}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        match = CELL_INCLUDE.match(line)
        if not match:
            out.append(line)
        elif match.group(1) == "flex_tank":
            out.append(top_level())
        elif match.group(1) == "coils":
            out.append(f".include {ROOT / 'cells' / 'coils.spice'}")
    text = "\n".join(out) + "\n"
    text = text.replace(".include bank_search.inc", f".include {ROOT / 'benches' / 'bank_search.inc'}")
    text = text.replace("$ROOT", str(ROOT))
    for old, new in (replacements or {}).items():
        if old not in text:
            raise ValueError(f"{name} has no '{old}' to set")
        text = text.replace(old, new, 1)
    return text


def run(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    print(f"running {deck}", file=sys.stderr)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    problems = [line for line in output.splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or problems:
        raise RuntimeError(f"{deck.name} failed (exit {result.returncode}): {problems[:3]}")
    return output
