# ============================================================================
# post_loop.py  phase margins of Tian-probed loop cases
# ============================================================================

import sys

from . import MeasurementError
from .loop import loop_gain, phase_margin_deg, worst_margin
from .script import main
from .waveform import read_table

PARTS = ("v1", "i1", "v2", "i2")


def case_names(columns):
    names = sorted(column[:-len("_v1_re")] for column in columns if column.endswith("_v1_re"))
    if not names:
        raise MeasurementError("loop.txt holds no NAME_v1_re column")
    expected = {f"{name}_{part}_{side}"
                for name in names for part in PARTS for side in ("re", "im")}
    missing = sorted(expected - set(columns))
    if missing:
        raise MeasurementError(f"loop.txt lacks columns {missing}")
    stray = sorted(set(columns) - expected)
    if stray:
        raise MeasurementError(f"loop.txt has columns of no complete case: {stray}")
    return names


def measure(folder):
    data = read_table(folder / "loop.txt", ("frequency",))
    columns = [name for name in data if name != "frequency"]

    margins = {}
    for name in case_names(columns):
        value = {part: data[f"{name}_{part}_re"] + 1j * data[f"{name}_{part}_im"]
                 for part in PARTS}
        try:
            gain = loop_gain(value["v1"], value["i1"], value["v2"], value["i2"])
            margins[name] = phase_margin_deg(data["frequency"], gain)
        except MeasurementError as error:
            raise MeasurementError(f"case {name}: {error}")

    figures = [(f"margin_{name}", margin) for name, margin in margins.items()]
    figures.append(("phase_margin_deg", worst_margin(margins)[1]))
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
