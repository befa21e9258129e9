import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from tables import write  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")


def sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + k * step for k in range(count)]


def search(threshold_code):
    """The steps of a search on a part that trips at every code from threshold_code up."""
    code, steps = trim.CODES - 1, []
    for k in range(trim.BITS - 1, -1, -1):
        trial = code - (1 << k)
        tripped = trial >= threshold_code
        steps.append((trial, tripped))
        if tripped:
            code = trial
    return steps


def rising(start, stop, step, trip_c, vdd=1.8):
    temps = sweep(start, stop, step)
    return {"temp-sweep": temps, "otp": [vdd if t >= trip_c else 0.0 for t in temps]}


# SEARCH

def test_sar_finds_the_lowest_tripping_code():
    for threshold in (0, 1, 7, 16, 17, 25, 31):
        assert trim.sar(search(threshold)) == threshold


def test_sar_keeps_all_ones_when_nothing_trips():
    assert trim.sar(search(trim.CODES)) == trim.CODES - 1


def test_sar_rejects_a_wrong_trial():
    steps = search(20)
    steps[2] = (steps[2][0] + 1, steps[2][1])
    with pytest.raises(MeasureError):
        trim.sar(steps)


def test_sar_rejects_a_short_search():
    with pytest.raises(MeasureError):
        trim.sar(search(20)[:4])


def tcode_line(code, tdone=1, vdd=1.8):
    bits = [vdd * ((code >> k) & 1) for k in range(trim.BITS - 1, -1, -1)]
    return "tcode " + " ".join(f"{b:.6e}" for b in bits) + f" tdone {vdd * tdone:.6e}\n"


def log_text(code, tdone=1):
    return tcode_line(code, tdone)


EDGE = 2e-9            # s, rise and fall time of every port
DELAY = 3e-9           # s, from a rising TCLK edge to the logic's outputs


def ports(changes, t, vdd):
    """Level at time t of a port that starts low and moves to each (time, high) of changes in EDGE."""
    level = 0.0
    for at, high in changes:
        target = vdd if high else 0.0
        if t >= at + EDGE:
            level = target
        elif t > at:
            level += (target - level) * (t - at) / EDGE
    return level


def search_wave(threshold_code, vdd=1.8, start=40e-6, decide=1.5e-6, late=None, clock_shift=0.0, missing=None,
                tclr_inverted=False):
    """Ports of the logic's search on a part that trips at every code from threshold_code up, TCLK at
    1 MHz with its rising edges on whole microseconds: TCLR high until start + 1 us and in the first
    cycle of each 8 us step, the trial on TD, OTP high from decide after TCLR falls if the trial
    trips, TDONE high after the last step. late maps a step to its own OTP delay, and the logic
    keeps the bit of a trip later than 5 us; clock_shift moves TCLK alone and missing drops the
    rising TCLK edge at that time."""
    late = late or {}
    code, steps = trim.CODES - 1, []
    for k in range(trim.BITS):
        trial = code - (1 << (trim.BITS - 1 - k))
        steps.append((trial, trial >= threshold_code))
        if trial >= threshold_code and late.get(k, decide) < 5e-6:
            code = trial
    end = start + trim.BITS * 8e-6
    edges = [start - 8e-6 + 1e-6 * n for n in range(int(round((end - start) / 1e-6)) + 16)]
    clock = []
    for edge in edges:
        if missing is None or abs(edge - missing) > 1e-9:
            clock.append((edge + clock_shift, True))
        clock.append((edge + clock_shift + 0.5e-6, False))
    tclr, otp, tdone = [(0.0, True)], [], [(end + DELAY, True)]
    code_changes = [(0.0, 16)]
    for k, (trial, tripped) in enumerate(steps):
        step = start + 8e-6 * k
        if k > 0:
            tclr.append((step + DELAY, True))
        tclr.append((step + 1e-6 + DELAY, False))
        code_changes.append((step + DELAY, trial))
        if tripped:
            otp += [(step + 1e-6 + DELAY + late.get(k, decide), True), (step + 8e-6 + DELAY, False)]
    code_changes.append((end + DELAY, code))
    if tclr_inverted:
        tclr = [(0.0, False)] + [(at, not high) for at, high in tclr[1:]]
    marks = {0.0, end + 10e-6}
    for at, _ in clock + tclr + otp + tdone + code_changes:
        marks.update((at, at + EDGE))
    marks.update(1e-7 * n for n in range(int((end + 10e-6) / 1e-7)))
    rows = []
    for t in sorted(marks):
        bits = []
        for b in range(trim.BITS - 1, -1, -1):
            bits.append(ports([(at, code >> b & 1) for at, code in code_changes], t, vdd))
        rows.append((t, ports(clock, t, vdd), ports(tclr, t, vdd), ports(otp, t, vdd), *bits, ports(tdone, t, vdd)))
    return rows


def write_search(folder, threshold, **options):
    write(folder / "trim_search.dat", list(trim.WAVE), search_wave(threshold, **options))


def read_search(folder):
    return trim.search_steps(trim.read_table(str(folder / "trim_search.dat")))


def test_read_log_code_and_tdone():
    assert trim.read_log(log_text(18)) == (18, 1)
    assert trim.read_log(log_text(18, tdone=0)) == (18, 0)


def test_read_levels():
    levels = trim.read_levels("".join(f"level {k} {v:.6e}\n" for k, v in [(0, 0.75), (31, 0.70)]))
    assert levels == {0: pytest.approx(0.75), 31: pytest.approx(0.70)}


def test_read_log_bit_order():
    assert trim.read_log(log_text(0b10110))[0] == 22
    assert trim.read_log(log_text(0b01101))[0] == 13


def test_read_log_level_between_the_rails_fails():
    with pytest.raises(MeasureError):
        trim.read_log(tcode_line(18).replace("1.800000e+00", "9.000000e-01", 1))


def test_read_log_without_code_fails():
    with pytest.raises(MeasureError):
        trim.read_log("level 0 0.75\n")


def test_read_log_garbled_number_fails():
    with pytest.raises(MeasureError):
        trim.read_log(log_text(18).replace("tcode 1.8", "tcode 1x8"))


def test_search_steps_from_the_ports(tmp_path):
    for threshold in (0, 5, 16, 21, 31):
        write_search(tmp_path, threshold)
        steps, done, starts = read_search(tmp_path)
        assert steps == search(threshold)
        assert done == pytest.approx(80e-6, abs=0.01e-6)
        assert starts == pytest.approx([41e-6 + 8e-6 * k for k in range(trim.BITS)], abs=0.01e-6)


def test_decision_read_at_the_fifth_edge_after_tclr_falls(tmp_path):
    # the second trial, 10111, trips on a part at 10101; the edge is 5 us after TCLR falls, less DELAY
    write_search(tmp_path, 21, late={1: 4.99e-6})
    assert read_search(tmp_path)[0][1] == (23, True)
    write_search(tmp_path, 21, late={1: 5.01e-6})
    assert read_search(tmp_path)[0][1] == (23, False)
    assert read_search(tmp_path)[0][2] == (27, True)


def test_late_decision_gives_the_logic_code(tmp_path):
    # trial 10101 trips 6.3 us after TCLR falls: the logic keeps bit 1 and ends one code higher
    steps = search(21)
    assert steps[3] == (21, True)
    write_search(tmp_path, 21, late={3: 6.3e-6})
    assert trim.logic_search(str(tmp_path), log_text(22))[0] == 22
    with pytest.raises(MeasureError):
        trim.logic_search(str(tmp_path), log_text(21))


def test_early_decision_gives_the_lowest_tripping_code(tmp_path):
    write_search(tmp_path, 21, late={3: 4.5e-6})
    assert trim.logic_search(str(tmp_path), log_text(21))[0] == 21
    with pytest.raises(MeasureError):
        trim.logic_search(str(tmp_path), log_text(22))


def test_logic_search_agrees_with_its_steps(tmp_path):
    write_search(tmp_path, 21)
    assert trim.logic_search(str(tmp_path), log_text(21))[0] == 21


def test_missing_tclk_edge_fails(tmp_path):
    for edge in (44e-6, 48e-6, 72e-6, 80e-6):
        write_search(tmp_path, 21, missing=edge)
        with pytest.raises(MeasureError):
            read_search(tmp_path)


def test_inverted_tclk_fails(tmp_path):
    write_search(tmp_path, 21, clock_shift=0.5e-6)
    with pytest.raises(MeasureError):
        read_search(tmp_path)


def test_inverted_tclr_fails(tmp_path):
    write_search(tmp_path, 21, tclr_inverted=True)
    with pytest.raises(MeasureError):
        read_search(tmp_path)


def test_missing_tclk_column_fails(tmp_path):
    rows = search_wave(21)
    names = list(trim.WAVE)
    drop = names.index("tclk")
    write(tmp_path / "trim_search.dat", names[:drop] + names[drop + 1:], [row[:drop] + row[drop + 1:] for row in rows])
    with pytest.raises(MeasureError):
        read_search(tmp_path)


def test_logic_search_without_tdone_fails(tmp_path):
    write_search(tmp_path, 21)
    with pytest.raises(MeasureError):
        trim.logic_search(str(tmp_path), log_text(21, tdone=0))


def test_logic_search_short_wave_fails(tmp_path):
    rows = search_wave(21)
    write(tmp_path / "trim_search.dat", list(trim.WAVE), rows[: len(rows) // 2])
    with pytest.raises(MeasureError):
        trim.logic_search(str(tmp_path), log_text(21))


def test_gap_figures_clean_code_after_the_gap():
    assert trim.gap_figures(21, log_text(21)) == {"clean_code": 21, "gap_code": 21, "gap_done": 1, "code_miss": 0}


def test_gap_figures_wrong_code_with_tdone():
    assert trim.gap_figures(21, log_text(17))["code_miss"] == 4
    assert trim.gap_figures(17, log_text(21))["code_miss"] == 4


def test_gap_figures_no_tdone_is_no_miss():
    assert trim.gap_figures(21, log_text(3, tdone=0))["code_miss"] == 0


def test_gap_figures_garbled_log_fails():
    with pytest.raises(MeasureError):
        trim.gap_figures(21, log_text(21).replace("tdone", "tdon"))


def test_gap_deck_takes_iref_away_once():
    text = trim.search_deck("h.spice", "n.spice", "/run/nentsd_trim.vvp", 70e-6)
    assert "alter @iref[pwl] = [ 0 1e-05 7e-05 1e-05 7.001e-05 0 8e-05 0 8.001e-05 1e-05 1 1e-05 ]" in text
    assert "dc temp" not in text and "trim_gap.dat" in text and "tran 0.5u 0.0002" in text


def test_crossings_both_ways():
    assert trim.crossings([0, 1, 2, 3], [0, 2, 2, 0], 1.0) == [(0.5, True), (2.5, False)]


# SWEEPS

def test_trip_first_high_point():
    assert trim.first_trip(rising(125, 136, 0.25, 130.1), 1.8, (125, 136)) == pytest.approx(130.25)


def test_trip_none_inside_the_sweep():
    assert trim.first_trip(rising(125, 136, 0.25, 140.0), 1.8, (125, 136)) is None


def test_trip_already_high_fails():
    with pytest.raises(MeasureError):
        trim.first_trip(rising(125, 136, 0.25, 120.0), 1.8, (125, 136))


def test_trip_short_sweep_fails():
    with pytest.raises(MeasureError):
        trim.first_trip(rising(127, 136, 0.25, 130.0), 1.8, (125, 136))


def test_trip_sweep_ending_on_its_trip():
    # only a deck that stops on its trip may end short; a corner sweep must span its window
    table = rising(125, 130.25, 0.25, 130.1)
    assert trim.first_trip(table, 1.8, (125, 136), stops=True) == pytest.approx(130.25)
    with pytest.raises(MeasureError):
        trim.first_trip(table, 1.8, (125, 136))
    with pytest.raises(MeasureError):
        trim.first_trip(rising(125, 130.0, 0.25, 130.1), 1.8, (125, 136), stops=True)


def test_trip_falling_sweep_fails():
    table = rising(125, 136, 0.25, 130.0)
    table = {name: values[::-1] for name, values in table.items()}
    with pytest.raises(MeasureError):
        trim.first_trip(table, 1.8, (125, 136))


def test_release_first_low_point():
    temps = sweep(140, 90, -0.5)
    table = {"temp-sweep": temps, "otp": [1.8 if t > 100.2 else 0.0 for t in temps]}
    assert trim.release(table, 1.8) == pytest.approx(100.0)


def test_release_untripped_start_fails():
    temps = sweep(140, 90, -0.5)
    with pytest.raises(MeasureError):
        trim.release({"temp-sweep": temps, "otp": [0.0] * len(temps)}, 1.8)


# CODE STEPS

def rate_table(rate, vix=0.7):
    temps = [129.0, 130.0, 131.0]
    return {"temp-sweep": temps, "vp": [0.74 + 1.8e-3 * (t - 130) for t in temps],
            "vix": [vix + (1.8e-3 - rate) * (t - 130) for t in temps]}


def test_closing_rate_known_answer():
    assert trim.closing_rate(rate_table(3.1e-3)) == pytest.approx(3.1e-3)


def test_closing_rate_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        trim.closing_rate(rate_table(-1e-3))


def test_code_steps_known_answer():
    rate = 3e-3
    moves = [1.5e-3] * 31
    moves[15] = 0.6e-3              # the MSB step, 0.2 C
    moves[3] = 2.4e-3               # 0.8 C
    levels = [0.8]
    for move in moves:
        levels.append(levels[-1] - move)
    figures = trim.code_steps(levels, rate)
    assert figures["step_min_c"] == pytest.approx(0.2)
    assert figures["step_max_c"] == pytest.approx(0.8)
    assert figures["lsb_c"] == pytest.approx(0.5)
    assert figures["dnl_lsb"] == pytest.approx(0.6)


def test_code_steps_rising_threshold_fails():
    with pytest.raises(MeasureError):
        trim.code_steps([0.7 + 1e-3 * k for k in range(32)], 3e-3)


def test_trim_range_known_answer():
    figures = trim.trim_range([0.76, 0.736, 0.7135], 3e-3)
    assert figures["lsb_c"] == pytest.approx(0.5)
    assert figures["reach_up_c"] == pytest.approx(8.0)
    assert figures["reach_down_c"] == pytest.approx(7.5)


def test_trim_range_swapped_ends_fail():
    with pytest.raises(MeasureError):
        trim.trim_range([0.7135, 0.736, 0.76], 3e-3)


# DECK AND COMMAND LINE

def test_search_deck_runs_the_logic_from_power_up():
    text = trim.search_deck("h.spice", "n.spice", "/run/nentsd_trim.vvp")
    assert text.count("\ntran ") == 1 and 'sim_args=["/run/nentsd_trim.vvp"]' in text
    assert ".temp 130" in text and ".param vdd = 1.8" in text and "pwl(0 0 10u {vdd})" in text
    assert "dc temp" not in text and "alter @iref" not in text


def test_sweep_deck_holds_the_code_without_the_logic():
    text = trim.sweep_deck("h.spice", "n.spice", 21, 1.62, sample=False)
    assert "d_cosim" not in text and "\ntran " not in text and "harness.inc" in text
    assert [line for line in text.splitlines() if line.startswith("alterparam td")] == [
        "alterparam td4 = 1", "alterparam td3 = 0", "alterparam td2 = 1", "alterparam td1 = 0", "alterparam td0 = 1"]
    assert "alterparam vdd = 1.62" in text and "alterparam vdd = 1.98" not in text
    assert "level" not in text


def test_records_deck_adds_the_supplies_and_the_reach():
    text = trim.sweep_deck("h.spice", "n.spice", 21, 1.62, sample=False, records=True)
    assert "alterparam vdd = 1.8\n" in text and "alterparam vdd = 1.98" in text
    assert text.count("echo \"level") == 3


def test_sample_deck_sweeps_its_trip_alone():
    text = trim.sweep_deck("h.spice", "n.spice", 21, 1.62, sample=True)
    assert "dc temp 115 136 0.5" in text
    assert "level" not in text and "trim_down" not in text
    lines = text.splitlines()
    assert lines[lines.index("dc temp 115 136 0.5") - 1] == "stop when v(otp) > 0.81"


def test_corner_deck_sweeps_on_past_the_trip():
    text = trim.sweep_deck("h.spice", "n.spice", 21, 1.62, sample=False, records=True)
    assert "stop when" not in text


def test_sample_figures_from_a_sweep_stopped_on_its_trip(tmp_path):
    write(tmp_path / "trim_up.dat", ["temp-sweep", "otp", "iled"],
          [(t, 1.62 if t >= 130.6 else 0.0, 1e-2) for t in sweep(115, 131, 0.5)])
    figures = trim.analyse(str(tmp_path), 21, 80e-6, "", 1.62, sample=True)
    assert figures["trip_c"] == pytest.approx(131.0)
    write(tmp_path / "trim_up.dat", ["temp-sweep", "otp", "iled"],
          [(t, 0.0, 1e-2) for t in sweep(115, 130.5, 0.5)])
    with pytest.raises(MeasureError):
        trim.analyse(str(tmp_path), 21, 80e-6, "", 1.62, sample=True)


def test_sample_figures_from_records(tmp_path):
    write(tmp_path / "trim_up.dat", ["temp-sweep", "otp", "iled"],
          [(t, 1.62 if t >= 130.6 else 0.0, 1e-2) for t in sweep(115, 136, 0.5)])
    figures = trim.analyse(str(tmp_path), 21, 80e-6, "", 1.62, sample=True)
    assert figures == {"code": 21, "done_us": pytest.approx(80.0), "trip_c": pytest.approx(131.0)}


def test_steps_deck_reads_every_code():
    text = trim.steps_deck("h.spice", "n.spice")
    assert text.count("echo \"level") == trim.CODES
    assert "\ntran " not in text and "d_cosim" not in text


def test_steps_figures_from_records(tmp_path):
    write(tmp_path / "trim_rate.dat", ["temp-sweep", "vp", "vix"],
          [(t, 0.74 + 1.8e-3 * (t - 130), 0.74 - 1.2e-3 * (t - 130)) for t in (129.0, 130.0, 131.0)])
    text = "".join(f"level {k} {0.76 - 1.5e-3 * k:.6e}\n" for k in range(trim.CODES))
    figures = trim.analyse_steps(str(tmp_path), text)
    assert figures["lsb_c"] == pytest.approx(0.5)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["rate_mv_k"] == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        trim.analyse_steps(str(tmp_path), text.replace("level 7 ", "levels 7 "))


def test_command_without_records_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_VDD="1.8", SIGNOFF_SEED="",
               PATH="/nonexistent")
    for args in ([], ["steps"], ["records"], ["gap"], ["nokit"]):
        result = subprocess.run([sys.executable, os.path.join(BENCHES, "trim.py"), *args], env=env,
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert result.stdout == ""
