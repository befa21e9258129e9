import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from tables import write  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

# a typical corner's fit, rounded (benches/model.py at typical)
TYPICAL = {"T0": 130.0, "IREF_FIT": 10e-6, "AP": 1.805e-3, "BP": 0.01402, "AH": 5.796e-9, "BH": 1.297e-6,
           "AL": 3.867e-9, "BL": 8.645e-7, "KX": 0.04998, "VBE0": 0.5350, "SBE": 1.830e-3,
           "RON0": 10253.0, "RON1": 9.69, "RTH0": 27341.0, "RTH1": 25.84, "VOS_CMP": -0.05e-3,
           "VOS_DER": -4.8e-3, "RDEG0": 91330.0, "RDEG1": 81.5, "I0_HI": 9.957e-3, "C1_HI": -1.29e-5,
           "C2_HI": 2.1e-8, "N_HI": 3991.0, "D1_HI": -2.67e-5, "I0_LO": 1.9947e-3, "C1_LO": -8.8e-6,
           "C2_LO": 2.2e-8, "N_LO": 799.5, "D1_LO": -2.19e-5}


def sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + k * step for k in range(count)]


def core_tables(p, ix=model.IX_FIT, t0=model.T0):
    """core.sp's two tables for a circuit that follows the model's equations exactly."""
    temps = sweep(80.0, 150.0, 1.0)
    table = {name: [] for name in ("temp-sweep", "vp", "von", "vix", "ve3", "ih", "il", "iex", "vddn")}
    for t in temps:
        dt, tk = t - t0, t + model.TK0
        vp, ih, il = p["AP"] * tk + p["BP"], p["AH"] * tk + p["BH"], p["AL"] * tk + p["BL"]
        ve3 = p["VBE0"] - p["SBE"] * dt
        von = ve3 + (il + ih - ix) * (p["RON0"] + p["RON1"] * dt)
        vix = von + (il + ih - ix) * (p["RTH0"] + p["RTH1"] * dt)
        iex = max(0.0, (vp - von - p["VOS_DER"]) / (p["RDEG0"] + p["RDEG1"] * dt))
        for name, value in zip(table, (t, vp, von, vix, ve3, ih, il, iex, 1.8)):
            table[name].append(value)
    trip = {"temp-sweep": sweep(110.0, 150.0, 0.2), "otp": [], "vddn": []}
    for t in trip["temp-sweep"]:
        # the comparator's decision, from the exact levels at t
        dt, tk = t - t0, t + model.TK0
        ladder = p["AH"] * tk + p["BH"] + p["AL"] * tk + p["BL"] - ix
        vix = (p["VBE0"] - p["SBE"] * dt + ladder * (p["RON0"] + p["RON1"] * dt)
               + ladder * (p["RTH0"] + p["RTH1"] * dt))
        gap = p["AP"] * tk + p["BP"] - vix
        trip["otp"].append(1.8 if gap >= p["VOS_CMP"] else 0.0)
        trip["vddn"].append(1.8)
    return table, trip


def sink_tables(p, iex=model.IEX_FIT):
    tables = {}
    for key in ("HI", "LO"):
        for level, current in ((0, 0.0), (1, iex)):
            table = {"temp-sweep": sweep(-40.0, 150.0, 10.0), "iled": [], "ix": []}
            for t in table["temp-sweep"]:
                dt = t - model.T_SINK
                n = p[f"N_{key}"] * (1 + p[f"D1_{key}"] * dt)
                i0 = p[f"I0_{key}"] * (1 + p[f"C1_{key}"] * dt + p[f"C2_{key}"] * dt * dt)
                table["iled"].append(i0 - n * current)
                table["ix"].append(p["KX"] * model.IREF_FIT)
            tables[f"{key.lower()}_{level}"] = table
    return tables


def rising(temps, currents, flags):
    return {"temp-sweep": list(temps), "iled": list(currents), "otp": list(flags)}


# LEAST SQUARES

def test_lstsq_known_answer():
    xs = sweep(-40.0, 150.0, 10.0)
    ys = [2.0 + 3.0 * x - 0.5e-3 * x * x for x in xs]
    c = model.lstsq([[1.0] * len(xs), xs, [x * x for x in xs]], ys)
    assert c == pytest.approx([2.0, 3.0, -0.5e-3], rel=1e-9)


def test_line_mixed_units():
    kelvin = [t + 273.15 for t in sweep(80.0, 150.0, 1.0)]
    slope, intercept, worst = model.line(kelvin, [1.808e-3 * k + 0.012 for k in kelvin])
    assert slope == pytest.approx(1.808e-3, rel=1e-9)
    assert intercept == pytest.approx(0.012, rel=1e-6)
    assert worst < 1e-12


def test_singular_fit_fails():
    with pytest.raises(MeasureError):
        model.lstsq([[1.0, 1.0, 1.0], [2.0, 2.0, 2.0]], [1.0, 2.0, 3.0])


# FITS

def test_fit_core_recovers_the_circuit():
    table, trip = core_tables(TYPICAL)
    p, checks = model.fit_core(table, trip)
    for name in ("AP", "BP", "AH", "BH", "AL", "BL", "VBE0", "SBE", "RON0", "RON1", "RTH0", "RTH1", "RDEG0",
                 "RDEG1"):
        assert p[name] == pytest.approx(TYPICAL[name], rel=1e-6, abs=1e-12), name
    assert p["VOS_DER"] == pytest.approx(TYPICAL["VOS_DER"], abs=1e-9)
    # the decision is half-way between two points 0.2 C apart: within 0.1 C, about 0.5 mV
    assert p["VOS_CMP"] == pytest.approx(TYPICAL["VOS_CMP"], abs=0.5e-3)
    assert 129.0 < checks["block_trip_c"] < 132.0


def test_fit_core_offset_sign():
    negative = dict(TYPICAL, VOS_CMP=-3e-3)
    p, _ = model.fit_core(*core_tables(negative))
    assert p["VOS_CMP"] == pytest.approx(-3e-3, abs=0.5e-3)


def test_fit_core_tripped_from_the_start_fails():
    table, trip = core_tables(TYPICAL)
    trip["otp"] = [1.8] * len(trip["otp"])
    with pytest.raises(MeasureError):
        model.fit_core(table, trip)


def test_fit_core_no_trip_fails():
    table, trip = core_tables(TYPICAL)
    trip["otp"] = [0.0] * len(trip["otp"])
    with pytest.raises(MeasureError):
        model.fit_core(table, trip)


def test_fit_core_no_derating_fails():
    table, trip = core_tables(TYPICAL)
    table["iex"] = [0.0] * len(table["iex"])
    with pytest.raises(MeasureError):
        model.fit_core(table, trip)


def test_fit_core_missing_column_fails():
    table, trip = core_tables(TYPICAL)
    del table["ve3"]
    with pytest.raises(MeasureError):
        model.fit_core(table, trip)


def test_fit_sink_recovers_the_circuit():
    p = model.fit_sink(sink_tables(TYPICAL))
    for key in ("HI", "LO"):
        for name in (f"I0_{key}", f"N_{key}"):
            assert p[name] == pytest.approx(TYPICAL[name], rel=1e-9), name
        for name in (f"C1_{key}", f"C2_{key}", f"D1_{key}"):
            assert p[name] == pytest.approx(TYPICAL[name], rel=1e-6, abs=1e-14), name
    assert p["KX"] == pytest.approx(TYPICAL["KX"], rel=1e-9)


def test_fit_sink_swapped_tables_fail():
    tables = sink_tables(TYPICAL)
    tables["hi_0"], tables["hi_1"] = tables["hi_1"], tables["hi_0"]
    with pytest.raises(MeasureError):
        model.fit_sink(tables)


# COMPARISON

def whole_and_model(trip_whole, trip_model, bumps=()):
    """A flat 10 mA whole circuit on the whole.sp grid and a model on the 0.5 C grid, dark from its
    trip, with (temperature, amps) bumps added to the model."""
    temps = sweep(-40.0, 110.0, 2.5) + sweep(110.5, 150.0, 0.5)
    whole = rising(temps, [10e-3] * len(temps), [1.8 if t >= trip_whole else 0.0 for t in temps])
    mtemps = sweep(-40.0, 150.0, 0.5)
    current = [0.0 if t >= trip_model else 10e-3 + sum(a for t0, a in bumps if t == t0)
               for t in mtemps]
    return whole, rising(mtemps, current, [1.8 if t >= trip_model else 0.0 for t in mtemps])


def test_compare_trip_both_ways():
    assert model.compare(*whole_and_model(130.0, 131.0), 1.8)["trip_err_c"] == pytest.approx(1.0)
    assert model.compare(*whole_and_model(131.0, 130.0), 1.8)["trip_err_c"] == pytest.approx(1.0)


def test_compare_current_picks_the_worst_in_either_order():
    low_worse = model.compare(*whole_and_model(130.0, 130.0, [(-40.0, 0.1e-3), (100.0, -0.05e-3)]), 1.8)
    high_worse = model.compare(*whole_and_model(130.0, 130.0, [(-40.0, 0.05e-3), (100.0, -0.1e-3)]), 1.8)
    assert low_worse["isink_err_pct"] == pytest.approx(1.0)
    assert high_worse["isink_err_pct"] == pytest.approx(1.0)


def test_compare_ignores_the_last_two_degrees():
    near = model.compare(*whole_and_model(130.0, 130.0, [(128.5, 1e-3)]), 1.8)
    inside = model.compare(*whole_and_model(130.0, 130.0, [(128.0, 1e-3)]), 1.8)
    assert near["isink_err_pct"] == pytest.approx(0.0)
    assert inside["isink_err_pct"] == pytest.approx(10.0)


def test_compare_model_dark_early_counts():
    figures = model.compare(*whole_and_model(130.0, 120.0), 1.8)
    assert figures["isink_err_pct"] == pytest.approx(100.0)
    assert figures["trip_err_c"] == pytest.approx(10.0)


def test_compare_without_a_trip_fails():
    whole, mod = whole_and_model(130.0, 200.0)
    with pytest.raises(MeasureError):
        model.compare(whole, mod, 1.8)
    whole, mod = whole_and_model(200.0, 130.0)
    with pytest.raises(MeasureError):
        model.compare(whole, mod, 1.8)


def test_join_needs_rising_parts():
    a = rising([0.0, 1.0], [1.0, 1.0], [0.0, 0.0])
    assert model.join(a, rising([2.0, 3.0], [1.0, 1.0], [0.0, 0.0]))["temp-sweep"] == [0, 1, 2, 3]
    with pytest.raises(MeasureError):
        model.join(a, rising([0.5, 3.0], [1.0, 1.0], [0.0, 0.0]))


def test_split_two_way_sweep():
    table = {"temp": [0.0, 1.0, 2.0, 2.0, 1.0, 0.0], "iled": [1, 2, 3, 3, 2, 1], "otp": [0] * 6}
    up, down = model.split(table)
    assert up["temp-sweep"] == [0.0, 1.0, 2.0]
    assert down["temp-sweep"] == [2.0, 1.0, 0.0]


# THE MODEL IN ICARUS

def write_table(path, table):
    write(path, list(table), zip(*table.values()))


def test_model_runs_and_trips(tmp_path):
    up, down = model.split(model.run_model(TYPICAL, str(tmp_path), ROOT, 1, 1.8, "m.dat",
                                           [(-40.0, 150.0, 0.5), (150.0, -40.0, 0.5)]))
    trip = next(t for t, f in zip(up["temp-sweep"], up["otp"]) if f > 0.9)
    release = next(t for t, f in zip(down["temp-sweep"], down["otp"]) if f < 0.9)
    assert 128.0 <= trip <= 132.0
    assert 95.0 <= release <= 105.0
    i27 = up["iled"][up["temp-sweep"].index(27.0)]
    assert i27 == pytest.approx(9.956e-3, rel=2e-3)


def test_model_nan_fails(tmp_path):
    broken = dict(TYPICAL, N_HI=0.0)
    with pytest.raises(subprocess.CalledProcessError):
        model.run_model(broken, str(tmp_path), ROOT, 1, 1.8, "m.dat", [(-40.0, 150.0, 0.5)])


def test_analyse_end_to_end(tmp_path):
    table, trip = core_tables(TYPICAL)
    write_table(tmp_path / "core.dat", table)
    write_table(tmp_path / "core_trip.dat", trip)
    for key, sink in sink_tables(TYPICAL).items():
        write_table(tmp_path / f"sink_{key}.dat", sink)
    whole, _ = whole_and_model(130.0, 130.0)
    mtemps = sweep(-40.0, 110.0, 2.5)
    low = {name: values[:len(mtemps)] for name, values in whole.items()}
    high = {name: values[len(mtemps):] for name, values in whole.items()}
    write_table(tmp_path / "whole_low.dat", low)
    write_table(tmp_path / "whole_high.dat", high)
    figures = model.analyse(str(tmp_path), ROOT, 1.8)
    assert figures["trip_err_c"] <= 1.0
    assert 40.0 < figures["i120_pct"] < 70.0
    assert (tmp_path / "model_params.txt").exists()
    os.remove(tmp_path / "whole_high.dat")
    with pytest.raises(MeasureError):
        model.analyse(str(tmp_path), ROOT, 1.8)


# RECORDS

def test_read_params_known_answer(tmp_path):
    (tmp_path / "model_params.txt").write_text("AP = 0.001808\nVOS_CMP = -0.0003261\n")
    assert model.read_params(str(tmp_path / "model_params.txt")) == {"AP": 0.001808, "VOS_CMP": -0.0003261}


def test_read_params_garbled_or_missing_fails(tmp_path):
    for text in ("AP = abc\n", "AP 0.0018\n", "= 0.0018\n", "AP = nan\n", ""):
        (tmp_path / "model_params.txt").write_text(text)
        with pytest.raises(MeasureError):
            model.read_params(str(tmp_path / "model_params.txt"))
    with pytest.raises(MeasureError):
        model.read_params(str(tmp_path / "none.txt"))


def test_records_prints_the_fine_trip(tmp_path, capsys):
    (tmp_path / "model_params.txt").write_text(
        "".join(f"{name} = {value!r}\n" for name, value in TYPICAL.items()))
    model.records([str(tmp_path)], ROOT)
    line = capsys.readouterr().out.strip()
    trip = float(line.split("trip_c = ")[1].split(",")[0])
    assert 128.0 <= trip <= 132.0


def test_fit_core_fails_with_il_below_ix():
    table, trip = core_tables(TYPICAL)
    table["il"] = [0.4e-6] * len(table["il"])
    with pytest.raises(MeasureError):
        model.fit_core(table, trip)
