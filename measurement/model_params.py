# ============================================================================
# model_params.py  real-number model parameters from the block runs
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from . import MeasurementError
from .script import read_params
from .waveform import crossings, read_table, value_at

# side p carries J + i and feeds outn, side n carries J - i and feeds outp
SIDES     = ("p", "n")
SIGN      = {"p": 1.0, "n": -1.0}
OUTPUT_OF = {"p": "out_n", "n": "out_p"}

LAW_ORDER     = 5
LEVELS        = ("minus", "zero", "plus")
LEVEL_CURRENT = {"minus": -40e-6, "zero": 0.0, "plus": 40e-6}
FULL_SCALE    = 40e-6


@dataclass
class Parameter:
    name:   str
    value:  float
    source: str


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def _power_fit(x, y, powers):
    """Least squares of y on x**k for k in powers, with the columns scaled to
    unit size first, because raw powers of amperes or volts span 20 decades."""
    scale = float(np.max(np.abs(x)))
    if not scale > 0:
        raise MeasurementError("a fit needs a non-zero abscissa")
    basis = np.column_stack([(x / scale) ** k for k in powers])
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return [float(c) / scale ** k for c, k in zip(coefficients, powers)]


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what}: empty or non-finite values")
    return values


def gate_law(current, gate):
    """Centre and coefficients a1..a5 of x = sum a_k d^k, d = V_G - centre.

    current is the side's signal current at each point of a DC sweep, gate
    its memory gate voltage. The law must rise through the whole sweep.
    """
    current = _finite(current, "gate law current")
    gate = _finite(gate, "gate law voltage")
    if current.shape != gate.shape or current.size < LAW_ORDER + 2:
        raise MeasurementError(f"gate law needs at least {LAW_ORDER + 2} equal-length points")
    order = np.argsort(current)
    current, gate = current[order], gate[order]
    if np.any(np.diff(gate) <= 0):
        raise MeasurementError("gate voltage does not rise with the side current")
    if not current[0] < 0 < current[-1]:
        raise MeasurementError("the sweep does not span zero side current")

    center = float(np.interp(0.0, current, gate))
    coefficients = _power_fit(gate - center, current, range(1, LAW_ORDER + 1))
    if not coefficients[0] > 0:
        raise MeasurementError(f"gate law slope {coefficients[0]:.3g} A/V is not positive")
    return center, coefficients


def evaluate_law(coefficients, d):
    d = np.asarray(d, dtype=float)
    return sum(c * d ** (k + 1) for k, c in enumerate(coefficients))


def copy_transfer(copy_current, output):
    """Rest level, side resistance and copy error e2..e5 of the output.

    The fit is output = rest - R (x + e2 x^2 + ... + e5 x^5), with x the
    current that the memory law gives at the hold voltage.
    """
    copy_current = _finite(copy_current, "copy current")
    output = _finite(output, "output voltage")
    if copy_current.shape != output.shape or copy_current.size < LAW_ORDER + 2:
        raise MeasurementError(f"copy transfer needs at least {LAW_ORDER + 2} equal-length points")
    c = _power_fit(copy_current, output, range(LAW_ORDER + 1))
    resistance = -c[1]
    if not resistance > 0:
        raise MeasurementError(f"output falls by {resistance:.4g} V/A with its side current; "
                               "expected a positive transimpedance")
    return c[0], float(resistance), [-ck / resistance for ck in c[2:]]


def quadratic_through(d, values):
    """c0, c1, c2 of c0 + c1 d + c2 d^2 through three points."""
    d = _finite(d, "quadratic abscissa")
    values = _finite(values, "quadratic values")
    if d.size != 3 or values.size != 3:
        raise MeasurementError("a quadratic needs exactly three points")
    if np.min(np.abs(np.diff(np.sort(d)))) <= 0:
        raise MeasurementError("quadratic abscissae coincide")
    c2, c1, c0 = np.polyfit(d, values, 2)
    return float(c0), float(c1), float(c2)


# ----------------------------------------------------------------------------
# Small-signal readings
# ----------------------------------------------------------------------------

def gate_capacitance(frequency, admittance, gm):
    """C_G and tau_A of Y = gm - w^2 C_G tau_A + j w C_G."""
    omega = 2 * math.pi * frequency
    capacitance = admittance.imag / omega
    if not capacitance > 0:
        raise MeasurementError(f"gate admittance {admittance:.4g} S is not capacitive")
    tau = (gm - admittance.real) / (omega ** 2 * capacitance)
    if not tau > 0:
        raise MeasurementError(f"input node time constant {tau:.4g} s is not positive")
    return capacitance, tau


def switch_time_constant(frequency, gate_over_hold):
    """R_on C_H of V_H / V_G = 1 / (1 + j w R_on C_H)."""
    tau = gate_over_hold.imag / (2 * math.pi * frequency)
    if not tau > 0:
        raise MeasurementError(f"switch time constant {tau:.4g} s is not positive")
    return tau


def node_capacitance(frequency, voltage_per_ampere):
    capacitance = (1 / voltage_per_ampere).imag / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise MeasurementError(f"node capacitance {capacitance:.4g} F is not positive")
    return capacitance


def output_lag(high_frequency, ratio_low, ratio_high):
    """tau of a first-order lag from its gain at a low and a high frequency."""
    tau = (ratio_low / ratio_high).imag / (2 * math.pi * high_frequency)
    if not tau > 0:
        raise MeasurementError(f"output lag {tau:.4g} s is not positive")
    return tau


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def _phasor(table, name, index):
    for part in ("re", "im"):
        if f"{name}_{part}" not in table:
            raise MeasurementError(f"dynamics table has no column {name}_{part}")
    return complex(table[f"{name}_re"][index], table[f"{name}_im"][index])


def _frequency_index(table, frequency):
    found = np.nonzero(np.isclose(table["frequency"], frequency, rtol=1e-6))[0]
    if found.size != 1:
        raise MeasurementError(f"dynamics table has no single point at {frequency:g} Hz")
    return int(found[0])


def from_transfer(transfer, supply, vdd):
    parameters, laws = [], {}
    current = transfer[next(iter(transfer))]
    for side in SIDES:
        x = SIGN[side] * current
        center, law = gate_law(x, transfer[f"gate_{side}"])
        order = np.argsort(x)
        laws[side] = (center, law, (x[order], transfer[f"gate_{side}"][order]))
        copy = evaluate_law(law, transfer[f"hold_{side}"] - center)
        rest, resistance, errors = copy_transfer(copy, transfer[OUTPUT_OF[side]])
        tag = side.upper()
        parameters.append(Parameter(f"GATE_CENTER_{tag}", center, "transfer, V_G at zero input"))
        for k, a in enumerate(law, start=1):
            parameters.append(Parameter(f"GATE_LAW_{tag}_{k}", a, "transfer, side current against V_G"))
        parameters.append(Parameter(f"OUTPUT_REST_{tag}", rest, "transfer, output at zero copy current"))
        parameters.append(Parameter(f"SIDE_RESISTANCE_{tag}", resistance, "transfer, output slope"))
        for k, e in enumerate(errors, start=2):
            parameters.append(Parameter(f"COPY_ERROR_{tag}_{k}", e, "transfer, output against the copied law"))

    resistance = sum(p.value for p in parameters if p.name.startswith("SIDE_RESISTANCE"))
    parameters.append(Parameter("TRANSIMPEDANCE", resistance, "transfer, sum of the side slopes"))

    supply_scale = supply[next(iter(supply))]
    span = supply_scale[-1] - supply_scale[0]
    if not span > 0:
        raise MeasurementError("supply sweep does not rise")
    for side in SIDES:
        output = supply[OUTPUT_OF[side]]
        parameters.append(Parameter(f"RIPPLE_{side.upper()}", float((output[-1] - output[0]) / span),
                                    "transfer, output against vdd"))
    parameters.append(Parameter("SUPPLY", vdd, "corner supply"))
    return parameters, laws


def from_dynamics(table, laws, admittance_frequency=10e6, capacitance_frequency=1e6,
                  low_frequency=10e3):
    parameters = []
    at_admittance = _frequency_index(table, admittance_frequency)
    at_capacitance = _frequency_index(table, capacitance_frequency)
    at_low = _frequency_index(table, low_frequency)
    for side in SIDES:
        center, law, sweep = laws[side]
        tag = side.upper()
        d, capacitances, taus, resistances = [], [], [], []
        hold_capacitance = None
        for level in LEVELS:
            gate = {index: _phasor(table, f"hold_{level}_gate_{side}", index)
                    for index in (at_low, at_admittance)}
            # the side current is +-i, so its admittance takes the side's sign
            low = SIGN[side] / gate[at_low]
            high = SIGN[side] / gate[at_admittance]

            # The input pole holds this side's share of the transducer shunt
            # between the inputs, which follows the ratio of the two memory gm
            # under the differential drive, so tau moves with the level while
            # C_A/gm3 stays flat. The 10 MHz point fits it for the upper band.
            capacitance, tau = gate_capacitance(admittance_frequency, high, low.real)

            track_gate = _phasor(table, f"track_{level}_gate_{side}", at_admittance)
            track_hold = _phasor(table, f"track_{level}_hold_{side}", at_admittance)
            switch_tau = switch_time_constant(admittance_frequency, track_gate / track_hold)

            # the probe drives +1 A into hold_p and -1 A into hold_n
            hold_probe = SIGN[side] * _phasor(table, f"probe_{level}_hold_{side}", at_capacitance)
            level_hold_capacitance = node_capacitance(capacitance_frequency, hold_probe)

            # gate voltage of the level from the DC sweep
            d.append(float(np.interp(SIGN[side] * LEVEL_CURRENT[level], *sweep)) - center)
            capacitances.append(capacitance)
            taus.append(tau)
            resistances.append(switch_tau / level_hold_capacitance)
            if level == "zero":
                hold_capacitance = level_hold_capacitance

        for stem, values, run in (("GATE_CAP", capacitances, "hold admittance"),
                                  ("INPUT_TAU", taus, "hold admittance"),
                                  ("SWITCH_RES", resistances, "track switch pole over hold capacitance")):
            for k, c in enumerate(quadratic_through(d, values)):
                parameters.append(Parameter(f"{stem}_{tag}_{k}", c, f"dynamics, {run} at three levels"))
        parameters.append(Parameter(f"HOLD_CAP_{tag}", hold_capacitance, "dynamics, hold node probe"))

    # differential lag from the hold nodes to the outputs at zero input
    ratio = {index: _phasor(table, "probe_zero_output", index)
             / (_phasor(table, "probe_zero_hold_p", index) - _phasor(table, "probe_zero_hold_n", index))
             for index in (at_low, at_admittance)}
    parameters.append(Parameter("OUTPUT_TAU", output_lag(admittance_frequency, ratio[at_low],
                                                         ratio[at_admittance]),
                                "dynamics, hold nodes to outputs in antiphase"))
    return parameters


PEDESTAL_KEYS = ("levels", "enable_s", "before_s", "after_s", "late_s")


def from_pedestal(table, settings, laws, transimpedance, vdd, dvdd):
    parameters = []
    t = table["time"]
    ends = [settings[f"level_{k}_end_s"] for k in range(settings["levels"])]
    edges = crossings(t, table["vclk"], dvdd / 2, "fall")
    enable = settings["enable_s"]

    # clock driver delay after the wake-up
    switch_edges = crossings(t, table["track"], vdd / 2, "fall")
    delays = []
    for edge in edges[edges > ends[0] - 200e-9]:
        after = switch_edges[(switch_edges > edge) & (switch_edges < edge + 5e-9)]
        if after.size:
            delays.append(after[0] - edge)
    if len(delays) < 4:
        raise MeasurementError("too few switch edges follow the clock")
    parameters.append(Parameter("SWITCH_DELAY", float(np.mean(delays)), "pedestal, track behind clk"))

    # pedestal at the last hold of each level
    for side in SIDES:
        center = laws[side][0]
        d, steps = [], []
        for end in ends:
            edge = edges[edges < end - settings["after_s"] - 5e-9]
            if not edge.size:
                raise MeasurementError(f"no hold before {end:.4g} s")
            edge = edge[-1]
            before, after = value_at(t, table[f"hold_{side}"],
                                     [edge - settings["before_s"], edge + settings["after_s"]])
            d.append(before - center)
            steps.append(after - before)
        c2, c1, c0 = np.polyfit(d, steps, 2)
        for k, c in enumerate((c0, c1, c2)):
            parameters.append(Parameter(f"PEDESTAL_{side.upper()}_{k}", float(c),
                                        "pedestal, hold step at the switch opening"))

    # power-down levels and bias start-up
    rest = value_at(t, table["out_p"], [enable - 10e-9])[0], value_at(t, table["out_n"], [enable - 10e-9])[0]
    parameters.append(Parameter("POWERDOWN_OUT_N", float(rest[0]), "pedestal, outp before enable"))
    parameters.append(Parameter("POWERDOWN_OUT_P", float(rest[1]), "pedestal, outn before enable"))

    reads = edges[(edges > enable) & (edges + settings["late_s"] < ends[0])] + settings["late_s"]
    difference = value_at(t, table["out_p"] - table["out_n"], reads)
    tolerance = 0.01 * transimpedance * FULL_SCALE
    outside = np.nonzero(np.abs(difference - difference[-1]) > tolerance)[0]
    if not outside.size or outside[-1] >= reads.size - 3:
        raise MeasurementError("the output does not settle within the first level")
    settle = reads[outside[-1] + 1] - enable
    start = abs((rest[0] - rest[1]) - difference[-1])
    if not start > tolerance:
        raise MeasurementError("the power-down output already lies within 1% of the final value")
    parameters.append(Parameter("BIAS_TAU", float(settle / math.log(start / tolerance)),
                                "pedestal, held output 1% settling after enable"))
    return parameters


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

def extract(folder, vdd, dvdd):
    transfer = read_table(folder / "transfer" / "transfer.txt",
                          ("gate_p", "gate_n", "hold_p", "hold_n", "out_p", "out_n"))
    supply = read_table(folder / "transfer" / "supply.txt", ("out_p", "out_n"))
    parameters, laws = from_transfer(transfer, supply, vdd)
    transimpedance = next(p.value for p in parameters if p.name == "TRANSIMPEDANCE")

    dynamics = read_table(folder / "dynamics" / "dynamics.txt", ("frequency",))
    parameters += from_dynamics(dynamics, laws)

    pedestal = read_table(folder / "pedestal" / "pedestal.txt",
                          ("vclk", "track", "hold_p", "hold_n", "out_p", "out_n"))
    settings = read_params(folder / "pedestal" / "pedestal_params.txt",
                           PEDESTAL_KEYS, ("levels",))
    missing = [f"level_{k}_end_s" for k in range(settings["levels"])
               if f"level_{k}_end_s" not in settings]
    if missing:
        raise MeasurementError(f"pedestal_params.txt: missing keys {missing}")
    parameters += from_pedestal(pedestal, settings, laws, transimpedance, vdd, dvdd)

    parameters.append(Parameter("OFFSET", 0.0, "nominal netlist, no mismatch"))
    names = [p.name for p in parameters]
    if len(set(names)) != len(names):
        raise MeasurementError("a model parameter is extracted twice")
    return parameters


def _lines(parameters, form):
    width = max(len(p.name) for p in parameters)
    lines = []
    for index, p in enumerate(parameters):
        separator = "," if index < len(parameters) - 1 else " "
        lines.append(form.format(name=p.name.ljust(width), value=p.value, separator=separator,
                                 source=p.source))
    return lines


def write_overrides(parameters, path):
    lines = ["// Generated by measurement/model_params.py from the block runs of this folder."]
    lines += _lines(parameters, ".{name} ({value:.9e}){separator} // {source}")
    path.write_text("\n".join(lines) + "\n")


def write_defaults(parameters, path, run):
    lines = ["// " + "=" * 76,
             f"// {path.name}  model parameters at the typical corner",
             "// " + "=" * 76,
             "",
             f"// Generated by measurement/model_params.py from {run} (make model-typical).",
             "// Do not edit.",
             ""]
    lines += _lines(parameters, "parameter real {name} = {value:.9e}{separator} // {source}")
    path.write_text("\n".join(lines) + "\n")
