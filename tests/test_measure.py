import cmath
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from tables import write  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")


def run_measure(bench, folder, **env):
    """measure.py BENCH as signoff runs it, on the records in folder."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8") | env
    return subprocess.run([sys.executable, os.path.join(BENCHES, "measure.py"), bench],
                          env=env, capture_output=True, text=True)


def sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + k * step for k in range(count)]


# TABLES

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(str(tmp_path / "none.dat"))


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time iled\n0 1e-3\n1e-6 abc\n")
    with pytest.raises(MeasureError):
        measure.read_table(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time iled\n0 1e-3\n1e-6\n")
    with pytest.raises(MeasureError):
        measure.read_table(str(path))


def test_missing_column_fails(tmp_path):
    table = measure.read_table(write(tmp_path / "t.dat", ["time", "x"], [[0, 1], [1, 2]]))
    with pytest.raises(MeasureError):
        measure.sink(table, 1)


def test_command_fails_without_data(tmp_path):
    result = run_measure("derate", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# SINK AND TEMPCO

def test_sink_error():
    times = sweep(0, 20e-6, 1e-7)
    table = {"time": times, "iled": [9.9e-3] * len(times)}
    figures = measure.sink(table, 1)
    assert figures["i_ma"] == pytest.approx(9.9)
    assert figures["err_pct"] == pytest.approx(1.0)
    assert measure.sink({"time": times, "iled": [1e-3] * len(times)}, 0)["err_pct"] == pytest.approx(50.0)


def test_sink_mean_uses_the_end():
    times = sweep(0, 20e-6, 1e-7)
    current = [20e-3 if t < 10e-6 else 10e-3 for t in times]
    assert measure.sink({"time": times, "iled": current}, 1)["i_ma"] == pytest.approx(10.0)


@pytest.mark.parametrize("cold, hot, worst", [(1.02, 0.99, 2.0), (0.99, 1.03, 3.0)])
def test_tempco_worst_either_end(cold, hot, worst):
    temps = sweep(-40, 80, 0.5)
    current = [1e-2 * (cold + (1 - cold) * (t + 40) / 67) if t <= 27 else 1e-2 * (1 + (hot - 1) * (t - 27) / 53)
               for t in temps]
    figures = measure.tempco({"temp-sweep": temps, "iled": current})
    assert figures["dev_pct"] == pytest.approx(worst, rel=1e-6)


# DERATE AND OTP

def derating(slope=0.015, trip=130.0, glitch=None):
    temps = sweep(27, 150, 0.5)
    current, flag = [], []
    for t in temps:
        level = 1.0 if t < 90 else 1.0 - slope * (t - 90)
        if glitch is not None and abs(t - glitch) < 0.25:
            level += 0.01
        tripped = t >= trip
        current.append(1e-9 if tripped else 1e-2 * level)
        flag.append(1.8 if tripped else 0.0)
    return {"temp-sweep": temps, "iled": current, "otp": flag}


def cut(table, low, high):
    keep = [k for k, t in enumerate(table["temp-sweep"]) if low <= t <= high]
    return {name: [values[k] for k in keep] for name, values in table.items()}


def corner(table, high=150):
    return cut(table, 27, 27), cut(table, 75, high)


def test_derate_known_curve():
    figures = measure.derate(*corner(derating()), 1.8)
    assert figures["onset_c"] == pytest.approx(91.5)
    assert figures["i120_pct"] == pytest.approx(55.0)
    assert figures["rises"] == 0
    assert figures["ioff_ua"] == pytest.approx(1e-3)


def test_derate_counts_a_rise():
    assert measure.derate(*corner(derating(glitch=110.0)), 1.8)["rises"] == 1


def test_derate_output_left_on_after_trip():
    table = derating()
    table["iled"] = [i if level < 0.9 else 3.7e-3 for i, level in zip(table["iled"], table["otp"])]
    assert measure.derate(*corner(table), 1.8)["ioff_ua"] == pytest.approx(3700.0)


def test_derate_rising_current_has_no_onset():
    with pytest.raises(MeasureError):
        measure.derate(*corner(derating(slope=-0.015, trip=200.0)), 1.8)


def test_derate_sample_onset():
    table = derating()
    assert measure.derate_sample(cut(table, 27, 27), cut(table, 75, 110)) == {"onset_c": pytest.approx(91.5)}


def test_derate_sample_onset_scales_with_the_room_current():
    # a room current 3 % lower puts the 98 % level below the knee: the onset moves later
    table, room = derating(), cut(derating(), 27, 27)
    room["iled"] = [0.97 * room["iled"][0]]
    assert measure.derate_sample(room, cut(table, 75, 110))["onset_c"] > 92.0


def test_derate_sample_begun_before_its_sweep_fails():
    table = derating()
    with pytest.raises(MeasureError):
        measure.derate_sample(cut(table, 27, 27), cut(table, 95, 110))
    low = cut(table, 75, 110)
    low["iled"] = [0.5 * i for i in low["iled"]]
    with pytest.raises(MeasureError):
        measure.derate_sample(cut(table, 27, 27), low)


def test_derate_sample_stopped_past_its_onset():
    # the deck's stop ends a sample's sweep once the current is 2.5 % under the room current
    table = derating()
    room = cut(table, 27, 27)
    stopped = cut(table, 75, 110)
    last = next(k for k, i in enumerate(stopped["iled"]) if i < 0.975 * room["iled"][0])
    stopped = {name: values[:last + 1] for name, values in stopped.items()}
    assert stopped["temp-sweep"][-1] < 110.0
    assert measure.derate_sample(room, stopped) == {"onset_c": pytest.approx(91.5)}


def test_derate_sample_stopped_before_its_onset_fails():
    table = derating()
    short = cut(table, 75, 90)
    with pytest.raises(MeasureError):
        measure.derate_sample(cut(table, 27, 27), short)


def test_derate_corner_sweep_may_not_stop_early():
    table = derating()
    with pytest.raises(MeasureError):
        measure.derate(cut(table, 27, 27), cut(table, 75, 120), 1.8)


def test_derate_sample_needs_its_room_point():
    table = derating()
    with pytest.raises(MeasureError):
        measure.derate_sample(cut(table, 27, 30), cut(table, 75, 110))
    with pytest.raises(MeasureError):
        measure.derate_sample(cut(table, 30, 30), cut(table, 75, 110))


def test_command_derate_sample_without_room_record_fails(tmp_path):
    table = cut(derating(), 75, 110)
    write(tmp_path / "derate.dat", ["temp-sweep", "iled", "otp"],
          list(zip(table["temp-sweep"], table["iled"], table["otp"])))
    result = run_measure("derate", tmp_path, SIGNOFF_SEED="3")
    assert result.returncode != 0 and result.stdout == ""


def test_derate_corner_sweep_cut_at_110_fails():
    with pytest.raises(MeasureError):
        measure.derate(*corner(derating(), 110), 1.8)


def test_derate_corner_needs_its_room_point_and_a_start_before_the_onset():
    table = derating()
    with pytest.raises(MeasureError):
        measure.derate(cut(table, 27, 30), cut(table, 75, 150), 1.8)
    with pytest.raises(MeasureError):
        measure.derate(cut(table, 27, 27), cut(table, 95, 150), 1.8)


def test_command_derate_corner(tmp_path):
    room, sweep_ = corner(derating())
    for name, table in (("derate_room.dat", room), ("derate.dat", sweep_)):
        write(tmp_path / name, ["temp-sweep", "iled", "otp"],
              list(zip(table["temp-sweep"], table["iled"], table["otp"])))
    result = run_measure("derate", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 0 and "onset_c = 91.5" in result.stdout


def flag_sweep(temps, edges_at, start):
    level, flag = start, []
    for t in temps:
        if any(abs(t - e) < 1e-9 for e in edges_at):
            level = 1 - level
        flag.append(1.8 * level)
    return {"temp-sweep": temps, "otp": flag}


def test_otp_trip_and_release():
    rising = flag_sweep(sweep(-40, 150, 0.5), [130.0], 0)
    falling = flag_sweep(sweep(150, -40, -0.5), [100.0], 1)
    figures = measure.otp(rising, falling, 1.8)
    assert (figures["trip_c"], figures["release_c"], figures["hyst_c"]) == (130.0, 100.0, 30.0)
    assert (figures["edges_up"], figures["edges_down"]) == (1, 1)


def test_otp_chatter_counts_every_edge():
    rising = flag_sweep(sweep(-40, 150, 0.5), [128.0, 128.5, 130.0], 0)
    falling = flag_sweep(sweep(150, -40, -0.5), [100.0], 1)
    figures = measure.otp(rising, falling, 1.8)
    assert figures["edges_up"] == 3
    assert figures["trip_c"] == 128.0


def test_otp_no_trip_gives_no_trip_figure():
    rising = flag_sweep(sweep(-40, 150, 0.5), [], 0)
    falling = flag_sweep(sweep(150, -40, -0.5), [], 0)
    figures = measure.otp(rising, falling, 1.8)
    assert "trip_c" not in figures and "hyst_c" not in figures
    assert figures["edges_up"] == 0


def test_otp_swapped_sweeps_fail():
    rising = flag_sweep(sweep(-40, 150, 0.5), [130.0], 0)
    falling = flag_sweep(sweep(150, -40, -0.5), [100.0], 1)
    with pytest.raises(MeasureError):
        measure.otp(falling, rising, 1.8)


def test_otp_sweeps_short_of_the_range_fail():
    rising = flag_sweep(sweep(85, 150, 0.5), [130.0], 0)
    falling = flag_sweep(sweep(150, 85, -0.5), [100.0], 1)
    with pytest.raises(MeasureError):
        measure.otp(rising, falling, 1.8)


def test_otp_sample_trip():
    assert measure.otp_sample(flag_sweep(sweep(115, 145, 0.5), [131.5], 0), 1.8) == {"trip_c": 131.5}


def test_otp_sample_takes_the_first_edge():
    figures = measure.otp_sample(flag_sweep(sweep(115, 145, 0.5), [129.0, 129.5, 133.0], 0), 1.8)
    assert figures == {"trip_c": 129.0}


def test_otp_sample_without_trip_has_no_figure():
    assert measure.otp_sample(flag_sweep(sweep(115, 145, 0.5), [], 0), 1.8) == {}


def test_otp_sample_starting_tripped_fails():
    with pytest.raises(MeasureError):
        measure.otp_sample(flag_sweep(sweep(115, 145, 0.5), [120.0], 1), 1.8)


def test_otp_sample_falling_or_short_sweep_fails():
    with pytest.raises(MeasureError):
        measure.otp_sample(flag_sweep(sweep(145, 115, -0.5), [130.0], 0), 1.8)
    with pytest.raises(MeasureError):
        measure.otp_sample(flag_sweep(sweep(120, 145, 0.5), [130.0], 0), 1.8)
    with pytest.raises(MeasureError):
        measure.otp_sample(flag_sweep(sweep(115, 140, 0.5), [130.0], 0), 1.8)


def test_otp_sample_stopped_on_its_trip():
    stopped = flag_sweep(sweep(115, 131.5, 0.5), [131.5], 0)
    assert measure.otp_sample(stopped, 1.8) == {"trip_c": 131.5}


def test_otp_sample_stopped_before_its_trip_fails():
    with pytest.raises(MeasureError):
        measure.otp_sample(flag_sweep(sweep(115, 131.0, 0.5), [131.5], 0), 1.8)


def test_otp_sample_trip_at_the_upper_limit():
    assert measure.otp_sample(flag_sweep(sweep(115, 145, 0.5), [145.0], 0), 1.8) == {"trip_c": 145.0}


def test_command_picks_the_sample_record(tmp_path):
    rows = [[t, 1.8 if t >= 132.0 else 0.0] for t in sweep(115, 145, 0.5)]
    write(tmp_path / "otp_up.dat", ["temp-sweep", "otp"], rows)
    result = run_measure("otp", tmp_path, SIGNOFF_SEED="7")
    assert result.returncode == 0 and result.stdout == "trip_c = 132\n"
    result = run_measure("otp", tmp_path, SIGNOFF_SEED="")
    assert result.returncode != 0 and result.stdout == ""


# LOOPS

FREQS = [10 ** (1 + k / 50) for k in range(351)]


def two_pole(gain, pole):
    return [gain / (1 + 1j * f / pole) ** 2 for f in FREQS]


def tian_readings(drive, source, load):
    """Probe readings of a loop whose driver emf is -a v(y) behind source, into load, at each frequency."""
    rows = []
    for f, a in zip(FREQS, drive):
        zo, zl = source(f), load(f)
        vy = 1 / (1 + a + zo / zl)
        vx = vy - 1
        v = 1 / (1 / zl + (1 + a) / zo)
        through = -v / zl
        rows.append([f, vx.real, vx.imag, vy.real, vy.imag, through.real, through.imag])
    names = ["frequency", "vxre", "vxim", "vyre", "vyim", "ire", "iim"]
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def test_margin_two_equal_poles():
    figures = measure.margin(FREQS, two_pole(10.0, 1e3))
    assert figures["ugf_hz"] == pytest.approx(3e3, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 - 2 * math.degrees(math.atan(3)), abs=0.2)


def test_margin_one_pole():
    gains = [50 / (1 + 1j * f / 1e3) for f in FREQS]
    figures = measure.margin(FREQS, gains)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(50 ** 2 - 1))), abs=0.2)


def test_margin_positive_feedback_fails():
    with pytest.raises(MeasureError):
        measure.margin(FREQS, [-g for g in two_pole(10.0, 1e3)])


def test_margin_without_crossing_fails():
    with pytest.raises(MeasureError):
        measure.margin(FREQS, [0.5] * len(FREQS))


def test_tian_matches_the_loop():
    # emf -a v(y) behind 10 kohm into 1 kohm || 1 nF: T = a zl / (zo + zl)
    drive = [2000 / (1 + 1j * f / 1e3) for f in FREQS]
    source = lambda f: 1e4
    load = lambda f: 1 / (1e-3 + 2j * math.pi * f * 1e-9)
    truth = measure.margin(FREQS, [a * load(f) / (source(f) + load(f)) for f, a in zip(FREQS, drive)])
    figures = measure.tian(tian_readings(drive, source, load))
    assert figures["pm_deg"] == pytest.approx(truth["pm_deg"], abs=0.05)
    assert figures["ugf_hz"] == pytest.approx(truth["ugf_hz"], rel=1e-3)
    assert 20 < truth["pm_deg"] < 80


def test_follower_loop_from_closed_loop():
    gains = two_pole(10.0, 1e3)
    closed = [g / (1 + g) for g in gains]
    table = {"frequency": FREQS, "hre": [c.real for c in closed], "him": [c.imag for c in closed]}
    assert measure.follower_loop(table)["pm_deg"] == pytest.approx(measure.margin(FREQS, gains)["pm_deg"], abs=1e-6)


# TRANSIENTS

def startup(final, tau=2e-6):
    times = sweep(0, 40e-6, 1e-8)
    supply = [min(1.62, 1.62 * t / 1e-6) for t in times]
    current = [0.0 if t < 1e-6 else final * (1 - math.exp(-(t - 1e-6) / tau)) for t in times]
    return {"time": times, "supply": supply, "ip": current}


def test_settle_known_time():
    figures = measure.settle(startup(4e-6), 4e-6, 1.62)
    assert figures["settle_us"] == pytest.approx(0.1 + 2 * math.log(100), abs=0.02)
    assert figures["final_err_pct"] == pytest.approx(0.0, abs=1e-3)


def test_settle_stuck_low_is_not_settled():
    figures = measure.settle(startup(4e-6 / 3), 4e-6, 1.62)
    assert "settle_us" not in figures
    assert figures["final_err_pct"] == pytest.approx(66.67, abs=0.01)


def test_range_steps():
    times = sweep(0, 100e-6, 1e-8)
    current = []
    for t in times:
        if t < 20e-6:
            current.append(2e-3)
        elif t < 60e-6:
            current.append(10e-3 * (1 + 0.2 * math.exp(-(t - 20e-6) / 1e-6)))
        elif t < 60.5e-6:
            current.append(10e-3 - 8.2e-3 * (t - 60e-6) / 0.5e-6)
        else:
            current.append(2e-3 * (1 - 0.1 * math.exp(-(t - 60.5e-6) / 1e-6)))
    figures = measure.range_steps({"time": times, "iled": current})
    assert figures["up_overshoot_pct"] == pytest.approx(20.0, abs=0.01)
    assert figures["up_settle_us"] == pytest.approx(math.log(10), abs=0.02)
    assert figures["down_overshoot_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["down_settle_us"] == pytest.approx(0.5 + math.log(5), abs=0.02)


def test_step_without_crossing_has_no_overshoot():
    times = sweep(0, 40e-6, 1e-8)
    current = [2e-3 if t < 20e-6 else 10e-3 * (1 - math.exp(-(t - 20e-6) / 1e-6)) for t in times]
    figures = measure.overshoot({"time": times, "iled": current}, 10e-3, 20e-6)
    assert figures["overshoot_pct"] == 0.0
    assert figures["settle_us"] == pytest.approx(math.log(50), abs=0.02)


def test_restart_off_then_on():
    times = sweep(0, 60e-6, 1e-8)
    flag = [1.8 if t < 20e-6 else 0.0 for t in times]
    current = [3e-5 if t < 1e-6 else 2e-9 if t < 20e-6 else 9.8e-3 * (1 + 0.1 * math.exp(-(t - 20e-6) / 1e-6))
               for t in times]
    figures = measure.restart({"time": times, "iled": current, "otp": flag}, 1.8, 10e-3)
    assert figures["ioff_ua"] == pytest.approx(2e-3)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["final_err_pct"] == pytest.approx(2.0, abs=0.01)


def test_restart_output_left_on_while_held():
    times = sweep(0, 60e-6, 1e-8)
    flag = [1.8 if t < 20e-6 else 0.0 for t in times]
    figures = measure.restart({"time": times, "iled": [9.8e-3] * len(times), "otp": flag}, 1.8, 10e-3)
    assert figures["ioff_ua"] == pytest.approx(9800.0)


def test_restart_never_released():
    times = sweep(0, 60e-6, 1e-8)
    figures = measure.restart({"time": times, "iled": [1e-9] * len(times), "otp": [1.8] * len(times)}, 1.8, 10e-3)
    assert set(figures) == {"ioff_ua"}


# IREF RECOVERY

def test_iref_recovery_known_answers():
    times = sweep(0, 120e-6, 1e-7)
    reference = {"time": times, "iled": [5e-3] * len(times)}
    late = {"time": times, "iled": [0.0 if t < 25e-6 else 5.25e-3 for t in times]}
    gap = {"time": times, "iled": [5e-3 if t < 40e-6 or t > 60e-6 else 0.0 for t in times]}
    figures = measure.iref_recovery(reference, late, gap)
    assert figures["iref_ma"] == pytest.approx(5.0)
    assert figures["late_err_pct"] == pytest.approx(5.0)
    assert figures["gap_err_pct"] == pytest.approx(0.0)


def test_iref_recovery_latched_off_is_a_full_miss():
    times = sweep(0, 120e-6, 1e-7)
    reference = {"time": times, "iled": [5e-3] * len(times)}
    dark = {"time": times, "iled": [3e-8] * len(times)}
    figures = measure.iref_recovery(reference, dark, reference)
    assert figures["late_err_pct"] == pytest.approx(99.9994, abs=1e-3)
    swapped = measure.iref_recovery(reference, reference, dark)
    assert swapped["gap_err_pct"] == pytest.approx(99.9994, abs=1e-3)
    assert swapped["late_err_pct"] == 0.0


def test_iref_recovery_reads_the_end_only():
    times = sweep(0, 120e-6, 1e-7)
    reference = {"time": times, "iled": [5e-3] * len(times)}
    sagging = {"time": times, "iled": [5e-3 if t < 100e-6 else 2.5e-3 for t in times]}
    assert measure.iref_recovery(reference, sagging, reference)["late_err_pct"] == pytest.approx(50.0)


def test_iref_recovery_without_reference_current_fails():
    times = sweep(0, 120e-6, 1e-7)
    off = {"time": times, "iled": [0.0] * len(times)}
    with pytest.raises(MeasureError):
        measure.iref_recovery(off, off, off)


def test_iref_recovery_command_fails_without_the_gap_run(tmp_path):
    rows = [[k * 1e-6, 5e-3, 0.0] for k in range(121)]
    for name in ("ref", "late"):
        write(tmp_path / f"iref_{name}.dat", ["time", "iled", "otp"], rows)
    result = run_measure("iref_late", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# PROTECTION BENCHES

def transient(current, flag, stop=100e-6, step=1e-7):
    """a record of LED current and flag, each a function of time"""
    times = sweep(0, stop, step)
    return {"time": times, "iled": [current(t) for t in times], "otp": [flag(t) for t in times]}


def test_iref_ramp_error_and_state():
    reference = transient(lambda t: 4e-3, lambda t: 0.0, stop=20e-6)
    ramp = transient(lambda t: 4.2e-3 if t > 50e-6 else 0.0, lambda t: 0.0, stop=140e-6)
    figures = measure.iref_ramp(reference, ramp, 1.8)
    assert figures["err_pct"] == pytest.approx(5.0)
    assert figures["end_ua"] == pytest.approx(4200.0)
    assert figures["tripped"] == 0


def test_iref_ramp_tripped_prints_no_error():
    off = transient(lambda t: 1e-7, lambda t: 1.8, stop=20e-6)
    ramp = transient(lambda t: 2e-3 if t < 80e-6 else 2e-8, lambda t: 1.8 if t >= 80e-6 else 0.0, stop=140e-6)
    figures = measure.iref_ramp(off, ramp, 1.8)
    assert "err_pct" not in figures
    assert figures["end_ua"] == pytest.approx(0.02)
    assert figures["tripped"] == 1


def test_trip_hold_reads_after_the_gap():
    table = transient(lambda t: 5e-3 if 45e-6 < t < 48e-6 else (3e-6 if t > 60e-6 else 0.0), lambda t: 1.8)
    figures = measure.trip_hold(table, 1.8)
    assert figures["hold_ua"] == pytest.approx(3.0)
    assert figures["tripped"] == 1


def test_trip_hold_fails_untripped_before_the_gap():
    table = transient(lambda t: 0.0, lambda t: 1.8 if t > 45e-6 else 0.0)
    with pytest.raises(MeasureError):
        measure.trip_hold(table, 1.8)


def test_trip_hold_released_flag():
    table = transient(lambda t: 4e-3 if t > 60e-6 else 0.0, lambda t: 1.8 if t < 55e-6 else 0.0)
    figures = measure.trip_hold(table, 1.8)
    assert figures["hold_ua"] == pytest.approx(4000.0)
    assert figures["tripped"] == 0


def test_trim_exit_reads_after_trim_mode():
    table = transient(lambda t: 5e-3 if 30e-6 < t < 34e-6 else (2e-6 if t > 40e-6 else 0.0),
                      lambda t: 0.0 if 25e-6 < t < 35e-6 else 1.8, stop=60e-6)
    figures = measure.trip_hold(table, 1.8, gap=(25e-6, 35e-6))
    assert figures["hold_ua"] == pytest.approx(2.0)
    assert figures["tripped"] == 1


def test_powerup_peak_skips_the_first_microsecond_and_takes_the_worst():
    first = transient(lambda t: 1e-3 if t < 0.9e-6 else 2e-6, lambda t: 1.8, stop=50e-6)
    second = transient(lambda t: 7e-6 if 30e-6 < t < 31e-6 else 1e-7, lambda t: 1.8, stop=240e-6)
    for runs in ((first, second), (second, first)):
        figures = measure.powerup_hot(runs, 1.8)
        assert figures["peak_ua"] == pytest.approx(7.0)
        assert figures["tripped"] == 1


def test_powerup_one_run_not_tripped():
    tripped = transient(lambda t: 0.0, lambda t: 1.8, stop=50e-6)
    clear = transient(lambda t: 0.0, lambda t: 0.0, stop=50e-6)
    for runs in ((tripped, clear), (clear, tripped)):
        assert measure.powerup_hot(runs, 1.8)["tripped"] == 0


def test_supply_step_error_and_either_flag():
    ramp = transient(lambda t: 4e-3, lambda t: 0.0, stop=60e-6)
    step = transient(lambda t: 3.6e-3, lambda t: 0.0, stop=60e-6)
    high = transient(lambda t: 0.0, lambda t: 1.8, stop=60e-6)
    assert measure.supply_step(ramp, step, 1.8) == {"err_pct": pytest.approx(10.0), "tripped": 0}
    assert measure.supply_step(ramp, high, 1.8)["tripped"] == 1
    assert measure.supply_step(ramp, high, 1.8)["err_pct"] == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        measure.supply_step(high, ramp, 1.8)


def slow_ramp(current, flag, ok_at=1.5, stop=1.06e-3, step=1e-6, ramp=1e-3, vdd=1.8):
    """the powerup_ramp deck's slow record: VDD rising linearly to vdd over ramp, OK high from ok_at
    volts on, and the LED current and flag as functions of time and supply"""
    times = sweep(0, stop, step)
    supply = [vdd * min(t / ramp, 1.0) for t in times]
    return {"time": times, "vdd": supply, "iled": [current(t, v) for t, v in zip(times, supply)],
            "otp": [flag(t, v) for t, v in zip(times, supply)],
            "ok": [v if v >= ok_at else 0.0 for v in supply]}


def test_powerup_ramp_known_record():
    reference = transient(lambda t: 6e-3, lambda t: 0.0, stop=60e-6)
    # OTP high (at the supply of the moment) from 0.6 ms to 0.65 ms, then the LED at 5.7 mA
    ramp = slow_ramp(lambda t, v: 5.7e-3 if t > 0.7e-3 else 0.0,
                     lambda t, v: v if 0.6e-3 <= t < 0.65e-3 else 0.0, ok_at=1.5)
    figures = measure.powerup_ramp(reference, ramp, 1.8)
    assert figures["err_pct"] == pytest.approx(5.0)
    assert figures["otp_high_us"] == pytest.approx(50.0, abs=1.5)
    assert figures["ok_v"] == pytest.approx(1.5, abs=0.002)
    assert figures["peak_ua"] == pytest.approx(5700.0)
    assert figures["tripped"] == 0


def test_powerup_ramp_ok_edge_not_swapped():
    reference = transient(lambda t: 6e-3, lambda t: 0.0, stop=60e-6)
    early = slow_ramp(lambda t, v: 6e-3, lambda t, v: 0.0, ok_at=1.2)
    late = slow_ramp(lambda t, v: 6e-3, lambda t, v: 0.0, ok_at=1.7)
    assert measure.powerup_ramp(reference, early, 1.8)["ok_v"] == pytest.approx(1.2, abs=0.002)
    assert measure.powerup_ramp(reference, late, 1.8)["ok_v"] == pytest.approx(1.7, abs=0.002)


def test_powerup_ramp_tripped_end_and_dark_reference():
    dark = transient(lambda t: 0.0, lambda t: 1.8, stop=60e-6)
    ramp = slow_ramp(lambda t, v: 0.0, lambda t, v: v if t > 0.9e-3 else 0.0)
    figures = measure.powerup_ramp(dark, ramp, 1.8)
    assert figures["tripped"] == 1
    assert "err_pct" not in figures
    assert figures["otp_high_us"] == pytest.approx(160.0, abs=1.5)


def test_powerup_ramp_without_ok_or_full_supply_fails():
    reference = transient(lambda t: 6e-3, lambda t: 0.0, stop=60e-6)
    with pytest.raises(MeasureError):
        measure.powerup_ramp(reference, slow_ramp(lambda t, v: 6e-3, lambda t, v: 0.0, ok_at=5.0), 1.8)
    with pytest.raises(MeasureError):
        measure.powerup_ramp(reference, slow_ramp(lambda t, v: 6e-3, lambda t, v: 0.0, ramp=4e-3), 1.8)
    no_ok = slow_ramp(lambda t, v: 6e-3, lambda t, v: 0.0)
    del no_ok["ok"]
    with pytest.raises(MeasureError):
        measure.powerup_ramp(reference, no_ok, 1.8)


def test_protection_missing_record_fails(tmp_path):
    for bench in ("iref_ramp", "trip_hold", "powerup_hot", "powerup_slow", "powerup_ramp", "supply_step",
                  "trim_exit"):
        result = run_measure(bench, tmp_path)
        assert result.returncode != 0
        assert result.stdout == ""


def test_protection_missing_flag_column_fails():
    table = {"time": sweep(0, 60e-6, 1e-7), "iled": [1e-3] * 601}
    with pytest.raises(MeasureError):
        measure.supply_step(table, table, 1.8)


# LED PIN STEP

def pin_record(nominal, up_bump, down_bump, dip=0.0, step=5e-9, stop=25e-6):
    """The pin_step deck's record: the pin ramps 1.0 to 3.6 V over 5.0-5.1 us and back over
    15.0-15.1 us, 20 pF on it; the device current carries a bump of up_bump at 5.05 us and of
    down_bump at 15.5 us, and a dip of dip at 15.05 us (all in A, 20 ns wide)."""
    times = sweep(0, stop, step)
    table = {"time": times, "ipin": [], "icap": [], "vpin": []}
    for t in times:
        if t < 5e-6 or t >= 15.1e-6:
            volts, slope = (1.0, 0.0)
        elif t < 5.1e-6:
            volts, slope = (1.0 + 2.6 * (t - 5e-6) / 1e-7, 2.6 / 1e-7)
        elif t < 15e-6:
            volts, slope = (3.6, 0.0)
        else:
            volts, slope = (3.6 - 2.6 * (t - 15e-6) / 1e-7, -2.6 / 1e-7)
        device = (nominal + up_bump * math.exp(-((t - 5.05e-6) / 2e-8) ** 2)
                  + down_bump * math.exp(-((t - 15.5e-6) / 2e-8) ** 2)
                  - dip * math.exp(-((t - 15.05e-6) / 2e-8) ** 2))
        table["vpin"].append(volts)
        table["icap"].append(20e-12 * slope)
        table["ipin"].append(device + 20e-12 * slope)
    return table


def test_pin_step_known_answer():
    figures = measure.pin_step(pin_record(10e-3, 3e-3, 1e-3, dip=4e-3), 10e-3)
    assert figures["up_x"] == pytest.approx(1.3, abs=2e-3)
    assert figures["down_x"] == pytest.approx(1.1, abs=2e-3)
    assert figures["peak_x"] == pytest.approx(1.3, abs=2e-3)
    assert figures["low_x"] == pytest.approx(0.6, abs=2e-3)


def test_pin_step_load_current_is_taken_out():
    # 0.52 mA of pin capacitor current on each edge; counted in, or with its sign swapped, the
    # flat 2 mA device would read 1.26 on the rising step
    figures = measure.pin_step(pin_record(2e-3, 0.0, 0.0), 2e-3)
    assert figures["up_x"] == pytest.approx(1.0, abs=1e-3)
    assert figures["low_x"] == pytest.approx(1.0, abs=1e-3)


def test_pin_step_ratio_to_the_set_current():
    assert measure.pin_step(pin_record(2e-3, 0.4e-3, 0.0), 2e-3)["peak_x"] == pytest.approx(1.2, abs=2e-3)
    with pytest.raises(MeasureError):
        measure.pin_step(pin_record(2e-3, 0.4e-3, 0.0), 10e-3)


@pytest.mark.parametrize("up, down, worst", [(1e-3, 4e-3, 1.4), (4e-3, 1e-3, 1.4)])
def test_pin_step_takes_the_larger_step_either_way(up, down, worst):
    figures = measure.pin_step(pin_record(10e-3, up, down), 10e-3)
    assert figures["peak_x"] == pytest.approx(worst, abs=2e-3)
    assert figures["up_x"] == pytest.approx(1 + up / 10e-3, abs=2e-3)
    assert figures["down_x"] == pytest.approx(1 + down / 10e-3, abs=2e-3)


def test_pin_step_without_the_pin_stepping_fails():
    table = pin_record(10e-3, 0.0, 0.0)
    table["vpin"] = [1.0] * len(table["time"])
    with pytest.raises(MeasureError):
        measure.pin_step(table, 10e-3)


def test_pin_step_edges_swapped_fail():
    table = pin_record(10e-3, 0.0, 0.0)
    table["vpin"] = [4.6 - v for v in table["vpin"]]
    with pytest.raises(MeasureError):
        measure.pin_step(table, 10e-3)


def test_pin_step_output_off_fails():
    table = pin_record(10e-3, 0.0, 0.0)
    table["ipin"] = [i - 10e-3 for i in table["ipin"]]
    with pytest.raises(MeasureError):
        measure.pin_step(table, 10e-3)


def test_pin_step_short_record_fails():
    with pytest.raises(MeasureError):
        measure.pin_step(pin_record(10e-3, 0.0, 0.0, stop=16e-6), 10e-3)


def test_pin_step_command(tmp_path):
    table = pin_record(2e-3, 0.2e-3, 0.5e-3, step=1e-8)
    names = ["time", "ipin", "icap", "vpin"]
    write(tmp_path / "pin_step.dat", names, zip(*(table[name] for name in names)))
    result = run_measure("pin_step", tmp_path, SIGNOFF_RANGE_HI="0")
    assert result.returncode == 0
    assert "peak_x = 1.25" in result.stdout


def test_pin_step_command_garbled_or_missing_fails(tmp_path):
    result = run_measure("pin_step", tmp_path, SIGNOFF_RANGE_HI="1")
    assert result.returncode != 0 and result.stdout == ""
    (tmp_path / "pin_step.dat").write_text("time ipin icap vpin\n0 1e-2 0 1.0\n1e-9 x 0 1.0\n")
    result = run_measure("pin_step", tmp_path, SIGNOFF_RANGE_HI="1")
    assert result.returncode != 0 and result.stdout == ""
