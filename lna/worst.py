import math
from numbers import Real


def pick_worst(values: dict, sense: str = "max") -> tuple:
    """Worst corner of a figure, the largest for an upper limit ("max") and the
    smallest for a lower limit ("min"). Equal values go to the first corner name."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if not values:
        raise ValueError("no corners to choose from")
    for corner, value in values.items():
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"corner {corner!r} has no usable value ({value!r})")

    sign = -1 if sense == "max" else 1
    corner = min(values, key=lambda name: (sign * values[name], str(name)))
    return corner, values[corner]
