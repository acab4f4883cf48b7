"""Figures of the delay bank's bench, the capacitance of each code, the resistance of each bit's switch and the steps between codes."""

import math

import numpy

CODES = 8
BITS = 3

# Frequencies of the two readings, which the deck sweeps through
CAPACITANCE_HZ = 1e6
RESISTANCE_HZ = 100e6

# A table's frequency counts as one of the above within this fraction
FREQUENCY_TOLERANCE = 1e-6


def columns(code):
    """Names of the real and imaginary part of a code's admittance from bb_p into bb_n."""
    return f"code{code}_re", f"code{code}_im"


def _row(table, frequency):
    found = numpy.flatnonzero(numpy.abs(table["frequency"] / frequency - 1) <= FREQUENCY_TOLERANCE)
    if len(found) != 1:
        raise ValueError(f"the table has {len(found)} rows at {frequency:g} Hz, where one was expected")
    return int(found[0])


def admittances(table, frequency):
    """(code to admittance in siemens, problems) at one frequency, leaving out every code that is missing or not finite."""
    problems = []
    try:
        row = _row(table, frequency)
    except ValueError as error:
        return {}, [str(error)]
    found = {}
    for code in range(CODES):
        real, imaginary = columns(code)
        if real not in table or imaginary not in table:
            problems.append(f"code {code} is missing from the table")
            continue
        value = complex(table[real][row], table[imaginary][row])
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            problems.append(f"code {code} has no finite admittance at {frequency:g} Hz: {value}")
            continue
        found[code] = value
    return found, problems


def capacitances(table):
    """(code to picofarads, problems), from the imaginary part of each admittance at CAPACITANCE_HZ."""
    found, problems = admittances(table, CAPACITANCE_HZ)
    result = {}
    for code, value in found.items():
        picofarads = value.imag / (2 * math.pi * CAPACITANCE_HZ) * 1e12
        if picofarads <= 0:
            problems.append(f"code {code} reads {picofarads:g} pF, which is no capacitance")
            continue
        result[code] = picofarads
    return result, problems


def resistances(table):
    """(bit to ohms, problems): Re(1 / (Y_k - Y_0)) at RESISTANCE_HZ, with k the code that turns on that bit alone.

    The difference takes out the admittance that the open switch still passes, so what stays is
    the group's units in series with its switch and wiring.
    """
    found, problems = admittances(table, RESISTANCE_HZ)
    result = {}
    for bit in range(BITS):
        code = 1 << bit
        if code not in found or 0 not in found:
            problems.append(f"bit {bit} needs codes 0 and {code}")
            continue
        added = found[code] - found[0]
        if added == 0:
            problems.append(f"bit {bit}: code {code} adds nothing to code 0")
            continue
        ohms = (1 / added).real
        if not math.isfinite(ohms) or ohms <= 0:
            problems.append(f"bit {bit} reads {ohms:g} ohm, which is no switch")
            continue
        result[bit] = ohms
    return result, problems


def steps(picofarads):
    """(largest, smallest) rise in % from one code to the next. Every code must be there."""
    missing = [code for code in range(CODES) if code not in picofarads]
    if missing:
        raise ValueError(f"the steps need every code, and {', '.join(map(str, missing))} are missing")
    rises = [100 * (picofarads[code + 1] / picofarads[code] - 1) for code in range(CODES - 1)]
    return max(rises), min(rises)


def figures(table):
    """(name, value) of every figure that the table gives, and the problems that kept the others out."""
    picofarads, problems = capacitances(table)
    ohms, resistance_problems = resistances(table)
    problems += resistance_problems
    found = [(f"code{code}_pf", value) for code, value in sorted(picofarads.items())]
    found += [(f"bit{bit}_ohm", value) for bit, value in sorted(ohms.items())]
    try:
        largest, smallest = steps(picofarads)
    except ValueError as error:
        problems.append(str(error))
    else:
        found += [("largest_step_pct", largest), ("smallest_step_pct", smallest)]
    return found, problems
