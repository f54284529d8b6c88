# ============================================================================
# decks.py  testbench decks run by a command bench
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

from . import MeasurementError
from .script import number_table

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE  = re.compile(r"^(\w+) = (\S+)$")

# These files gather the blocks, so they are read line by line and their
# blocks include becomes the corner header and the configured cells.
BLOCKS     = "blocks.spice"
COMPOSITES = ("macro.spice", "open_top.spice")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_lines(path, header, netlist):
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (Path(path).parent / match.group(1)).resolve()
        if target.name == BLOCKS:
            lines += [f".include {header}", f".include {netlist}"]
        elif target.name in COMPOSITES and target.is_file():
            lines += deck_lines(target, header, netlist)
        elif target.is_file():
            lines.append(f".include {target}")
        else:
            raise MeasurementError(f"{path}: include {match.group(1)} not found")
    return lines


def prepare_deck(deck, folder, header, netlist):
    """Copy a deck into its run folder with every include made absolute.

    The blocks become the corner header and the configured cells, as signoff
    would supply them to a deck of its own.
    """
    lines = deck_lines(deck, header, netlist)
    if sum(line == f".include {header}" for line in lines) != 1:
        raise MeasurementError(f"{deck}: the blocks are not included exactly once")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(deck).name
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(deck, folder, outputs=()):
    """Run a prepared deck in its folder and return the path of its log."""
    log = folder / (deck.stem + ".log")
    environment = dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1")
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasurementError(f"{deck.name}: {name} was not written, see {log}")
    return log


def figures(log, names):
    """The figures that a deck echoed as 'name = number', each exactly once."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: file not found")
    entries = []
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            entries.append((number, *match.groups()))
    return number_table(entries, names, log)


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench from signoff")
    return value
