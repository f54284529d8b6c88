# ============================================================================
# merge_fingers.py  parallel fingers of an extracted netlist as one device
# ============================================================================
#
# Magic writes every gate finger of a drawn MOS as a device of its own, which
# multiplies the device evaluations of a transient run by the finger count.
# Fingers that share model, length and all four nets are written back as one
# device of the summed width with ng fingers, as the schematic holds them, so
# each device also keeps one mismatch draw of its whole area. Junction areas
# and perimeters are summed on their own net. Every capacitor and every other
# element passes unchanged.
#
# Magic also gives each resistor body a node of its own that only capacitors
# touch. Such a node gets 1e15 Ohm to ground, so the operating point has a
# DC path to it and its capacitances stay as extracted.

import re

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUFFIX     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER     = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def parse_mos(line):
    """Name, four nets, model and parameters of a MOS line."""
    fields = line.split()
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, sep, text = field.partition("=")
        if not sep:
            raise NetlistError(f"parameter without value in {line!r}")
        params[key.lower()] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
    if "m" in params:
        raise NetlistError(f"{name}: a multiplier is not merged")
    return name, drain, gate, source, bulk, model, params


def is_mos(fields):
    return len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS


def merge(lines):
    """Lines of a flat subcircuit with parallel fingers merged."""
    out, groups = [], {}
    for line in lines:
        fields = line.split()
        if not is_mos(fields):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = parse_mos(line)
        key = (model, gate, bulk, frozenset((drain, source)), round(value(params["l"]) * 1e9, 3))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "params": params,
                           "fingers": 0, "w": 0.0, "area": {drain: 0.0, source: 0.0},
                           "perimeter": {drain: 0.0, source: 0.0}}
            out.append(key)
        group = groups[key]
        group["fingers"] += int(params.get("ng", "1"))
        group["w"] += value(params["w"])
        group["area"][drain] += value(params["ad"])
        group["area"][source] += value(params["as"])
        group["perimeter"][drain] += value(params["pd"])
        group["perimeter"][source] += value(params["ps"])
    return [device_line(groups[item], item[0], item[1], item[2])
            if isinstance(item, tuple) else item for item in out]


def tie_floating(lines):
    """1e15 Ohm to ground on every net that only capacitors touch."""
    held, capacitive = set(), []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith((".", "*")):
            if fields and fields[0].lower() == ".subckt":
                held.update(fields[2:])
            continue
        nets = [field for field in fields[1:] if "=" not in field]
        if fields[0][0] in "Cc":
            capacitive.extend(nets[:2])
        else:
            held.update(nets[:-1] if fields[0][0] in "Xx" else nets[:2])
    floating = sorted(set(capacitive) - held)
    ties = [f"Rfloat{index} {net} 0 1e15" for index, net in enumerate(floating)]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends:
        raise NetlistError("no .ends")
    return lines[:ends[-1]] + ties + lines[ends[-1]:]


def device_line(group, model, gate, bulk):
    drain, source = group["drain"], group["source"]
    params = dict(group["params"])
    params["w"] = f"{group['w'] * 1e6:.6g}u"
    params["ng"] = str(group["fingers"])

    # a device with drain and source on one net keeps its junction on ad
    shorted = drain == source
    params["ad"] = f"{group['area'][drain] * 1e12:.6g}p"
    params["pd"] = f"{group['perimeter'][drain] * 1e6:.6g}u"
    params["as"] = "0" if shorted else f"{group['area'][source] * 1e12:.6g}p"
    params["ps"] = "0" if shorted else f"{group['perimeter'][source] * 1e6:.6g}u"
    text = " ".join(f"{key}={entry}" for key, entry in params.items())
    return f"{group['name']} {drain} {gate} {source} {bulk} {model} {text}"


def with_ports(lines, cell, ports):
    """The subcircuit renamed to the cell with the schematic's port order."""
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} subcircuits, one expected")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    nets = {net for line in lines if line and line[0] in "XxCcRr"
            for net in line.split()[1:5] if "=" not in net}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"ports without a label in the layout: {', '.join(missing)}")
    body = [sanitised(line) for line in lines[starts[0] + 1:]]
    return [f".subckt {cell} {' '.join(ports)}"] + body


def sanitised(line):
    """Magic's names of unlabelled nets hold '#', which ngspice reads as a comment."""
    return re.sub(r"(\S+)#", lambda match: "n_" + match.group(1).replace("-", "m"), line)


def schematic_ports(text, cell):
    """Port order of a cell's .subckt line in a schematic."""
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise NetlistError(f"no .subckt {cell} in the schematic")
