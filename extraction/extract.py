# ============================================================================
# extract.py  drawn leaf to its simulated netlist
# ============================================================================
#
# The leaf is flattened in KLayout, extracted by Magic with the kit's
# technology (capacitance only, every coupling kept), put in the schematic's
# port order and written with parallel fingers merged. No match against the
# schematic is made here, so a planted layout fault still gives a netlist.

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from extraction.merge_fingers import (NetlistError, merge, schematic_ports,  # noqa: E402
                                      tie_floating, with_ports)

MAGIC_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" \
    / "ihp-sg13g2.magicrc"

LABEL_DATATYPE = 25

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {cell}.spice
quit -noprompt
"""


def flatten(gds, cell, target):
    """One flat cell whose only texts are the port labels (datatype 25).

    The kit's PCells carry texts of their own, such as sub! and well, which
    Magic would take for net names wherever they fall.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise NetlistError(f"{gds}: no cell {cell}")
    top.flatten(True)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_DATATYPE:
            texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
            for shape in texts:
                top.shapes(index).erase(shape)
    layout.write(str(target))


def extract(cell, gds, schematic, folder, target):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    target.unlink(missing_ok=True)
    flatten(gds, cell, folder / f"{cell}.gds")
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=f"{cell}.gds", cell=cell))
    with (folder / "extract.log").open("w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC),
                                 "extract.tcl"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not netlist.is_file():
        raise NetlistError(f"Magic failed on {cell}, see {folder / 'extract.log'}")

    ports = schematic_ports(Path(schematic).read_text(), cell)
    lines = with_ports(netlist.read_text().splitlines(), cell, ports)
    header = [f"* {cell}, extracted from {gds} by Magic, parallel fingers merged "
              "by extraction/extract.py"]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + tie_floating(merge(lines))) + "\n")


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: extract.py CELL")
    cell = arguments[0]
    try:
        extract(cell, Path(f"build/gds/{cell}.gds"), Path(f"spice/{cell}.spice"),
                Path(f"build/extraction/{cell}"), Path(f"build/merged/{cell}.spice"))
    except (NetlistError, OSError) as error:
        sys.exit(f"extract: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
