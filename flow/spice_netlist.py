# ============================================================================
# spice_netlist.py  routed sequencer netlist written out on kit cells
# ============================================================================

"""Write the routed netlist 6_final.v as a SPICE subcircuit of kit cells.

usage: python3 -m flow.spice_netlist ROUTED_V CELL_SPICE OUTPUT

The output holds the subcircuit wakeup_sequencer_cells and a copy of every
kit cell that it places, so a deck needs no path into the kit.
"""

import re
import sys
from pathlib import Path

PORTS = ["clk", "rst_n", "enable", "wait_cycles[0]", "wait_cycles[1]", "wait_cycles[2]",
         "wait_cycles[3]", "bias_en", "sample_en", "ready"]
SUPPLIES = ["dvdd", "vss"]

# Cells with no device between their pins, which the flow places for the
# rows' sake.
PHYSICAL = re.compile(r"sg13g2_(fill|decap|antennanp)\w*")

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w\[\]]+)?\s*\)")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

def spice_name(net):
    """A Verilog net as a SPICE node name: escapes and brackets folded."""
    net = net.strip().lstrip("\\")
    return re.sub(r"[^\w]", "_", net).lower()


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def read_cells(text):
    """Subcircuit text and pin order of every cell in the kit's netlist."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text,
                             re.MULTILINE | re.DOTALL | re.IGNORECASE):
        name = match.group(1)
        cells[name] = {"pins": match.group(2).split(), "text": match.group(0)}
    if not cells:
        raise NetlistError("no subcircuit in the cell netlist")
    return cells


# ----------------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------------

def read_instances(text):
    """(cell, instance, {pin: net}) for every placed cell with devices."""
    module = re.search(r"^module\s+wakeup_sequencer\b(.*?)^endmodule", text,
                       re.MULTILINE | re.DOTALL)
    if not module:
        raise NetlistError("no module wakeup_sequencer")
    body = module.group(1)
    if re.search(r"^\s*assign\b", body, re.MULTILINE):
        raise NetlistError("assign statements are not written out")

    instances = []
    for cell, name, connections in INSTANCE.findall(body):
        if PHYSICAL.fullmatch(cell):
            continue
        pins = {}
        for pin, net in CONNECTION.findall(connections):
            if net:
                pins[pin] = net
        instances.append((cell, name.strip(), pins))
    if not instances:
        raise NetlistError("no cell instance")
    return instances


def write_netlist(instances, cells):
    lines = ["* wakeup_sequencer_cells: written by flow/spice_netlist.py from the routed netlist",
             "",
             ".subckt wakeup_sequencer_cells " + " ".join(spice_name(p) for p in PORTS + SUPPLIES)]
    names = {}
    for _, name, pins in instances:
        for net in pins.values():
            node = spice_name(net)
            if names.setdefault(node, net.strip()) != net.strip():
                raise NetlistError(f"{name}: nets {names[node]} and {net.strip()} both become {node}")

    used = []
    for index, (cell, name, pins) in enumerate(instances):
        if cell not in cells:
            raise NetlistError(f"{name}: cell {cell} not in the cell netlist")
        nodes = []
        for pin in cells[cell]["pins"]:
            if pin == "VDD":
                nodes.append("dvdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in pins:
                nodes.append(spice_name(pins[pin]))
            else:
                nodes.append(f"open_{index}_{pin.lower()}")
        lines.append(f"x{index} " + " ".join(nodes) + f" {cell}")
        if cell not in used:
            used.append(cell)
    lines += [".ends wakeup_sequencer_cells", ""]
    for cell in sorted(used):
        lines += [cells[cell]["text"], ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    routed, cell_spice, output = (Path(arg) for arg in argv[1:])
    try:
        for path in (routed, cell_spice):
            if not path.is_file():
                raise NetlistError(f"{path}: not found")
        instances = read_instances(routed.read_text())
        netlist = write_netlist(instances, read_cells(cell_spice.read_text()))
    except NetlistError as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(netlist)
    print(f"{output}: {len(instances)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
