import os
import re
import sys

sys.path.insert(0, os.path.dirname(__file__))
from measure import MeasureError, ktc_uv, root_sum_square

GAIN = 2
SAMPLING_UNITS = 8
FEEDBACK_UNITS = 4


def printed(log):
    """The unit capacitance in F and the output noise in uV that the deck prints"""
    values = {}
    for name in ("unit_ff", "output_uv"):
        found = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", log)
        if len(found) != 1:
            raise MeasureError(f"{name} printed {len(found)} times")
        values[name] = float(found[0])
    unit = values["unit_ff"] * 1e-15
    if not 50e-15 < unit < 200e-15:
        raise MeasureError(f"unit capacitance {unit} out of range")
    return unit, values["output_uv"]


def figures(log, celsius):
    unit, output = printed(log)
    kelvin = celsius + 273.15

    # differential sampling on Cs, and the reset of Cf carried through the gain
    sampling = ktc_uv(SAMPLING_UNITS * unit, kelvin, factor=2)
    reset = ktc_uv(FEEDBACK_UNITS * unit, kelvin, factor=2) / GAIN
    amplifier = output / GAIN
    return {"sampling_uv": sampling, "reset_uv": reset, "amplifier_uv": amplifier,
            "total_uv": root_sum_square([sampling, reset, amplifier])}


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    text = open(os.path.join(folder, "run.log")).read()
    for name, value in figures(text, float(os.environ["SIGNOFF_TEMP"])).items():
        print(f"{name} = {value:.2f}")
