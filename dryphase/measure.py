"""Figures read from sampled simulation curves."""

import math


def zero_crossing(inputs, values):
    """The input where values crosses zero, interpolated linearly between the two samples around it.

    A sample that is exactly zero is a crossing at its own input. Exactly one crossing is accepted.
    """
    inputs = [float(number) for number in inputs]
    values = [float(number) for number in values]

    # shape and numbers
    if len(inputs) != len(values):
        raise ValueError(f"{len(inputs)} inputs but {len(values)} values")
    if len(inputs) < 2:
        raise ValueError(f"a crossing needs at least two points, got {len(inputs)}")
    for name, numbers in (("input", inputs), ("value", values)):
        for index, number in enumerate(numbers):
            if not math.isfinite(number):
                raise ValueError(f"{name} {index} is {number}, not a finite number")

    # strictly rising or strictly falling inputs
    steps = [later - earlier for earlier, later in zip(inputs, inputs[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise ValueError("inputs are not strictly monotonic")

    # zero samples and intervals whose ends have opposite signs
    crossings = [inputs[index] for index, value in enumerate(values) if value == 0]
    for index, (first, second) in enumerate(zip(values, values[1:])):
        if first < 0 < second or second < 0 < first:
            start, end = inputs[index], inputs[index + 1]
            crossings.append(start + (end - start) * first / (first - second))

    if not crossings:
        raise ValueError(f"no sign change from input {inputs[0]:g} to {inputs[-1]:g}, "
                         f"values {values[0]:g} to {values[-1]:g}: the zero lies outside the sweep")
    if len(crossings) > 1:
        places = ", ".join(f"{crossing:g}" for crossing in sorted(crossings))
        raise ValueError(f"{len(crossings)} crossings, near inputs {places}, where one was expected")
    return crossings[0]
