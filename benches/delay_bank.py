"""Post script of the delay bank bench, printing the capacitance of each code, the resistance of each bit and the steps from bank.txt."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dryphase import bank  # noqa: E402
from dryphase.table import read_table  # noqa: E402

TABLE = "bank.txt"


def main():
    # A table that is missing or does not parse prints nothing
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        table = read_table(Path(folder) / TABLE, ("frequency",))
    except (OSError, ValueError) as error:
        sys.exit(f"delay_bank: {error}")

    # A missing or bad code leaves out only the figures that need it, and still fails the run
    found, problems = bank.figures(table)
    print("\n".join(f"{name} = {value:.6g}" for name, value in found))
    for problem in dict.fromkeys(problems):
        print(f"delay_bank: {problem}", file=sys.stderr)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
