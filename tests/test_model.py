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
# the model bench's DAC sweeps and code windows at typical, schematic, and that run's Ron fit
CASE = os.path.join(os.path.dirname(__file__), "cases", "model", "typical")
CASE_RON = {"RON0": 10241.575799, "RON1": 9.74171378581}

# a typical corner's fit, rounded (benches/model.py at typical)
TYPICAL = {"T0": 130.0, "IREF_FIT": 10e-6, "AP": 1.805e-3, "BP": 0.01402, "AH": 5.796e-9, "BH": 1.297e-6,
           "AL": 3.867e-9, "BL": 8.645e-7, "KX": 0.04998, "VBE0": 0.5350, "SBE": 1.830e-3, "RE3": 6420.0,
           "RON0": 10253.0, "RON1": 9.69, "RTH0": 27341.0, "RTH1": 25.84, "VOS_CMP": -0.05e-3,
           "VOS_DER": -4.8e-3, "RDEG0": 91330.0, "RDEG1": 81.5, "I0_HI": 9.957e-3, "C1_HI": -1.29e-5,
           "C2_HI": 2.1e-8, "N_HI": 3991.0, "D1_HI": -2.67e-5, "I0_LO": 1.9947e-3, "C1_LO": -8.8e-6,
           "C2_LO": 2.2e-8, "N_LO": 799.5, "D1_LO": -2.19e-5}


def sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + k * step for k in range(count)]


def levels(p, t, ix, t0=model.T0):
    """VP, VON, the ladder top, VBE3, Ih and Il of a circuit that follows the model's equations,
    with Ix out of the ladder top; VBE3 moves by RE3 with Ix away from the fit's IX_FIT."""
    dt, tk = t - t0, t + model.TK0
    vp, ih, il = p["AP"] * tk + p["BP"], p["AH"] * tk + p["BH"], p["AL"] * tk + p["BL"]
    ve3 = p["VBE0"] - p["SBE"] * dt - p["RE3"] * (ix - model.IX_FIT)
    von = ve3 + (il + ih - ix) * (p["RON0"] + p["RON1"] * dt)
    vix = von + (il + ih - ix) * (p["RTH0"] + p["RTH1"] * dt)
    return vp, von, vix, ve3, ih, il


def core_tables(p, ix=model.IX_FIT, t0=model.T0):
    """core.sp's two tables for a circuit that follows the model's equations exactly."""
    temps = sweep(80.0, 150.0, 1.0)
    table = {name: [] for name in ("temp-sweep", "vp", "von", "vix", "ve3", "ih", "il", "iex", "vddn")}
    for t in temps:
        dt = t - t0
        vp, von, vix, ve3, ih, il = levels(p, t, ix, t0)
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


def dac_tables(p, unit=model.IX_FIT / 16):
    """core.sp's tables at codes 00000 and 11111 and in trim mode at 10000, for a DAC of `unit` a code."""
    names = ("temp-sweep", "vp", "von", "vix", "ve3", "ih", "il")
    tables = {}
    for key, units in ((0b00000, 0), (0b11111, 31), ("half", 16.5)):
        table = {name: [] for name in names}
        for t in sweep(110.0, 150.0, 20.0):
            for name, value in zip(names, (t, *levels(p, t, unit * units))):
                table[name].append(value)
        tables[key] = table
    half = tables.pop("half")
    return tables, {"temp-sweep": half["temp-sweep"], "vix": half["vix"]}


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


def test_fit_dac_recovers_the_circuit():
    ends, half = dac_tables(TYPICAL)
    p, checks = model.fit_dac(core_tables(TYPICAL)[0], ends, half, TYPICAL)
    assert p["RE3"] == pytest.approx(TYPICAL["RE3"], rel=1e-6)
    assert checks["dac_unit_pct"] == pytest.approx(0.0, abs=1e-6)
    assert checks["half_lsb"] == pytest.approx(0.5, abs=1e-6)


def test_fit_dac_unit_error_known_answer():
    # units 2 % over ix / 16, with the code-10000 sweep at the same DAC
    unit = 1.02 * model.IX_FIT / 16
    ends, half = dac_tables(TYPICAL, unit)
    p, checks = model.fit_dac(core_tables(TYPICAL, ix=16 * unit)[0], ends, half, TYPICAL)
    assert checks["dac_unit_pct"] == pytest.approx(2.0, abs=1e-6)
    assert p["RE3"] == pytest.approx(TYPICAL["RE3"], rel=1e-6)
    assert checks["half_lsb"] == pytest.approx(0.5, abs=1e-6)


def test_fit_dac_re3_scales():
    doubled = dict(TYPICAL, RE3=2 * TYPICAL["RE3"])
    ends, half = dac_tables(doubled)
    p, _ = model.fit_dac(core_tables(doubled)[0], ends, half, doubled)
    assert p["RE3"] == pytest.approx(2 * TYPICAL["RE3"], rel=1e-6)


def test_fit_dac_swapped_codes_fail():
    ends, half = dac_tables(TYPICAL)
    swapped = {0b00000: ends[0b11111], 0b11111: ends[0b00000]}
    with pytest.raises(MeasureError):
        model.fit_dac(core_tables(TYPICAL)[0], swapped, half, TYPICAL)


def test_fit_dac_garbled_tables_fail():
    core = core_tables(TYPICAL)[0]
    ends, half = dac_tables(TYPICAL)
    del ends[0b11111]["ve3"]
    with pytest.raises(MeasureError):
        model.fit_dac(core, ends, half, TYPICAL)
    ends, half = dac_tables(TYPICAL)
    half["temp-sweep"] = half["temp-sweep"][:-1]
    half["vix"] = half["vix"][:-1]
    with pytest.raises(MeasureError):
        model.fit_dac(core, ends, half, TYPICAL)
    ends, half = dac_tables(TYPICAL)
    with pytest.raises(MeasureError):
        model.fit_dac(core, {0b00000: ends[0b00000]}, half, TYPICAL)


def test_fit_dac_typical_case():
    read = lambda name: read_table(os.path.join(CASE, name))
    ends = {0b00000: read("core_00000.dat"), 0b11111: read("core_11111.dat")}
    p, checks = model.fit_dac(read("core_mid.dat"), ends, read("core_half.dat"), CASE_RON)
    assert p["RE3"] == pytest.approx(6430.4, rel=1e-4)
    assert checks["dac_unit_pct"] == pytest.approx(1.235, abs=0.002)
    assert checks["half_lsb"] == pytest.approx(0.5209, abs=0.0005)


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


def window_table(trip, vdd=1.8, start=128.0, stop=133.0, step=0.25):
    temps = sweep(start, stop, step)
    return {"temp-sweep": temps, "otp": [vdd if t >= trip else 0.0 for t in temps]}


def test_rising_trip_half_way():
    # low up to 130.5 C, high from 130.75 C
    assert model.rising_trip(window_table(130.6), 1.8, "w") == pytest.approx(130.625)
    assert model.rising_trip(window_table(130.75), 1.8, "w") == pytest.approx(130.625)
    assert model.rising_trip(window_table(130.8), 1.8, "w") == pytest.approx(130.875)


def test_rising_trip_needs_a_released_start_and_a_trip():
    with pytest.raises(MeasureError):
        model.rising_trip(window_table(127.0), 1.8, "w")
    with pytest.raises(MeasureError):
        model.rising_trip(window_table(140.0), 1.8, "w")
    falling = window_table(130.6)
    falling["temp-sweep"] = falling["temp-sweep"][::-1]
    with pytest.raises(MeasureError):
        model.rising_trip(falling, 1.8, "w")
    with pytest.raises(MeasureError):
        model.rising_trip({"temp-sweep": [128.0, 128.25]}, 1.8, "w")


def test_window_on_the_grid():
    assert model.window(130.88) == pytest.approx((128.25, 133.25))
    assert model.window(130.0) == pytest.approx((127.5, 132.5))
    start, stop = model.window(127.41)
    assert start <= 127.41 - 2.25 and stop >= 127.41 + 2.25


def test_whole_trips_typical_case():
    trips = model.whole_trips(CASE, 1.8)
    assert trips == pytest.approx({0b10000: 130.875, 0b01000: 134.375, 0b11000: 127.375}, abs=1e-6)


def test_whole_trips_missing_or_garbled_fails(tmp_path):
    for code in (0b10000, 0b01000):
        name = f"codes_{code:05b}.dat"
        (tmp_path / name).write_text(open(os.path.join(CASE, name)).read())
    with pytest.raises(MeasureError):
        model.whole_trips(str(tmp_path), 1.8)
    text = open(os.path.join(CASE, "codes_11000.dat")).read().splitlines()
    text[5] = text[5].split()[0] + " 1.8e+00x"
    (tmp_path / "codes_11000.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        model.whole_trips(str(tmp_path), 1.8)


def test_trim_compare_known_answer():
    whole = {0b10000: 130.875, 0b01000: 134.375, 0b11000: 127.375}
    mod = {0b10000: 130.90, 0b01000: 134.30, 0b11000: 127.45}
    figures = model.trim_compare(whole, mod)
    assert figures["trim_trip_err_c"] == pytest.approx(0.075)
    assert figures["whole_trip_01000_c"] == 134.375
    assert figures["model_trip_11000_c"] == 127.45


def test_trim_compare_picks_the_worst_in_either_order():
    whole = {0b10000: 130.0, 0b01000: 134.0, 0b11000: 126.0}
    first = {0b10000: 130.1, 0b01000: 134.0 - 0.6, 0b11000: 126.2}
    last = {0b10000: 130.1, 0b01000: 134.2, 0b11000: 126.0 + 0.6}
    assert model.trim_compare(whole, first)["trim_trip_err_c"] == pytest.approx(0.6)
    assert model.trim_compare(whole, last)["trim_trip_err_c"] == pytest.approx(0.6)
    assert model.trim_compare(first, whole)["trim_trip_err_c"] == pytest.approx(0.6)


def test_trim_compare_codes_must_match():
    whole = {0b10000: 130.0, 0b01000: 134.0, 0b11000: 126.0}
    with pytest.raises(MeasureError):
        model.trim_compare(whole, {0b10000: 130.0, 0b01000: 134.0})
    with pytest.raises(MeasureError):
        model.trim_compare({}, {})


def test_codes_control_sets_each_code():
    lines = model.codes_control({0b10000: 130.88, 0b01000: 134.32})
    assert lines[0] == ".control" and lines[-1] == ".endc"
    at = lines.index("dc temp 131.75 136.75 0.25")
    assert lines[at - 5:at] == ["alter vtd4 dc = $&vhigh", "alter vtd3 dc = 0", "alter vtd2 dc = $&vhigh",
                                "alter vtd1 dc = $&vhigh", "alter vtd0 dc = $&vhigh"]
    assert lines[at + 2] == "wrdata codes_01000.dat otp"
    assert "dc temp 128.25 133.25 0.25" in lines


def test_compose_puts_control_before_end(tmp_path):
    path = model.compose("codes", ROOT, "h.spice", "n.spice", str(tmp_path), [".control", "op", ".endc"])
    text = open(path).read().splitlines()
    assert text[1:3] == [".include h.spice", ".include n.spice"]
    assert text[-4:] == [".control", "op", ".endc", ".end"]
    (tmp_path / "benches" / "model").mkdir(parents=True)
    (tmp_path / "benches" / "model" / "open.sp").write_text("title\nr1 a 0 1k\n")
    with pytest.raises(MeasureError):
        model.compose("open", str(tmp_path), "h.spice", "n.spice", str(tmp_path), [".control", "op", ".endc"])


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


def test_model_trips_fall_with_the_code(tmp_path):
    trips = model.model_trips(TYPICAL, str(tmp_path), ROOT, 1.8)
    assert sorted(trips) == sorted(model.CODES)
    assert trips[0b11000] < trips[0b10000] < trips[0b01000]
    lsb = (trips[0b01000] - trips[0b11000]) / 16
    assert 0.37 <= lsb <= 0.50
    assert 128.0 <= trips[0b10000] <= 132.0


def test_model_code_out_of_range_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        model.run_model(TYPICAL, str(tmp_path), ROOT, 1, 1.8, "m.dat", [(90.0, 150.0, 0.5)], code=32)


def test_model_nan_fails(tmp_path):
    broken = dict(TYPICAL, N_HI=0.0)
    with pytest.raises(subprocess.CalledProcessError):
        model.run_model(broken, str(tmp_path), ROOT, 1, 1.8, "m.dat", [(-40.0, 150.0, 0.5)])


def test_analyse_end_to_end(tmp_path):
    table, trip = core_tables(TYPICAL)
    write_table(tmp_path / "core.dat", table)
    write_table(tmp_path / "core_trip.dat", trip)
    ends, half = dac_tables(TYPICAL)
    for code, end in ends.items():
        write_table(tmp_path / f"core_{code:05b}.dat", end)
    write_table(tmp_path / "core_half.dat", half)
    for key, sink in sink_tables(TYPICAL).items():
        write_table(tmp_path / f"sink_{key}.dat", sink)
    whole, _ = whole_and_model(130.0, 130.0)
    mtemps = sweep(-40.0, 110.0, 2.5)
    low = {name: values[:len(mtemps)] for name, values in whole.items()}
    high = {name: values[len(mtemps):] for name, values in whole.items()}
    write_table(tmp_path / "whole_low.dat", low)
    write_table(tmp_path / "whole_high.dat", high)
    # the whole circuit trips 0.6 C late at 01000 and on the model's trip elsewhere
    params, _ = model.fit(str(tmp_path))
    trips = model.model_trips(params, str(tmp_path), ROOT, 1.8)
    late = {code: trip + (0.6 if code == 0b01000 else 0.0) for code, trip in trips.items()}
    for code, trip in late.items():
        start, stop = model.window(trips[code])
        write_table(tmp_path / f"codes_{code:05b}.dat", window_table(trip, 1.8, start, stop))
    figures = model.analyse(str(tmp_path), ROOT, 1.8)
    assert figures["trip_err_c"] <= 1.0
    assert 40.0 < figures["i120_pct"] < 70.0
    assert figures["trim_trip_err_c"] == pytest.approx(0.6, abs=0.125)
    assert figures["model_lsb_c"] == pytest.approx((trips[0b01000] - trips[0b11000]) / 16)
    assert figures["half_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert (tmp_path / "model_params.txt").exists()
    assert model.read_params(str(tmp_path / "model_params.txt"))["RE3"] == pytest.approx(TYPICAL["RE3"], rel=1e-6)
    os.remove(tmp_path / "codes_11000.dat")
    with pytest.raises(MeasureError):
        model.analyse(str(tmp_path), ROOT, 1.8)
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
