"""Supply current of the delay element's budget against the rate its divider actually runs at."""

CARRIER_GHZ = 2.45
LIMIT_MA = 12.0

# Budget at tt and 1.2 V, in mA, split by whether the current follows the LO rate
SWITCHING_MA = {
    "up-conversion switch gates": 3.3,
    "down-conversion switch gates": 0.5,
    "driver chains": 2.6,
    "phase gates, edge shaping, CML-to-CMOS": 1.2,
}
STEADY_MA = {
    "CML divider": 1.2,
    "clock input buffer": 0.8,
    "bias": 0.2,
}


def supply_ma(lo_ghz):
    return sum(STEADY_MA.values()) + sum(SWITCHING_MA.values()) * lo_ghz / CARRIER_GHZ


def main():
    switching, steady = sum(SWITCHING_MA.values()), sum(STEADY_MA.values())
    highest = (LIMIT_MA - steady) / switching * CARRIER_GHZ
    print(f"switching share {switching:.1f} mA, steady share {steady:.1f} mA")
    for lo_ghz in (0.0, 1.0, CARRIER_GHZ, 3.0, highest):
        print(f"LO {lo_ghz:5.2f} GHz: supply {supply_ma(lo_ghz):5.2f} mA, row {'passes' if supply_ma(lo_ghz) <= LIMIT_MA else 'fails'}")
    print(f"highest LO that passes the {LIMIT_MA:g} mA row: {highest:.2f} GHz, {highest / CARRIER_GHZ:.2f} x the carrier")


if __name__ == "__main__":
    main()
