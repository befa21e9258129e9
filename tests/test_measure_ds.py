import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from tables import write  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "datasheet"))
import measure_ds  # noqa: E402
from measure_ds import MeasureError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "datasheet", "measure_ds.py")


def run(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, bench], env=env, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# KNOWN SIGNALS

TAU = 100e-9


def ledstep_rows(up=0.2, down=-0.4, sink_share=0.5, tail=True):
    """10 mA with a departure of `up` (share) over the 100 ns edge from 10 us and `down` from 40 us,
    each decaying with TAU after its edge; the sink current carries sink_share of it. Without tail
    the second departure stays."""
    def jump(t, start, size, decays=True):
        if t < start:
            return 0.0
        if t < start + 100e-9:
            return size * (t - start) / 100e-9
        return size * (math.exp(-(t - start - 100e-9) / TAU) if decays else 1.0)

    rows = []
    for k in range(7001):
        t = k * 10e-9
        share = jump(t, 10e-6, up) + jump(t, 40e-6, down, tail)
        rows.append([t, 10e-3 * (1 + share), 10e-3 * (1 + sink_share * share)])
    return rows


def powerup_rows(iref_at=0.0, kick=0.3, on_at=18e-6):
    """VDD ramped 0 to 1.8 V over 5-15 us, IREF stepped in over 1 us at iref_at (0: present),
    the LED current jumping to (1 + kick) x 10 mA at on_at and decaying with 200 ns, and OTP
    high over 16-16.5 us and 17-17.2 us."""
    rows = []
    for k in range(8001):
        t = k * 10e-9
        vdd = 1.8 * min(1.0, max(0.0, (t - 5e-6) / 10e-6))
        iref = 10e-6 if iref_at == 0 else 10e-6 * min(1.0, max(0.0, (t - iref_at) / 1e-6))
        iled = 0.0 if t < on_at else 10e-3 * (1 + kick * math.exp(-(t - on_at) / 200e-9))
        otp = vdd if 16e-6 <= t < 16.5e-6 or 17e-6 <= t < 17.2e-6 else 0.0
        rows.append([t, vdd, iref, iled, otp])
    return rows


POWERUP = ["time", "vdd", "iref", "iled", "otp"]
LEDSTEP = ["time", "iled", "isink"]


def test_mean_of_a_ramp():
    times = [0.0, 1.0, 2.0, 4.0]
    assert measure_ds.mean_between(times, [0.0, 1.0, 2.0, 4.0], 1.0, 4.0) == pytest.approx(2.5)
    assert measure_ds.mean_between(times, [0.0, 1.0, 2.0, 4.0], 0.5, 1.5) == pytest.approx(1.0)


def test_ledstep_known_answer(tmp_path):
    table = measure_ds.read_table(write(tmp_path / "ledstep.dat", LEDSTEP, ledstep_rows()))
    found = measure_ds.ledstep(table)
    # up: +20 % settling to 2 % at the edge's end + TAU ln 10; down: -40 %, + TAU ln 20 (10 ns grid)
    assert found["up_peak_pct"] == pytest.approx(20.0, rel=1e-3)
    assert found["down_peak_pct"] == pytest.approx(-40.0, rel=1e-3)
    assert found["up_sink_peak_pct"] == pytest.approx(10.0, rel=1e-3)
    assert found["down_sink_peak_pct"] == pytest.approx(-20.0, rel=1e-3)
    assert found["up_settle_us"] == pytest.approx(0.1 + 1e6 * TAU * math.log(10), abs=0.011)
    assert found["down_settle_us"] == pytest.approx(0.1 + 1e6 * TAU * math.log(20), abs=0.011)


def test_ledstep_sign_follows_the_signal(tmp_path):
    table = measure_ds.read_table(write(tmp_path / "ledstep.dat", LEDSTEP, ledstep_rows(up=-0.1, down=0.3)))
    found = measure_ds.ledstep(table)
    assert found["up_peak_pct"] == pytest.approx(-10.0, rel=1e-3)
    assert found["down_peak_pct"] == pytest.approx(30.0, rel=1e-3)


def test_ledstep_unsettled_fails(tmp_path):
    # the down edge's departure never decays: the current has not settled at the end
    table = measure_ds.read_table(write(tmp_path / "ledstep.dat", LEDSTEP, ledstep_rows(tail=False)))
    with pytest.raises(MeasureError):
        measure_ds.settle_time(table["time"], table["iled"], 40e-6, 10e-3)


def test_powerup_known_answer(tmp_path):
    table = measure_ds.read_table(write(tmp_path / "p.dat", POWERUP, powerup_rows()))
    found = measure_ds.powerup(table)
    # VDD reaches 90 % at 14 us; the current settles to 2 % at 18 us + 200 ns ln 15
    assert found["final_ma"] == pytest.approx(10.0, rel=1e-6)
    assert found["on_us"] == pytest.approx(18.0 + 0.2 * math.log(15) - 14.0, abs=0.011)
    assert found["overshoot_pct"] == pytest.approx(30.0, rel=1e-3)
    assert found["otp_max_v"] == pytest.approx(1.8)
    assert found["otp_edges"] == 2
    assert found["otp_high_us"] == pytest.approx(0.7, abs=0.011)


def test_powerup_counts_from_the_later_input(tmp_path):
    # IREF in over 30-31 us reaches 90 % at 30.9 us, after VDD; the current settles at 33.54 us
    table = measure_ds.read_table(write(tmp_path / "p.dat", POWERUP, powerup_rows(iref_at=30e-6, on_at=33e-6)))
    found = measure_ds.powerup(table)
    assert found["on_us"] == pytest.approx(33.0 + 0.2 * math.log(15) - 30.9, abs=0.011)


def test_powerup_without_current_fails(tmp_path):
    table = measure_ds.read_table(write(tmp_path / "p.dat", POWERUP, powerup_rows(on_at=1.0)))
    with pytest.raises(MeasureError):
        measure_ds.powerup(table)


# THE SCRIPT AS SIGNOFF RUNS IT

def test_script_prints_ledstep(tmp_path):
    write(tmp_path / "ledstep.dat", LEDSTEP, ledstep_rows())
    result = run("ledstep", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["up_peak_pct"] == pytest.approx(20.0, rel=1e-3)


def test_script_prints_powerup(tmp_path):
    for case in "abc":
        write(tmp_path / f"powerup_{case}.dat", POWERUP, powerup_rows())
    result = run("powerup", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["c_overshoot_pct"] == pytest.approx(30.0, rel=1e-3)
    assert found["b_otp_edges"] == 2


def test_script_missing_file_fails(tmp_path):
    write(tmp_path / "powerup_a.dat", POWERUP, powerup_rows())
    assert run("powerup", tmp_path).returncode != 0
    assert run("ledstep", tmp_path).returncode != 0


def test_script_garbled_file_fails(tmp_path):
    path = tmp_path / "ledstep.dat"
    write(path, LEDSTEP, ledstep_rows())
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "q", 1)
    path.write_text("\n".join(text) + "\n")
    assert run("ledstep", tmp_path).returncode != 0


def test_script_missing_column_fails(tmp_path):
    write(tmp_path / "ledstep.dat", ["time", "iled"], [row[:2] for row in ledstep_rows()])
    assert run("ledstep", tmp_path).returncode != 0


def test_script_nan_fails(tmp_path):
    path = tmp_path / "ledstep.dat"
    rows = ledstep_rows()
    rows[500][1] = float("nan")
    write(path, LEDSTEP, rows)
    assert run("ledstep", tmp_path).returncode != 0


def test_script_unknown_bench_fails(tmp_path):
    assert run("ripple", tmp_path).returncode != 0
