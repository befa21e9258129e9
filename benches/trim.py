import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, derate_sample, first_trip, read_table  # noqa: E402

T_TEST = 130.0           # C, the tester's hot test
VDD_TEST = 1.8           # V, supply of the search
SUPPLIES = (1.62, 1.8, 1.98)
BITS = 5
CODES = 1 << BITS
MID = CODES // 2         # 10000, the untrimmed part
SETTLE = 6e-6            # s, one decision: TCLR falls at 1 us, OTP read at the end
# Every rising sweep starts below the release: its first point is a power-up in the transient
# operating point, whose 2 us steps can leave the latch set inside the hysteresis band.
SAMPLE_UP = (95.0, 136.0, 0.5)          # C, the trimmed samples' trip
CORNER_UP = (75.0, 140.0, 0.25)         # C, onset and trip at the corner's own supply
CORNER_DOWN = (140.0, 90.0, -0.5)       # C, release
SUPPLY_UP = (95.0, 140.0, 0.25)         # C, trip at the other supplies (records)
ONSET_END = 110.0                       # C, the onset must lie below it


# reset builds the circuit anew (keeping the sample's mismatch) and drops the transient
# operating point, whose absence made every point of a sweep fall back on gmin stepping
OPTRAN = "optran 0 0 0 2u 40u 0"
RESET = ("reset", OPTRAN)


# FIGURES

def sar(trials):
    """The code that a search from the MSB keeps, from its (trial code, tripped) steps. A code
    step adds Ix, so the threshold falls as the code rises: a trial clears its bit, and the bit
    stays clear if the part still trips, which keeps the highest threshold below VP."""
    if len(trials) != BITS:
        raise MeasureError(f"a search has {BITS} steps, not {len(trials)}")
    code = CODES - 1
    for step, (trial, tripped) in enumerate(trials):
        bit = 1 << (BITS - 1 - step)
        if trial != code - bit:
            raise MeasureError(f"step {step}: trial {trial}, expected {code - bit}")
        if tripped:
            code = trial
    return code


def release(falling, vdd):
    """First temperature of a falling sweep, started tripped, where the flag is low."""
    temps, flag = column(falling, "temp-sweep"), column(falling, "otp")
    if len(temps) < 2 or temps[1] >= temps[0]:
        raise MeasureError("a release needs a falling sweep")
    if flag[0] < 0.5 * vdd:
        raise MeasureError(f"not tripped at {temps[0]:g} C")
    return next((t for t, level in zip(temps, flag) if level < 0.5 * vdd), None)


def closing_rate(table):
    """dV/dT of VP less the ladder top over a short rising sweep, in V/K."""
    temps, vp, vix = column(table, "temp-sweep"), column(table, "vp"), column(table, "vix")
    if len(temps) < 2 or temps[-1] <= temps[0]:
        raise MeasureError("the closing rate needs a rising sweep")
    rate = ((vp[-1] - vix[-1]) - (vp[0] - vix[0])) / (temps[-1] - temps[0])
    if rate <= 0:
        raise MeasureError("VP does not close on the ladder as the die heats")
    return rate


def code_steps(levels, rate):
    """Threshold move of each code step in C (levels: ladder top at codes 0, 1, ...), the mean step
    (the LSB) and the largest departure from it (DNL, in LSB)."""
    if len(levels) < 3:
        raise MeasureError("the code steps need three codes or more")
    steps = [(levels[k] - levels[k + 1]) / rate for k in range(len(levels) - 1)]
    lsb = (levels[0] - levels[-1]) / rate / (len(levels) - 1)
    if lsb <= 0:
        raise MeasureError("the threshold does not fall with the code")
    return {"step_min_c": min(steps), "step_max_c": max(steps), "lsb_c": lsb,
            "dnl_lsb": max(abs(step / lsb - 1.0) for step in steps)}


def trim_range(levels, rate):
    """LSB and the trip's reach below and above mid-scale, in C, from the ladder top at codes
    0, 10000 and 11111."""
    low, mid, high = levels
    lsb = (low - high) / rate / (CODES - 1)
    if lsb <= 0:
        raise MeasureError("the threshold does not fall with the code")
    return {"lsb_c": lsb, "reach_up_c": (low - mid) / rate, "reach_down_c": (mid - high) / rate}


# DECK

def alter_code(code_vector):
    """Control lines that set the DAC's five inputs from a vector holding the code."""
    lines = [f"let rest = {code_vector}"]
    for k in range(BITS - 1, -1, -1):
        lines += [f"let b{k} = floor(rest / {1 << k})", f"let rest = rest - b{k} * {1 << k}",
                  f"alterparam td{k} = $&b{k}"]
    return lines


def search_lines():
    """The tester's search at 130 C and 1.8 V: each step clears the trim latch for 1 us, then lets the
    comparator decide for 5 us and reads OTP."""
    lines = ["* SEARCH", f"let code = {CODES - 1}"]
    for step in range(BITS):
        lines += [f"let trial = code - {1 << (BITS - 1 - step)}", *alter_code("trial"),
                  "alterparam tm = 1", *RESET,
                  "alter @vtclr[pwl] = [ 0 0 1e-06 0 1.01e-06 $&vhigh 1 $&vhigh ]",
                  f"tran 20n {SETTLE:g}",
                  "let tripped = v(otp)[length(v(otp)) - 1] gt 0.5 * vhigh",
                  "echo \"trial $&trial tripped $&tripped\"",
                  "if tripped", "  let code = trial", "end"]
    return lines + ["echo \"code $&code\""]


def sweep_lines(name, vdd, sweep, probes="otp iled"):
    start, stop, step = sweep
    return [f"alterparam vdd = {vdd:g}", *RESET, f"dc temp {start:g} {stop:g} {step:g}",
            "let otp = v(otp)", "let iled = -i(vled)", f"wrdata {name}.dat {probes}"]


def level_lines(codes):
    """The ladder top at 130 C for each code, in trim mode with the latch held clear (Ih at the top)."""
    lines = [f"alterparam vdd = {VDD_TEST:g}", "alterparam tm = 1", "alterparam tclr = 1"]
    for code in codes:
        lines += [f"let want = {code}", *alter_code("want"), *RESET, "op",
                  "let level = v(xdut.ix)", f"echo \"level {code} $&level\""]
    lines += [f"let want = {MID}", *alter_code("want"), *RESET,
              f"dc temp {T_TEST - 1:g} {T_TEST + 1:g} 1", "let vp = v(xdut.vp)", "let vix = v(xdut.ix)",
              "wrdata trim_rate.dat vp vix", "alterparam tclr = 0"]
    return lines


def preamble(header, netlist):
    """The corner's models and cells, then the whole circuit in its harness at 130 C and 1.8 V."""
    return [f".include {header}", f".include {netlist}",
            f".temp {T_TEST:g}", f".param vdd = {VDD_TEST:g}", ".param rsel = 1 iref_a = 10u",
            "vsup vdd_s 0 {vdd}", "rsup vdd_s VDD 0.1", ".include benches/harness.inc", ""]


def deck(header, netlist, corner_vdd, sample, records=False):
    lines = ["nentsd trim: the tester's search at 130 C and 1.8 V, then the found code's sweeps",
             *preamble(header, netlist), ".control", OPTRAN, "set wr_singlescale", "set wr_vecnames",
             f"let vhigh = {VDD_TEST:g}", *search_lines(), "",
             "* THE FOUND CODE, TRIM MODE OFF", "alterparam tm = 0", *alter_code("code")]
    if sample:
        lines += sweep_lines("trim_up", corner_vdd, SAMPLE_UP)
    else:
        lines += [*sweep_lines("trim_room", corner_vdd, (27.0, 27.0, 1.0)),
                  f"dc temp {CORNER_UP[0]:g} {CORNER_UP[1]:g} {CORNER_UP[2]:g}",
                  "let otp = v(otp)", "let iled = -i(vled)", "wrdata trim_up.dat otp iled",
                  f"dc temp {CORNER_DOWN[0]:g} {CORNER_DOWN[1]:g} {CORNER_DOWN[2]:g}",
                  "let otp = v(otp)", "wrdata trim_down.dat otp"]
    if records and not sample:
        for vdd in SUPPLIES:
            if abs(vdd - corner_vdd) > 1e-6:
                lines += sweep_lines(f"trim_{round(vdd * 100)}", vdd, SUPPLY_UP, "otp")
        lines += ["", "* REACH", *level_lines((0, MID, CODES - 1))]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def steps_deck(header, netlist):
    """The ladder top at every code, 130 C and 1.8 V, and the closing rate at 10000."""
    lines = ["nentsd trim_steps: the threshold at 130 C for every code of the trim DAC",
             *preamble(header, netlist), ".control", OPTRAN, "set wr_singlescale", "set wr_vecnames",
             *level_lines(range(CODES))]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# LOG

TRIAL = re.compile(r"^trial\s+(\S+)\s+tripped\s+(\S+)\s*$")
CODE = re.compile(r"^code\s+(\S+)\s*$")
LEVEL = re.compile(r"^level\s+(\d+)\s+(\S+)\s*$")


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"not a number in '{line.strip()}'") from None


def read_log(text):
    """The search's steps, its code and the ladder levels that the deck echoed."""
    trials, codes, levels = [], [], {}
    for line in text.splitlines():
        if match := TRIAL.match(line.strip()):
            trials.append((round(number(match[1], line)), number(match[2], line) > 0.5))
        elif match := CODE.match(line.strip()):
            codes.append(round(number(match[1], line)))
        elif match := LEVEL.match(line.strip()):
            levels[int(match[1])] = number(match[2], line)
    if len(codes) != 1:
        raise MeasureError(f"the log holds {len(codes)} codes, not one")
    code = sar(trials)
    if code != codes[0]:
        raise MeasureError(f"the deck kept code {codes[0]}, its steps give {code}")
    return code, trials, levels


def analyse(folder, text, corner_vdd, sample, records=False):
    path = lambda name: os.path.join(folder, name)
    code, _, levels = read_log(text)
    figures = {"code": code}
    if sample:
        found = first_trip(read_table(path("trim_up.dat")), corner_vdd, SAMPLE_UP[:2])
        if found is not None:
            figures["trip_c"] = found
        return figures
    rising = read_table(path("trim_up.dat"))
    trips = {corner_vdd: first_trip(rising, corner_vdd, CORNER_UP[:2])}
    if trips[corner_vdd] is not None:
        figures["trip_c"] = trips[corner_vdd]
        cooled = release(read_table(path("trim_down.dat")), corner_vdd)
        if cooled is not None:
            figures["release_c"] = cooled
            figures["hyst_c"] = trips[corner_vdd] - cooled
    temps, current = column(rising, "temp-sweep"), column(rising, "iled")
    onset = derate_sample(read_table(path("trim_room.dat")),
                          {"temp-sweep": [t for t in temps if t <= ONSET_END],
                           "iled": [i for t, i in zip(temps, current) if t <= ONSET_END]})
    figures.update(onset)
    if records:
        figures.update(supply_records(folder, corner_vdd, trips, levels))
    return figures


def supply_records(folder, corner_vdd, trips, levels):
    """The trip at the three supplies and the DAC's reach, which no row reads (make trim-records)."""
    figures = {}
    for vdd in SUPPLIES:
        if abs(vdd - corner_vdd) > 1e-6:
            trips[vdd] = first_trip(read_table(os.path.join(folder, f"trim_{round(vdd * 100)}.dat")), vdd,
                              SUPPLY_UP[:2])
        if trips[vdd] is not None:
            figures[f"trip_{round(vdd * 100)}_c"] = trips[vdd]
    if all(trips[vdd] is not None for vdd in SUPPLIES):
        figures["supply_c"] = max(trips.values()) - min(trips.values())
    rate = closing_rate(read_table(os.path.join(folder, "trim_rate.dat")))
    if sorted(levels) != [0, MID, CODES - 1]:
        raise MeasureError("the log lacks the ladder level at 00000, 10000 or 11111")
    figures.update(trim_range([levels[0], levels[MID], levels[CODES - 1]], rate))
    figures["rate_mv_k"] = 1e3 * rate
    return figures


def analyse_steps(folder, text):
    levels = {int(match[1]): number(match[2], line) for line in text.splitlines()
              if (match := LEVEL.match(line.strip()))}
    if sorted(levels) != list(range(CODES)):
        raise MeasureError("the log lacks the ladder level of some code")
    rate = closing_rate(read_table(os.path.join(folder, "trim_rate.dat")))
    figures = code_steps([levels[k] for k in range(CODES)], rate)
    figures["rate_mv_k"] = 1e3 * rate
    return figures


# COMMAND LINE

def main(argv):
    steps, records = argv[1:] == ["steps"], argv[1:] == ["records"]
    if argv[1:] and not (steps or records):
        raise MeasureError("usage: trim.py [steps | records]")
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    sample = os.environ.get("SIGNOFF_SEED", "") != ""
    run = os.path.join(folder, "trim.run.sp")
    with open(run, "w") as handle:
        handle.write(steps_deck(header, netlist) if steps else deck(header, netlist, corner_vdd, sample, records))
    log_path = os.path.join(folder, "trim.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", run], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|interrupted due to error|timestep too small", text):
        raise MeasureError("trim.run.sp failed: see trim.log")
    figures = analyse_steps(folder, text) if steps else analyse(folder, text, corner_vdd, sample, records)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
