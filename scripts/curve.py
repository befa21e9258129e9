#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import MeasureError, column, read_table  # noqa: E402


def main(folder):
    tables = {}
    for range_hi, label in ((1, "10 mA"), (0, "2 mA")):
        path = os.path.join(folder, f"typical_range_hi_{range_hi}", "{}.dat")
        room, rising = read_table(path.format("derate_room")), read_table(path.format("derate"))
        tables[label] = {name: room[name] + rising[name] for name in ("temp-sweep", "iled", "otp")}
    print("temp_c  " + "  ".join(f"{label:>14}" for label in tables) + "  otp")
    first = next(iter(tables.values()))
    temps = column(first, "temp-sweep")
    for k, temp in enumerate(temps):
        if abs(temp / 5 - round(temp / 5)) > 1e-6 and k != 0:
            continue
        currents = "  ".join(f"{1e3 * column(t, 'iled')[k]:11.4f} mA" for t in tables.values())
        print(f"{temp:6.1f}  {currents}  {column(first, 'otp')[k]:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (MeasureError, IndexError) as error:
        print(f"curve: {error}", file=sys.stderr)
        sys.exit(1)
