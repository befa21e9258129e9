import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, derate_sample, first_trip, read_table, value_at  # noqa: E402

RTL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rtl", "nentsd_trim.sv")
T_TEST = 130.0           # C, the tester's hot test
VDD_TEST = 1.8           # V, supply of the search
SUPPLIES = (1.62, 1.8, 1.98)
BITS = 5
CODES = 1 << BITS
MID = CODES // 2         # 10000, the untrimmed part
SEARCH_STOP = 120e-6     # s, power-up, OK, 32 cycles of OK and 5 bits of 8 cycles, with margin
SEARCH_MAX_STEP = 20e-9  # s, the search's maximum time step
GAP_STOP = 200e-6        # s, room for the search that starts again after an IREF gap
GAP_LENGTH = 10e-6       # s, IREF absent
GAP_INTO = 1e-6          # s, the gap begins this long into the search's second bit
IREF = 10e-6             # A
STEP_EDGES = 7           # rising TCLK edges after TCLR falls, the last one ending the step
CAPTURE_EDGE = 5         # the edge at which the synchroniser's first flop takes OTP
CLOCK_TO_OUT = 250e-9    # s, TCLR and TDONE follow a rising TCLK edge by less (a quarter period)
BRIDGE_LEVEL = 0.9       # V, where the logic's input bridges switch
TCODE = ("tcode4", "tcode3", "tcode2", "tcode1", "tcode0")
TD = ("td4", "td3", "td2", "td1", "td0")
WAVE = ("time", "tclk", "tclr", "otp", *TD, "tdone")
# A rising sweep's first point is a power-up in the transient operating point, which the state
# latch's 30 fF bias caps bring up cleared even inside the hysteresis band (the otp bench's
# mismatch samples start at 115 C); first_trip checks that the flag is low there. The corners'
# sweeps start below the release all the same, since they read the onset and the release too.
SAMPLE_UP = (115.0, 136.0, 0.5)         # C, the trimmed samples' trip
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

def alter_code(code):
    """Control lines that set the DAC's five inputs to a code."""
    return [f"alterparam td{k} = {code >> k & 1}" for k in range(BITS - 1, -1, -1)]


def search_lines(stop=SEARCH_STOP, gap=None, wave="trim_search.dat"):
    """The trim logic's search at 130 C and 1.8 V from power-up, with TMODE high and TCLK at 1 MHz;
    gap is a time at which IREF goes for GAP_LENGTH."""
    lines = ["* SEARCH BY THE TRIM LOGIC"]
    if gap is not None:
        points = (0, IREF, gap, IREF, gap + 10e-9, 0, gap + GAP_LENGTH, 0, gap + GAP_LENGTH + 10e-9, IREF, 1, IREF)
        lines.append("alter @iref[pwl] = [ " + " ".join(f"{p:.9g}" for p in points) + " ]")
    # uic: every node starts at 0 V with VDD, unpowered; the operating point at VDD = 0 took 2.5 minutes
    # at the fast corner. 20 ns max step: a trial that follows a tripped one reads the comparator
    # while it recovers from TCLR, and with ngspice's own step (up to about 260 ns) the code found at
    # typical moved between 10001 and 10011 with the search's start; 20 ns and 10 ns give the same
    # code (doc/datasheet.md, Time-step study)
    return lines + [f"tran 0.5u {stop:g} 0 {SEARCH_MAX_STEP:g} uic",
            *[f"let {name} = v({name})" for name in WAVE[1:] + TCODE], f"wrdata {wave} {' '.join(WAVE[1:])}",
            *[f"let last_{name} = {name}[length({name}) - 1]" for name in TCODE + ("tdone",)],
            "echo \"tcode " + " ".join(f"$&last_{name}" for name in TCODE) + " tdone $&last_tdone\""]


def sweep_lines(name, vdd, sweep, probes="otp iled", to_trip=False):
    """A rising or falling sweep at one supply; to_trip stops it on its first tripped point."""
    start, stop, step = sweep
    halt = [f"stop when v(otp) > {0.5 * vdd:g}"] if to_trip else []
    return [f"alterparam vdd = {vdd:g}", *RESET, *halt, f"dc temp {start:g} {stop:g} {step:g}",
            "let otp = v(otp)", "let iled = -i(vled)", f"wrdata {name}.dat {probes}"]


def level_lines(codes):
    """The ladder top at 130 C for each code, in trim mode with the latch held clear (Ih at the top)."""
    lines = [f"alterparam vdd = {VDD_TEST:g}", "alterparam tm = 1", "alterparam tclr = 1"]
    for code in codes:
        lines += [*alter_code(code), *RESET, "op",
                  "let level = v(xdut.ix)", f"echo \"level {code} $&level\""]
    lines += [*alter_code(MID), *RESET,
              f"dc temp {T_TEST - 1:g} {T_TEST + 1:g} 1", "let vp = v(xdut.vp)", "let vix = v(xdut.ix)",
              "wrdata trim_rate.dat vp vix", "alterparam tclr = 0"]
    return lines


def preamble(header, netlist, logic=None):
    """The corner's models and cells, then the whole circuit in its harness at 130 C and 1.8 V; with
    the logic, the tester's pins: TMODE from power-up, TCLK from 12 us, TRIM and TLOAD low."""
    lines = [f".include {header}", f".include {netlist}",
             f".temp {T_TEST:g}", f".param vdd = {VDD_TEST:g}", ".param rsel = 1 iref_a = 10u"]
    if logic is None:
        return lines + ["vsup vdd_s 0 {vdd}", "rsup vdd_s VDD 0.1", ".include benches/harness.inc", ""]
    return lines + ["vsup vdd_s 0 pwl(0 0 10u {vdd})", "rsup vdd_s VDD 0.1", "etmode TMODE 0 VDD 0 1", "vtclk TCLK 0 pulse(0 {vdd} 12u 2n 2n 0.5u 1u)",
                    "vtload TLOAD 0 0", *[f"vtrim{k} TRIM{k} 0 0" for k in range(BITS - 1, -1, -1)],
                    f'.model trimlogic d_cosim simulation="ivlng" sim_args=["{logic}"]', ".param code_delay = 1n",
                    ".include benches/harness_logic.inc", ""]


def search_deck(header, netlist, logic, gap=None):
    """One search from power-up, clean or with an IREF gap. A d_cosim run of Icarus can't be started
    twice in one session, so each search is an ngspice run of its own, and the sweeps that follow
    are another, with no logic in the circuit: the same header and instance order give the same
    mismatch draw."""
    title = "a clean search" if gap is None else f"a search with IREF absent from {1e6 * gap:.3f} us"
    lines = [f"nentsd trim: {title} by the trim logic at 130 C and 1.8 V", *preamble(header, netlist, logic),
             ".control", OPTRAN, "set wr_singlescale", "set wr_vecnames",
             *(search_lines() if gap is None else search_lines(GAP_STOP, gap, "trim_gap.dat"))]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sweep_deck(header, netlist, code, corner_vdd, sample, records=False):
    """The found code's sweeps, the register holding it, at the corner's own supply."""
    lines = ["nentsd trim: the found code's sweeps", *preamble(header, netlist), ".control", OPTRAN,
             "set wr_singlescale", "set wr_vecnames", *alter_code(code)]
    if sample:
        lines += sweep_lines("trim_up", corner_vdd, SAMPLE_UP, to_trip=True)    # no row reads past the trip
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
             *preamble(header, netlist), ".control", OPTRAN, "set wr_singlescale",
             "set wr_vecnames", *level_lines(range(CODES))]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# LOG

TCODE_LINE = re.compile(r"^tcode\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+tdone\s+(\S+)\s*$")
LEVEL = re.compile(r"^level\s+(\d+)\s+(\S+)\s*$")


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"not a number in '{line.strip()}'") from None


def logic_level(volts, vdd, name):
    """A logic output read as 0 or 1; a level between the rails is a failure."""
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    raise MeasureError(f"{name} at {volts:g} V is neither low nor high")


def read_log(text, vdd=VDD_TEST):
    """The logic's code and TDONE at the end of the search."""
    found = []
    for line in text.splitlines():
        if match := TCODE_LINE.match(line.strip()):
            bits = [logic_level(number(match[k + 1], line), vdd, TCODE[k]) for k in range(BITS)]
            found.append((int("".join(map(str, bits)), 2), logic_level(number(match[6], line), vdd, "tdone")))
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} codes, not one")
    return found[0]


def read_levels(text):
    """The ladder levels that a sweep deck echoed, by code."""
    return {int(match[1]): number(match[2], line) for line in text.splitlines()
            if (match := LEVEL.match(line.strip()))}


def crossings(times, values, level):
    """Times where values pass level, as (time, rising), interpolated."""
    found = []
    for k in range(len(times) - 1):
        low, high = values[k] < level, values[k + 1] < level
        if low != high:
            share = (level - values[k]) / (values[k + 1] - values[k])
            found.append((times[k] + share * (times[k + 1] - times[k]), low))
    return found


def clock_edge_before(clock, at):
    """The last rising TCLK edge before time at; an output of the logic must follow one closely."""
    edge = max((t for t in clock if t <= at), default=None)
    if edge is None or at - edge > CLOCK_TO_OUT:
        raise MeasureError(f"no rising TCLK edge just before {1e6 * at:.4f} us")
    return edge


def search_steps(wave, vdd=VDD_TEST):
    """The search's (trial code, tripped) steps read off the analog ports, the time TDONE rose and
    the steps' start times.
    A step runs from TCLR's fall to its next rise (the last one to TDONE's rise), and both follow a
    rising TCLK edge. The logic takes OTP into its synchroniser at the fifth rising edge after TCLR
    falls and keeps or clears the bit at the seventh, so the trial on TD4-TD0 and the decision are
    read at the fifth: a trip after it is one that the logic never sees."""
    times = column(wave, "time")
    clock = [t for t, rising in crossings(times, column(wave, "tclk"), 0.5 * vdd) if rising]
    edges_clr = crossings(times, column(wave, "tclr"), 0.5 * vdd)
    done = [t for t, rising in crossings(times, column(wave, "tdone"), 0.5 * vdd) if rising]
    if len(done) != 1:
        raise MeasureError(f"TDONE rose {len(done)} times, not once")
    falls = [t for t, rising in edges_clr if not rising]
    rises = [t for t, rising in edges_clr if rising]
    if len(falls) != BITS:
        raise MeasureError(f"the search made {len(falls)} steps, not {BITS}")
    otp = column(wave, "otp")
    steps = []
    for k, start in enumerate(falls):
        end = next((t for t in rises if t > start), None) if k < BITS - 1 else done[0]
        if end is None or end <= start or (k < BITS - 1 and end > falls[k + 1]):
            raise MeasureError(f"step {k} has no end")
        first, last = clock_edge_before(clock, start), clock_edge_before(clock, end)
        inside = [t for t in clock if first < t <= last]
        if len(inside) != STEP_EDGES:
            raise MeasureError(f"step {k} holds {len(inside)} rising TCLK edges, not {STEP_EDGES}")
        at = inside[CAPTURE_EDGE - 1]
        bits = [logic_level(value_at(times, column(wave, name), at), vdd, name) for name in TD]
        steps.append((int("".join(map(str, bits)), 2), value_at(times, otp, at) > BRIDGE_LEVEL))
    return steps, done[0], falls


def logic_search(folder, text):
    """The logic's code, held against a search from the MSB on the decisions that the ports show."""
    code, tdone = read_log(text)
    if not tdone:
        raise MeasureError("the search ended with TDONE low")
    steps, done_at, starts = search_steps(read_table(os.path.join(folder, "trim_search.dat")))
    if sar(steps) != code:
        raise MeasureError(f"the logic gave code {code}, its steps give {sar(steps)}")
    return code, done_at, starts


def analyse(folder, code, done_at, text, corner_vdd, sample, records=False):
    """Figures of the found code's sweeps; text is their log."""
    path = lambda name: os.path.join(folder, name)
    levels = read_levels(text)
    figures = {"code": code, "done_us": 1e6 * done_at}
    if sample:
        found = first_trip(read_table(path("trim_up.dat")), corner_vdd, SAMPLE_UP[:2], stops=True)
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


def gap_figures(clean, gap_text):
    """The clean search's code and the gapped search's end: a TDONE there must come with the clean
    code, so code_miss is their difference when TDONE is high and 0 when it is low."""
    code, done = read_log(gap_text)
    return {"clean_code": clean, "gap_code": code, "gap_done": done, "code_miss": done * abs(code - clean)}


def analyse_steps(folder, text):
    levels = read_levels(text)
    if sorted(levels) != list(range(CODES)):
        raise MeasureError("the log lacks the ladder level of some code")
    rate = closing_rate(read_table(os.path.join(folder, "trim_rate.dat")))
    figures = code_steps([levels[k] for k in range(CODES)], rate)
    figures["rate_mv_k"] = 1e3 * rate
    return figures


# COMMAND LINE

def ngspice(folder, name, text):
    """Runs one deck in folder; its log's text."""
    run, log_path = os.path.join(folder, f"{name}.run.sp"), os.path.join(folder, f"{name}.log")
    with open(run, "w") as handle:
        handle.write(text)
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", run], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|interrupted due to error|timestep too small", text):
        raise MeasureError(f"{name}.run.sp failed: see {name}.log")
    return text


def compile_logic(folder):
    logic = os.path.join(os.path.abspath(folder), "nentsd_trim.vvp")
    built = subprocess.run(["iverilog", "-g2012", "-o", logic, RTL], capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasureError(f"iverilog failed on {RTL}: {built.stderr.strip()}")
    return logic


def main(argv):
    mode = argv[1] if len(argv) == 2 else ""
    if len(argv) > 2 or mode not in ("", "steps", "records", "gap"):
        raise MeasureError("usage: trim.py [steps | records | gap]")
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    sample = os.environ.get("SIGNOFF_SEED", "") != ""
    if mode == "steps":
        figures = analyse_steps(folder, ngspice(folder, "trim", steps_deck(header, netlist)))
    else:
        logic = compile_logic(folder)
        code, done_at, starts = logic_search(folder, ngspice(folder, "trim_search", search_deck(header, netlist, logic)))
        if mode == "gap":
            gap_text = ngspice(folder, "trim_gap", search_deck(header, netlist, logic, starts[1] + GAP_INTO))
            figures = gap_figures(code, gap_text)
            figures["gap_at_us"] = 1e6 * (starts[1] + GAP_INTO)
        else:
            text = ngspice(folder, "trim_sweep", sweep_deck(header, netlist, code, corner_vdd, sample, mode == "records"))
            figures = analyse(folder, code, done_at, text, corner_vdd, sample, mode == "records")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
