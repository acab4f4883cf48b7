"""The least gain spread over the eight codes that keeps code 0 at -15 dB or better, from the chosen point.

Odd codes split each baseband current between two paths, so they sit about 4 dB below even codes.
Two levers are left. Another odd-segment resistance may lift the odd codes, and the bank would
then need parity-switched fixed capacitance to keep their delay, which we assume it has. An
even-code attenuation from the decoder lowers the even codes, but only as far as code 0 may fall.
We take that attenuation as ideal, costing gain and nothing else, so the figure below is the
best that these levers could reach, not a design.
"""

from design_point import FIRST_POINT
from evaluate import CORNERS, GAIN_FLOOR, signal_path
from dryphase import measure

ODD_RPPD = (0.0, 50.0, 100.0, 150.0, 213.9, 300.0, 500.0)


def gains(design, corner):
    path = signal_path(design, corner)
    return {code: measure.transducer_gain_db(path.carrier_terms(code)["W1"]) for code in range(8)}


def main():
    print(f"{'odd rppd ohm':>12} " + " ".join(f"{corner + ' even/odd dB':>22}" for corner in CORNERS)
          + f" {'attenuation dB':>14} {'spread dB':>9}")
    best = None
    for ohm in ODD_RPPD:
        design = FIRST_POINT.replace(odd_poly_ohm=ohm)
        table = {corner: gains(design, corner) for corner in CORNERS}

        # even codes may fall until code 0 reaches the floor at its worst corner
        attenuation = max(0.0, min(table[corner][0] for corner in CORNERS) - GAIN_FLOOR)
        spreads = []
        for corner, row in table.items():
            even = [row[code] - attenuation for code in range(0, 8, 2)]
            odd = [row[code] for code in range(1, 8, 2)]
            spreads.append(max(even + odd) - min(even + odd))
        spread = max(spreads)
        cells = " ".join(f"{max(row[c] for c in range(0, 8, 2)):10.2f} / {min(row[c] for c in range(1, 8, 2)):7.2f}"
                         for row in table.values())
        print(f"{ohm:12.1f} {cells}    {attenuation:14.2f} {spread:9.2f}")
        if best is None or spread < best[1]:
            best = (ohm, spread)
    print()
    print(f"least spread {best[1]:.2f} dB with {best[0]:.0f} ohm of odd rppd, against the stretch row's 1 dB")
    print(f"as built, without the attenuation: {max(measure.gain_spread_db(gains(FIRST_POINT, corner)) for corner in CORNERS):.2f} dB")


if __name__ == "__main__":
    main()
