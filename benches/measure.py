#!/usr/bin/env python3

import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        for name, value in zip(names, values):
            if math.isnan(value):
                raise MeasureError(f"{path}:{number}: nan in {name}")
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing")
    return table[name]


def value_at(xs, ys, x0):
    """Linear interpolation of ys at x0 inside the swept range."""
    for k in range(len(xs) - 1):
        low, high = sorted((xs[k], xs[k + 1]))
        if low <= x0 <= high:
            if xs[k + 1] == xs[k]:
                return ys[k]
            share = (x0 - xs[k]) / (xs[k + 1] - xs[k])
            return ys[k] + share * (ys[k + 1] - ys[k])
    raise MeasureError(f"{x0} outside the sweep")


def mean_between(times, values, start, stop):
    """Time-weighted mean of values over [start, stop]."""
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"window {start:g}-{stop:g} s outside the transient")
    area = 0.0
    for k in range(len(times) - 1):
        t0, t1 = max(times[k], start), min(times[k + 1], stop)
        if t1 <= t0:
            continue
        slope = (values[k + 1] - values[k]) / (times[k + 1] - times[k])
        v0 = values[k] + slope * (t0 - times[k])
        v1 = values[k] + slope * (t1 - times[k])
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def tail_mean(times, values, window):
    """Mean over the last `window` seconds of a transient, weighted by the time steps."""
    start = times[-1] - window
    if start < times[0]:
        raise MeasureError("transient shorter than the window")
    area = 0.0
    for k in range(len(times) - 1):
        if times[k + 1] <= start:
            continue
        t0 = max(times[k], start)
        area += 0.5 * (values[k] + values[k + 1]) * (times[k + 1] - t0)
    return area / window


# FIGURES

def sink(table, range_hi):
    """LED current at the end of a settling transient against its nominal value."""
    nominal = 10.0 if range_hi else 2.0
    current = 1e3 * tail_mean(column(table, "time"), column(table, "iled"), 2e-6)
    return {"i_ma": current, "err_pct": 100.0 * abs(current - nominal) / nominal}


def tempco(table):
    temps, current = column(table, "temp-sweep"), column(table, "iled")
    room = value_at(temps, current, 27.0)
    if room <= 0:
        raise MeasureError("no sink current at 27 C")
    return {"i27_ma": 1e3 * room,
            "dev_pct": 100.0 * max(abs(i - room) for i in current) / room}


def onset_index(current, room):
    """First point of a sweep below 98 % of the room current (27 C): the derating onset."""
    if room <= 0:
        raise MeasureError("no sink current at 27 C")
    onset = next((k for k, i in enumerate(current) if i < 0.98 * room), None)
    if onset is None:
        raise MeasureError("no derating onset")
    return onset


def room_onset(room_table, table, high, stops=False):
    """Room current and onset index from the current at 27 C alone and a rising sweep from 75 C to
    `high`, which must start above the onset level (98 % of the room current). With stops, the
    sweep may end before `high` once it is past its onset."""
    room_temps, room_current = column(room_table, "temp-sweep"), column(room_table, "iled")
    temps, current = column(table, "temp-sweep"), column(table, "iled")
    if len(room_temps) != 1 or abs(room_temps[0] - 27.0) > 1e-6:
        raise MeasureError("derate needs its room current at 27 C alone")
    if (len(temps) < 2 or temps[1] <= temps[0] or temps[0] > 75.0
            or (temps[-1] < high and not stops)):
        raise MeasureError(f"derate needs a rising sweep from 75 C to {high:g} C")
    onset = onset_index(current, room_current[0])    # a stopped sweep with no onset fails here
    if onset == 0:
        raise MeasureError(f"derating already begun at {temps[0]:g} C")
    return room_current[0], onset


def derate(room_table, table, vdd):
    """Onset, I(120) share, rises after the onset and current left on while tripped, from the
    current at 27 C and a rising sweep over 75-150 C."""
    room, onset = room_onset(room_table, table, 150.0)
    temps, current = column(table, "temp-sweep"), column(table, "iled")
    flag = column(table, "otp")
    rises = sum(1 for k in range(onset, len(current) - 1)
                if current[k + 1] - current[k] > 1e-3 * room)
    figures = {"onset_c": temps[onset],
               "i120_pct": 100.0 * value_at(temps, current, 120.0) / room,
               "rises": rises}
    tripped = [i for i, level in zip(current, flag) if level > 0.5 * vdd]
    if tripped:
        figures["ioff_ua"] = 1e6 * max(tripped)
    return figures


def derate_sample(room_table, table):
    """Onset of a mismatch sample: the current at 27 C, then a rising sweep from 75 C that ends at
    110 C or once past the onset."""
    _, onset = room_onset(room_table, table, 110.0, stops=True)
    return {"onset_c": column(table, "temp-sweep")[onset]}


def edges(levels, vdd):
    states = [level > 0.5 * vdd for level in levels]
    return [k for k in range(1, len(states)) if states[k] != states[k - 1]]


def otp(rising, falling, vdd):
    """Trip, release, hysteresis and edge counts of the corner sweeps, -40 to 150 C and back."""
    up_temps, up_flag = column(rising, "temp-sweep"), column(rising, "otp")
    down_temps, down_flag = column(falling, "temp-sweep"), column(falling, "otp")
    if up_temps[1] <= up_temps[0] or down_temps[1] >= down_temps[0]:
        raise MeasureError("otp needs a rising then a falling sweep")
    if min(up_temps[0], down_temps[-1]) > -40.0 or max(up_temps[-1], down_temps[0]) < 150.0:
        raise MeasureError("otp sweeps must span -40 C to 150 C")
    up, down = edges(up_flag, vdd), edges(down_flag, vdd)
    figures = {"edges_up": len(up), "edges_down": len(down)}
    trip = next((k for k in up if up_flag[k] > 0.5 * vdd), None)
    release = next((k for k in down if down_flag[k] < 0.5 * vdd), None)
    if trip is not None:
        figures["trip_c"] = up_temps[trip]
    if release is not None:
        figures["release_c"] = down_temps[release]
    if trip is not None and release is not None:
        figures["hyst_c"] = up_temps[trip] - down_temps[release]
    return figures


def first_trip(rising, vdd, window, stops=False):
    """First temperature of a rising sweep where the flag is high; the sweep must start released
    and span the window. With stops, it may instead end on its first tripped point (a deck's
    stop). No trip inside the sweep gives None."""
    temps, flag = column(rising, "temp-sweep"), column(rising, "otp")
    if len(temps) < 2 or temps[1] <= temps[0] or temps[0] > window[0]:
        raise MeasureError(f"a trip needs a rising sweep over {window[0]:g}-{window[1]:g} C")
    if flag[0] > 0.5 * vdd:
        raise MeasureError(f"already tripped at {temps[0]:g} C")
    trip = next((k for k, level in enumerate(flag) if level > 0.5 * vdd), None)
    if temps[-1] < window[1] and not (stops and trip == len(temps) - 1):
        raise MeasureError(f"a trip needs a rising sweep over {window[0]:g}-{window[1]:g} C, "
                           "or one that ends on its trip")
    return None if trip is None else temps[trip]


def otp_sample(rising, vdd):
    """Trip of a mismatch sample: its sweep rises from 115 C to 145 C and must start untripped."""
    trip = first_trip(rising, vdd, (115.0, 145.0), stops=True)
    return {} if trip is None else {"trip_c": trip}


def margin(freqs, gains):
    """Unity-gain frequency and phase margin of a loop gain T (closed loop T/(1+T))."""
    if abs(gains[0]) <= 1.0:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    if abs(cmath.phase(gains[0])) > math.pi / 2:
        raise MeasureError("positive feedback at the lowest frequency")
    phase = 0.0
    previous = cmath.phase(gains[0])
    for k in range(1, len(gains)):
        step = cmath.phase(gains[k]) - previous
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phase += step
        previous = cmath.phase(gains[k])
        if abs(gains[k]) <= 1.0:
            low, high = math.log(abs(gains[k - 1])), math.log(abs(gains[k]))
            share = low / (low - high) if low != high else 1.0
            ugf = math.exp(math.log(freqs[k - 1]) + share * (math.log(freqs[k]) - math.log(freqs[k - 1])))
            start = math.degrees(cmath.phase(gains[0]))
            return {"ugf_hz": ugf, "pm_deg": 180.0 + start + math.degrees(phase - step * (1 - share))}
    raise MeasureError("loop gain never falls to 1")


def tian(table):
    """Margins of the loop gain from a Tian probe (tian_gains)."""
    return margin(column(table, "frequency"), tian_gains(table))


def tian_gains(table):
    """Loop gain from a Tian probe: a series source (+ at the load side y) and a current into the driver side x.

    The voltage run gives v(x) and v(y); the current run gives i through the series source, from y to x.
    """
    gains = []
    names = ("vxre", "vxim", "vyre", "vyim", "ire", "iim")
    for vxre, vxim, vyre, vyim, ire, iim in zip(*(column(table, name) for name in names)):
        through = complex(ire, iim)
        if complex(vyre, vyim) == 0 or through == 0:
            raise MeasureError("probe reading of zero")
        voltage = -complex(vxre, vxim) / complex(vyre, vyim)
        current = (1 + through) / -through
        gains.append((voltage * current - 1) / (voltage + current + 2))
    return gains


def follower_loop(table):
    """Loop gain of a unity-feedback follower from its closed-loop response H = T/(1+T)."""
    gains = []
    for re, im in zip(column(table, "hre"), column(table, "him")):
        closed = complex(re, im)
        if closed == 1:
            raise MeasureError("closed-loop gain exactly 1")
        gains.append(closed / (1 - closed))
    return margin(column(table, "frequency"), gains)


def settle(table, reference, vdd):
    """Time from the supply at 90 % until the PTAT current stays within 1 % of the reference run's value."""
    times, supply, current = column(table, "time"), column(table, "supply"), column(table, "ip")
    if reference <= 0:
        raise MeasureError("reference current not positive")
    ramp = next((t for t, v in zip(times, supply) if v >= 0.9 * vdd), None)
    if ramp is None:
        raise MeasureError("supply never reaches 90 %")
    figures = {"final_err_pct": 100.0 * abs(current[-1] - reference) / reference}
    if figures["final_err_pct"] <= 1.0:
        last = max((k for k, i in enumerate(current) if abs(i - reference) > 0.01 * reference), default=-1)
        settled = times[last + 1] if last >= 0 else times[0]
        figures["settle_us"] = 1e6 * max(0.0, settled - ramp)
    return figures


def overshoot(table, nominal, after, before=math.inf):
    """Excursion past the nominal value after a step at `after`, in the step's direction, and settling to 2 %."""
    times, current = column(table, "time"), column(table, "iled")
    prior = [i for t, i in zip(times, current) if t < after]
    window = [(t, i) for t, i in zip(times, current) if after <= t < before]
    if not prior or len(window) < 2:
        raise MeasureError("no samples around the event")
    sign = 1.0 if prior[-1] < nominal else -1.0
    beyond = [sign * (i - nominal) for _, i in window]
    crossed = next((k for k, excess in enumerate(beyond) if excess >= 0), None)
    peak = max(beyond[crossed:]) if crossed is not None else 0.0
    figures = {"overshoot_pct": 100.0 * peak / nominal}
    if abs(window[-1][1] - nominal) <= 0.02 * nominal:
        outside = [t for t, i in window if abs(i - nominal) > 0.02 * nominal]
        figures["settle_us"] = 1e6 * ((outside[-1] if outside else after) - after)
    return figures


def restart(table, vdd, nominal, settled=10e-6):
    """Current while held tripped (from `settled` on), then the recovery after the flag falls."""
    times, current, flag = column(table, "time"), column(table, "iled"), column(table, "otp")
    figures = {}
    if flag[0] > 0.5 * vdd:
        release = next((k for k, level in enumerate(flag) if level < 0.5 * vdd), len(flag))
        held = [i for t, i in zip(times[:release], current[:release]) if t >= settled]
        if held:
            figures["ioff_ua"] = 1e6 * max(held)
        if release < len(flag):
            final = tail_mean(times, current, 5e-6)
            figures.update(overshoot(table, final, times[release]))
            figures["final_err_pct"] = 100.0 * abs(final - nominal) / nominal
    return figures


def range_steps(table):
    """RANGE up at 20 us (2 mA to 10 mA) and down at 60 us; for the fall, overshoot is the dip below 2 mA."""
    figures = {}
    for name, nominal, after, before in (("up", 10e-3, 20e-6, 60e-6), ("down", 2e-3, 60e-6, math.inf)):
        for key, value in overshoot(table, nominal, after, before).items():
            figures[f"{name}_{key}"] = value
    return figures


def settled(table, window=10e-6):
    return tail_mean(column(table, "time"), column(table, "iled"), window)


def iref_recovery(reference, late, gap, window=10e-6):
    """Settled LED current after a late and after an interrupted IREF, against IREF present throughout."""
    base = settled(reference, window)
    if base <= 0:
        raise MeasureError("no LED current with IREF present")
    return {"iref_ma": 1e3 * base,
            "late_err_pct": 100.0 * abs(settled(late, window) - base) / base,
            "gap_err_pct": 100.0 * abs(settled(gap, window) - base) / base}


def tripped_at_end(table, vdd):
    """1 if the flag is high at the end of a transient, else 0."""
    return 1 if column(table, "otp")[-1] > 0.5 * vdd else 0


def iref_ramp(reference, ramp, vdd):
    """LED current and flag after IREF has ramped up, against IREF present from the start. The error
    is printed only where the reference conducts (below the trip)."""
    base = settled(reference)
    times, current = column(ramp, "time"), column(ramp, "iled")
    last = [i for t, i in zip(times, current) if t >= times[-1] - 10e-6]
    figures = {"end_ua": 1e6 * max(last), "tripped": tripped_at_end(ramp, vdd)}
    if base > 1e-6:
        figures["err_pct"] = 100.0 * abs(settled(ramp) - base) / base
    return figures


def trip_hold(table, vdd, gap=(40e-6, 50e-6)):
    """LED current and flag after a gap (IREF absent, or trim mode) taken while tripped; the run must
    be tripped when the gap begins, or it tests nothing."""
    times, current, flag = column(table, "time"), column(table, "iled"), column(table, "otp")
    before = [level for t, level in zip(times, flag) if t < gap[0]]
    if not before or before[-1] < 0.5 * vdd:
        raise MeasureError("not tripped when the gap begins")
    after = [i for t, i in zip(times, current) if t >= gap[1]]
    if len(after) < 2:
        raise MeasureError("no samples after the gap")
    return {"hold_ua": 1e6 * max(after), "tripped": tripped_at_end(table, vdd)}


def powerup_hot(runs, vdd, skip=1e-6):
    """Largest LED current of any power-up after its first microsecond (the pin capacitor's charge),
    and 1 if every run ends tripped."""
    peaks = []
    for table in runs:
        peaks.append(max(i for t, i in zip(column(table, "time"), column(table, "iled")) if t > skip))
    return {"peak_ua": 1e6 * max(peaks), "tripped": min(tripped_at_end(table, vdd) for table in runs)}


def supply_step(ramp, step, vdd):
    """LED current after a supply step against a 10 us ramp, and 1 if either run ends tripped."""
    base = settled(ramp, 5e-6)
    if base <= 0:
        raise MeasureError("no LED current after the ramp")
    return {"err_pct": 100.0 * abs(settled(step, 5e-6) - base) / base,
            "tripped": max(tripped_at_end(ramp, vdd), tripped_at_end(step, vdd))}


def powerup_ramp(reference, ramp, vdd, skip=1e-6):
    """A slow VDD ramp against a 10 us one: the LED current at the end as an error against the
    reference (printed only where the reference conducts), the largest LED current after the first
    microsecond, the time OTP spends high (against half the supply of the moment), the supply at
    which OK first rises, and 1 if the slow ramp ends tripped."""
    times = column(ramp, "time")
    supply, flag, ok = column(ramp, "vdd"), column(ramp, "otp"), column(ramp, "ok")
    if supply[-1] < 0.9 * vdd:
        raise MeasureError("the ramp did not reach the supply")
    high = 0.0
    for k in range(1, len(times)):
        if times[k] > skip and flag[k - 1] > 0.5 * supply[k - 1] and supply[k - 1] > 0.5:
            high += times[k] - times[k - 1]
    rise = [v for t, v, o in zip(times, supply, ok) if t > skip and v > 0.5 and o > 0.5 * v]
    if not rise:
        raise MeasureError("OK never rose")
    figures = powerup_hot([ramp], vdd, skip)
    figures.update({"otp_high_us": 1e6 * high, "ok_v": rise[0]})
    base = settled(reference)
    if base > 1e-6:
        figures["err_pct"] = 100.0 * abs(settled(ramp) - base) / base
    return figures


PIN_STEPS = (5e-6, 15e-6)    # pin_step.sp: LED supply up at 5 us, down at 15 us


def pin_step(table, nominal, steps=PIN_STEPS, window=2e-6):
    """Output device current (pin current less the 20 pF load's) after the LED supply steps up and
    back down: the largest current after each step as a ratio to the set current, the larger of the
    two, and the lowest. The device must carry the set current within 10 % before the first step,
    and the pin must rise at least 2 V and fall back, or the run tests nothing."""
    times, pin = column(table, "time"), column(table, "vpin")
    device = [i - c for i, c in zip(column(table, "ipin"), column(table, "icap"))]
    up, down = steps
    if times[-1] < down + (down - up):
        raise MeasureError("transient shorter than the falling step's window")
    low, high = (mean_between(times, pin, edge - window, edge) for edge in steps)
    if high - low < 2.0 or high - mean_between(times, pin, times[-1] - window, times[-1]) < 2.0:
        raise MeasureError("the LED pin does not step up and back down")
    before = mean_between(times, device, up - window, up)
    if abs(before - nominal) > 0.1 * nominal:
        raise MeasureError(f"device at {1e3 * before:.3g} mA before the step")
    rising = [i for t, i in zip(times, device) if up <= t < down]
    falling = [i for t, i in zip(times, device) if t >= down]
    figures = {"up_x": max(rising) / nominal, "down_x": max(falling) / nominal,
               "low_x": min(rising + falling) / nominal}
    figures["peak_x"] = max(figures["up_x"], figures["down_x"])
    return figures


# COMMAND LINE

def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: measure.py BENCH")
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    path = lambda name: os.path.join(folder, name)
    # a mismatch sample (the decks sweep less there: see otp.sp and derate.sp)
    sample = os.environ.get("SIGNOFF_SEED", "") != ""
    if vdd != vdd and bench in ("derate", "otp", "startup", "restart", "iref_ramp", "trip_hold",
                                "powerup_hot", "powerup_slow", "powerup_ramp", "supply_step", "trim_exit"):
        raise MeasureError("SIGNOFF_VDD not set")
    if bench == "sink":
        figures = sink(read_table(path("sink.dat")), int(float(os.environ["SIGNOFF_RANGE_HI"])))
    elif bench == "tempco":
        figures = tempco(read_table(path("tempco.dat")))
    elif bench == "derate" and sample:
        figures = derate_sample(read_table(path("derate_room.dat")), read_table(path("derate.dat")))
    elif bench == "derate":
        figures = derate(read_table(path("derate_room.dat")), read_table(path("derate.dat")), vdd)
    elif bench == "otp" and sample:
        figures = otp_sample(read_table(path("otp_up.dat")), vdd)
    elif bench == "otp":
        figures = otp(read_table(path("otp_up.dat")), read_table(path("otp_down.dat")), vdd)
    elif bench == "loop":
        figures = tian(read_table(path("loop.dat")))
    elif bench == "startup":
        reference = read_table(path("startup_ref.dat"))
        figures = settle(read_table(path("startup.dat")), column(reference, "ip")[0], vdd)
    elif bench == "derate_loop":
        figures = {}
        for name in ("buffer", "follower"):
            for key, value in follower_loop(read_table(path(f"derate_loop_{name}.dat"))).items():
                figures[f"{name}_{key}"] = value
    elif bench == "restart":
        nominal = 10e-3 if int(float(os.environ["SIGNOFF_RANGE_HI"])) else 2e-3
        figures = restart(read_table(path("restart.dat")), vdd, nominal)
    elif bench == "iref_late":
        figures = iref_recovery(*(read_table(path(f"iref_{name}.dat")) for name in ("ref", "late", "gap")))
    elif bench == "iref_ramp":
        figures = iref_ramp(read_table(path("iref_ramp_ref.dat")), read_table(path("iref_ramp.dat")), vdd)
    elif bench == "trip_hold":
        figures = trip_hold(read_table(path("trip_hold.dat")), vdd)
    elif bench == "trim_exit":
        figures = trip_hold(read_table(path("trim_exit.dat")), vdd, gap=(25e-6, 35e-6))
    elif bench == "powerup_hot":
        figures = powerup_hot([read_table(path("powerup_fast.dat"))], vdd)
    elif bench == "powerup_slow":
        figures = powerup_hot([read_table(path("powerup_slow.dat"))], vdd)
    elif bench == "powerup_ramp":
        figures = powerup_ramp(read_table(path("powerup_ref.dat")), read_table(path("powerup_ramp.dat")), vdd)
    elif bench == "supply_step":
        figures = supply_step(read_table(path("supply_ramp.dat")), read_table(path("supply_step.dat")), vdd)
    elif bench == "pin_step":
        nominal = 10e-3 if int(float(os.environ["SIGNOFF_RANGE_HI"])) else 2e-3
        figures = pin_step(read_table(path("pin_step.dat")), nominal)
    elif bench == "range":
        figures = range_steps(read_table(path("range.dat")))
    else:
        raise MeasureError(f"unknown bench {bench}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, KeyError) as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
