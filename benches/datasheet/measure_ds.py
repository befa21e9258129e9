#!/usr/bin/env python3

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import MeasureError, column, mean_between, read_table  # noqa: E402  (benches/measure.py)

BAND = 0.02                                    # settled: within 2 % of the final current
STEPS = (("up", 10e-6, 40e-6), ("down", 40e-6, 70e-6))   # the LED supply edges of ledstep.sp


def settle_time(times, values, start, final, stop=math.inf):
    """Time from `start` until values enter and stay within BAND of `final`, before `stop`."""
    inside = [k for k, t in enumerate(times) if start <= t < stop]
    if not inside:
        raise MeasureError("no samples after the event")
    out = [k for k in inside if abs(values[k] - final) > BAND * abs(final)]
    if not out:
        return 0.0
    if out[-1] == inside[-1]:
        raise MeasureError(f"not settled within {100 * BAND:g} % by {times[out[-1]]:g} s")
    return times[out[-1] + 1] - start


def step(times, values, start, stop, window=5e-6):
    """Response to an edge at `start`: the largest departure, signed, in %, from the value settled
    over the last `window` before `stop`, and the settling time to within BAND, in us."""
    final = mean_between(times, values, stop - window, stop)
    if final <= 0:
        raise MeasureError("no current after the edge")
    peak = max((v - final for t, v in zip(times, values) if start <= t < stop), key=abs)
    return {"peak_pct": 100.0 * peak / final,
            "settle_us": 1e6 * settle_time(times, values, start, final, stop)}


def ledstep(table):
    """Both edges of ledstep.sp, for the LED current and for the LED pin's own (sink) current."""
    times = column(table, "time")
    figures = {}
    for name, start, stop in STEPS:
        for key, value in step(times, column(table, "iled"), start, stop).items():
            figures[f"{name}_{key}"] = value
        figures[f"{name}_sink_peak_pct"] = step(times, column(table, "isink"), start, stop)["peak_pct"]
    return figures


def arrival(times, values):
    """First time a rising input reaches 90 % of its final value."""
    final = values[-1]
    if final <= 0:
        raise MeasureError("input not present at the end")
    return next(t for t, v in zip(times, values) if v >= 0.9 * final)


def powerup(table, window=10e-6):
    """Time from the later of VDD and IREF reaching 90 % until the LED current stays within BAND of
    its final value, the largest excess over that value anywhere in the run, and the OTP flag: its
    highest level, its rising edges through half the final VDD and the time it spends above that."""
    times, current, supply, flag = (column(table, name) for name in ("time", "iled", "vdd", "otp"))
    last = max(arrival(times, supply), arrival(times, column(table, "iref")))
    final = mean_between(times, current, times[-1] - window, times[-1])
    if final <= 0:
        raise MeasureError("no LED current at the end")
    high = [level > 0.5 * supply[-1] for level in flag]
    return {"final_ma": 1e3 * final,
            "on_us": 1e6 * settle_time(times, current, last, final),
            "overshoot_pct": 100.0 * max(0.0, max(current) - final) / final,
            "otp_max_v": max(flag),
            "otp_edges": sum(1 for k in range(1, len(high)) if high[k] and not high[k - 1]),
            "otp_high_us": 1e6 * sum(times[k + 1] - times[k] for k in range(len(high) - 1) if high[k])}


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: measure_ds.py ledstep|powerup")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if argv[1] == "ledstep":
        figures = ledstep(read_table(os.path.join(folder, "ledstep.dat")))
    elif argv[1] == "powerup":
        figures = {}
        for case in "abc":
            for key, value in powerup(read_table(os.path.join(folder, f"powerup_{case}.dat"))).items():
                figures[f"{case}_{key}"] = value
    else:
        raise MeasureError(f"unknown bench {argv[1]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure_ds: {error}", file=sys.stderr)
        sys.exit(1)
