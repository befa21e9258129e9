import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, derate, edges, otp, read_table, value_at  # noqa: E402

T0 = 130.0          # C, centre of the fits around the trip (the model's T0)
TK0 = 273.15
T_SINK = 27.0       # C, centre of the sink fit
IX_FIT = 0.5e-6     # A, Ix of core.sp (twice its iitr, at code 10000), out of the ladder top
IEX_FIT = 1.25e-6   # A, the second Iex of sink.sp
IREF_FIT = 10e-6    # A, IREF of sink.sp and whole.sp
IEX_MIN = 0.1e-6    # A, Iex above which the derating fit reads the follower as linear
DECKS = ("core", "sink", "whole")
BITS = 5
MID = 0b10000       # the untrimmed code, that of every deck without a code of its own
ENDS = (0b00000, 0b11111)   # core.sp's codes for the DAC fit
CODES = (0b10000, 0b01000, 0b11000)   # the codes held against the whole circuit
WINDOW_C = 2.5      # C either side of the model's trip: the whole circuit's window at each code
WINDOW_STEP = 0.25  # C, its grid
MODEL_SWEEP = (90.0, 150.0, 0.05)     # C, the model's rising sweep at each code, from below every release


# LEAST SQUARES

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    n = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(n)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise MeasureError("singular fit")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, n):
            share = rows[r][col] / rows[col][col]
            for c in range(col, n + 1):
                rows[r][c] -= share * rows[col][c]
    x = [0.0] * n
    for r in range(n - 1, -1, -1):
        x[r] = (rows[r][n] - sum(rows[r][c] * x[c] for c in range(r + 1, n))) / rows[r][r]
    return x


def lstsq(basis, ys):
    """Coefficients c minimising sum (y - sum c_j basis_j)^2; basis is one list of values a term.
    Each term is scaled to unit size first, so volts, amps and kelvins mix without losing digits."""
    if not basis or any(len(b) != len(ys) for b in basis) or len(ys) < len(basis):
        raise MeasureError("too few points for the fit")
    scales = [max(abs(v) for v in b) or 1.0 for b in basis]
    scaled = [[v / s for v in b] for b, s in zip(basis, scales)]
    normal = [[sum(p * q for p, q in zip(bi, bj)) for bj in scaled] for bi in scaled]
    right = [sum(p * y for p, y in zip(bi, ys)) for bi in scaled]
    return [c / s for c, s in zip(solve(normal, right), scales)]


def line(xs, ys):
    """Slope and intercept of the least-squares line, and the largest residual."""
    slope, intercept = lstsq([list(xs), [1.0] * len(xs)], ys)
    worst = max(abs(y - slope * x - intercept) for x, y in zip(xs, ys))
    return slope, intercept, worst


# FITS

def crossing(xs, ys, level):
    """First x where ys crosses level going up, interpolated linearly."""
    for k in range(len(xs) - 1):
        if ys[k] < level <= ys[k + 1]:
            return xs[k] + (level - ys[k]) / (ys[k + 1] - ys[k]) * (xs[k + 1] - xs[k])
    raise MeasureError(f"no rising crossing of {level:g}")


def fit_core(table, trip_table, ix=IX_FIT, t0=T0):
    """VP, Ih, Il, the ladder, the comparator's offset and Rdeg, from core.sp's two sweeps.

    VP = AP Tk + BP; Ih = AH Tk + BH; Il = AL Tk + BL; VBE3 = VBE0 - SBE (T - T0); Ron, Rth and Rdeg = R0 + R1 (T - T0),
    all from the sweep with the comparator held cleared. The comparator trips (trip_table, OK high)
    between two points of its grid; VOS_CMP is VP - V(IX) half-way between them. VP - VON = VOS_DER
    + Iex Rdeg wherever Iex exceeds IEX_MIN."""
    temps = column(table, "temp-sweep")
    if len(temps) < 3 or temps[1] <= temps[0]:
        raise MeasureError("core fit needs a rising temperature sweep")
    vp, von, vix = column(table, "vp"), column(table, "von"), column(table, "vix")
    ve3, ih, iex = column(table, "ve3"), column(table, "ih"), column(table, "iex")
    il = column(table, "il")
    if min(ih) <= 0 or min(il) <= ix:
        raise MeasureError("core fit: no Ih into the ladder, or Il not above Ix")
    kelvin = [t + TK0 for t in temps]
    dt = [t - t0 for t in temps]
    ladder = [a + b - ix for a, b in zip(il, ih)]
    p = {}
    p["AP"], p["BP"], res_vp = line(kelvin, vp)
    p["AH"], p["BH"], _ = line(kelvin, ih)
    p["AL"], p["BL"], _ = line(kelvin, il)
    slope, p["VBE0"], res_vbe = line(dt, ve3)
    p["SBE"] = -slope
    p["RON1"], p["RON0"], _ = line(dt, [(a - b) / i for a, b, i in zip(von, ve3, ladder)])
    p["RTH1"], p["RTH0"], _ = line(dt, [(a - b) / i for a, b, i in zip(vix, von, ladder)])
    trip_temps, flag = column(trip_table, "temp-sweep"), column(trip_table, "otp")
    vdd = column(trip_table, "vddn")
    up = [k for k in edges(flag, vdd[0]) if flag[k] > 0.5 * vdd[0]]
    if len(trip_temps) < 2 or trip_temps[1] <= trip_temps[0] or flag[0] > 0.5 * vdd[0] or not up:
        raise MeasureError("core fit: the comparator does not trip inside its rising sweep")
    decision = 0.5 * (trip_temps[up[0] - 1] + trip_temps[up[0]])
    p["VOS_CMP"] = value_at(temps, [a - b for a, b in zip(vp, vix)], decision)
    ks = [k for k, i in enumerate(iex) if i > IEX_MIN]
    if len(ks) < 3:
        raise MeasureError("core fit: no derating current above 0.1 uA")
    p["VOS_DER"], p["RDEG0"], p["RDEG1"] = lstsq(
        [[1.0] * len(ks), [iex[k] for k in ks], [iex[k] * dt[k] for k in ks]],
        [vp[k] - von[k] for k in ks])
    if p["RDEG0"] <= 0 or p["RTH0"] <= 0 or p["RON0"] <= 0 or p["AP"] <= 0:
        raise MeasureError("core fit: a resistance or the PTAT slope came out negative")
    checks = {"block_trip_c": decision, "vp_res_mv": 1e3 * res_vp, "vbe_res_mv": 1e3 * res_vbe}
    return p, checks


def fit_dac(core, ends, half, params, ix=IX_FIT, t0=T0):
    """RE3 and two checks of the trim DAC, from core.sp's sweeps at codes 00000 and 11111 (ends, by
    code) and in trim mode at 10000 (half), all on one grid of temperatures.

    The ladder current is (VON - VBE3) / Ron, with Ron from fit_core. RE3 is the change of VBE3 over
    that of the ladder current between the two codes. dac_unit_pct compares the DAC's unit (Il + Ih
    less the ladder current, a code step) with ix / 16, and half_lsb is trim mode's step of the ladder
    top in units. Each is the mean over the temperatures."""
    if sorted(ends) != sorted(ENDS):
        raise MeasureError(f"DAC fit: sweeps at codes {sorted(ends)}, not {sorted(ENDS)}")
    low, high = ends[ENDS[0]], ends[ENDS[1]]
    temps = column(low, "temp-sweep")
    if len(temps) < 2 or column(high, "temp-sweep") != temps or column(half, "temp-sweep") != temps:
        raise MeasureError("DAC fit: the code sweeps differ or are short")
    base_temps = column(core, "temp-sweep")
    steps = ENDS[1] - ENDS[0]
    re3, unit, share = [], [], []
    for k, t in enumerate(temps):
        ron = params["RON0"] + params["RON1"] * (t - t0)
        ladder = {code: (column(table, "von")[k] - column(table, "ve3")[k]) / ron for code, table in ends.items()}
        moved = ladder[ENDS[0]] - ladder[ENDS[1]]
        span = column(low, "vix")[k] - column(high, "vix")[k]
        if moved <= 0 or span <= 0:
            raise MeasureError(f"DAC fit: code 11111 does not lower the ladder at {t:g} C")
        re3.append((column(low, "ve3")[k] - column(high, "ve3")[k]) / moved)
        sunk = [column(ends[code], "il")[k] + column(ends[code], "ih")[k] - ladder[code] for code in ENDS]
        unit.append((sunk[1] - sunk[0]) / steps)
        mid = value_at(base_temps, column(core, "vix"), t)
        share.append((mid - column(half, "vix")[k]) / (span / steps))
    p = {"RE3": sum(re3) / len(re3)}
    if p["RE3"] <= 0:
        raise MeasureError("DAC fit: VBE3 does not fall with the ladder current")
    checks = {"dac_unit_pct": 100.0 * (sum(unit) / len(unit) / (ix / 16) - 1.0),
              "half_lsb": sum(share) / len(share)}
    return p, checks


def fit_sink(tables, iex=IEX_FIT, iref=IREF_FIT, t_ix=T0):
    """Set current and range ratio of each range, and Ix, from sink.sp's four sweeps.

    tables: {"hi_0", "hi_1", "lo_0", "lo_1"}, range and Iex (0 or iex). N = (I(0) - I(iex)) / iex,
    fitted as N (1 + D1 dT); I(0) as I0 (1 + C1 dT + C2 dT^2), dT = T - 27 C. KX = Ix / IREF at t_ix."""
    p = {}
    for name in ("hi", "lo"):
        base, derated = tables[f"{name}_0"], tables[f"{name}_1"]
        temps = column(base, "temp-sweep")
        if column(derated, "temp-sweep") != temps or len(temps) < 4:
            raise MeasureError(f"sink fit: the {name} sweeps differ or are short")
        i0, i1 = column(base, "iled"), column(derated, "iled")
        if min(i0) <= 0 or min(a - b for a, b in zip(i0, i1)) <= 0:
            raise MeasureError(f"sink fit: {name} current does not fall with Iex")
        dt = [t - T_SINK for t in temps]
        ratio = [(a - b) / iex for a, b in zip(i0, i1)]
        slope, n27, _ = line(dt, ratio)
        c0, c1, c2 = lstsq([[1.0] * len(dt), dt, [d * d for d in dt]], i0)
        key = name.upper()
        p[f"N_{key}"], p[f"D1_{key}"] = n27, slope / n27
        p[f"I0_{key}"], p[f"C1_{key}"], p[f"C2_{key}"] = c0, c1 / c0, c2 / c0
    temps = column(tables["hi_0"], "temp-sweep")
    p["KX"] = value_at(temps, column(tables["hi_0"], "ix"), t_ix) / iref
    if not 0 < p["KX"] < 1:
        raise MeasureError("sink fit: Ix out of range")
    return p


# THE MODEL IN ICARUS

def run_model(params, folder, root, range_hi, vdd, out, sweeps, code=MID):
    """Compile model/sweep_tb.sv with the fit and run it at a trim code over sweeps [(from, to, step),
    ...] (one or two, the second continuing from the first's state); return the table it wrote."""
    folder = os.path.abspath(folder)
    image = os.path.join(folder, "sweep.vvp")
    command = ["iverilog", "-g2012", "-s", "nentsd_sweep", "-o", image]
    for name, value in sorted(params.items()):
        command += ["-P", f"nentsd_sweep.{name}={value:.12g}"]
    command += [os.path.join(root, "model", "sweep_tb.sv"), os.path.join(root, "model", "nentsd.sv")]
    subprocess.run(command, check=True)
    args = ["vvp", "-n", image, f"+out={out}", f"+range={range_hi}", f"+vdd={vdd:g}",
            f"+iref={IREF_FIT:g}", f"+code={code}"]
    (a, b, step), rest = sweeps[0], sweeps[1:]
    args += [f"+from={a:g}", f"+to={b:g}", f"+step={step:g}"]
    if rest:
        args += [f"+from2={rest[0][0]:g}", f"+to2={rest[0][1]:g}"]
    with open(os.path.join(folder, out + ".log"), "w") as log:
        subprocess.run(args, cwd=folder, check=True, stdout=log, stderr=subprocess.STDOUT)
    return read_table(os.path.join(folder, out))


def split(table):
    """The rising and the falling part of a two-way sweep (the turning point is in both)."""
    temps = column(table, "temp")
    turn = max(range(len(temps)), key=lambda k: temps[k])
    rising = {name: values[:turn + 1] for name, values in table.items()}
    falling = {name: values[turn + 1:] for name, values in table.items()}
    for part in (rising, falling):
        part["temp-sweep"] = part.pop("temp")
    return rising, falling


# COMPARISON

def rising_trip(table, vdd, what):
    """Trip of a rising sweep that starts released: the flag's crossing of vdd / 2, interpolated
    between the last point low and the first high."""
    temps, flag = column(table, "temp-sweep"), column(table, "otp")
    if len(temps) < 2 or any(b <= a for a, b in zip(temps, temps[1:])):
        raise MeasureError(f"{what}: not a rising sweep")
    if flag[0] > 0.5 * vdd:
        raise MeasureError(f"{what}: tripped already at {temps[0]:g} C")
    try:
        return crossing(temps, flag, 0.5 * vdd)
    except MeasureError:
        raise MeasureError(f"{what}: no trip by {temps[-1]:g} C") from None


def window(trip, half=WINDOW_C, step=WINDOW_STEP):
    """First and last point of a whole-circuit window about trip, on a grid of step."""
    start = math.floor((trip - half) / step) * step
    return start, start + 2 * half


def trim_compare(whole, model):
    """Largest |model - whole| trip over the codes, with each code's two trips; both {code: C}."""
    if not whole or sorted(whole) != sorted(model):
        raise MeasureError(f"codes differ: whole circuit {sorted(whole)}, model {sorted(model)}")
    figures = {"trim_trip_err_c": max(abs(model[code] - whole[code]) for code in whole)}
    for code in sorted(whole):
        figures[f"whole_trip_{code:0{BITS}b}_c"] = whole[code]
        figures[f"model_trip_{code:0{BITS}b}_c"] = model[code]
    return figures


def join(*tables):
    """One rising sweep from tables that follow each other."""
    joined = {}
    for table in tables:
        for name, values in table.items():
            joined.setdefault(name, []).extend(values)
    temps = column(joined, "temp-sweep")
    if any(b <= a for a, b in zip(temps, temps[1:])):
        raise MeasureError("the whole-circuit sweeps do not rise one after the other")
    return joined


def compare(whole, model, vdd, margin=2.0):
    """Trip error, and the largest LED current difference from the first whole-circuit point to
    `margin` C below its trip, as a share of its I(27); both tables rise."""
    wt, wi, wf = column(whole, "temp-sweep"), column(whole, "iled"), column(whole, "otp")
    mt, mi, mf = column(model, "temp-sweep"), column(model, "iled"), column(model, "otp")
    if wt[0] > -40.0 or mt[0] > wt[0] or mt[-1] < wt[-1]:
        raise MeasureError("the model must cover the whole circuit's sweep, from -40 C")
    whole_up = [k for k in edges(wf, vdd) if wf[k] > 0.5 * vdd]
    if wf[0] > 0.5 * vdd or not whole_up:
        raise MeasureError("the whole circuit does not trip inside its sweep")
    model_up = [k for k in edges(mf, vdd) if mf[k] > 0.5 * vdd]
    if mf[0] > 0.5 * vdd or not model_up:
        raise MeasureError("the model does not trip inside its sweep")
    trip_w, trip_m = wt[whole_up[0]], mt[model_up[0]]
    room = value_at(wt, wi, 27.0)
    if room <= 0:
        raise MeasureError("no whole-circuit current at 27 C")
    held = [k for k, t in enumerate(wt) if t <= trip_w - margin]
    worst = max(abs(value_at(mt, mi, wt[k]) - wi[k]) for k in held)
    return {"trip_err_c": abs(trip_m - trip_w), "isink_err_pct": 100.0 * worst / room,
            "whole_trip_c": trip_w, "whole_i27_ma": 1e3 * room}


# COMMAND LINE

def compose(name, root, header, netlist, folder, control=()):
    """A run deck: the bench's title line, the corner's header and cells, then the bench, with
    control lines put in front of its closing .end."""
    with open(os.path.join(root, "benches", "model", f"{name}.sp")) as handle:
        title, *body = handle.read().splitlines()
    if control:
        if not body or body[-1].strip().lower() != ".end":
            raise MeasureError(f"{name}.sp does not close with .end")
        body = body[:-1] + list(control) + body[-1:]
    path = os.path.join(folder, f"{name}.run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n")
    return path


def code_lines(code):
    """Control lines that put a code on the trim inputs, whose sources are their inputs inverted."""
    return [f"alter vtd{k} dc = " + ("0" if code >> k & 1 else "$&vhigh") for k in range(BITS - 1, -1, -1)]


def codes_control(trips):
    """codes.sp's control section: a rising window about the model's trip at each code."""
    lines = [".control", "optran 0 0 0 2u 40u 0", "set wr_singlescale", "set wr_vecnames", "save v(otp)",
             "let vhigh = @vsup[dc]"]
    for code, trip in trips.items():
        start, stop = window(trip)
        lines += [*code_lines(code), f"dc temp {start:g} {stop:g} {WINDOW_STEP:g}", "let otp = v(otp)",
                  f"wrdata codes_{code:0{BITS}b}.dat otp"]
    return lines + [".endc"]


def simulate(name, root, header, netlist, folder, control=()):
    deck = compose(name, root, header, netlist, folder, control)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    if done.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise MeasureError(f"{name}.sp failed: see {name}.log")


def fit(folder):
    """Every parameter and the fit's checks, from the block tables in folder; writes model_params.txt."""
    path = lambda name: os.path.join(folder, name)
    core = read_table(path("core.dat"))
    params, checks = fit_core(core, read_table(path("core_trip.dat")))
    dac, dac_checks = fit_dac(core, {code: read_table(path(f"core_{code:0{BITS}b}.dat")) for code in ENDS},
                              read_table(path("core_half.dat")), params)
    params.update(dac)
    checks.update(dac_checks)
    params.update(fit_sink({key: read_table(path(f"sink_{key}.dat"))
                            for key in ("hi_0", "hi_1", "lo_0", "lo_1")}))
    params["T0"], params["IREF_FIT"] = T0, IREF_FIT
    with open(path("model_params.txt"), "w") as handle:
        for name, value in sorted(params.items()):
            handle.write(f"{name} = {value:.12g}\n")
    return params, checks


def model_trips(params, folder, root, vdd):
    """The model's trip at each of CODES, 10 mA range."""
    trips = {}
    for code in CODES:
        up, _ = split(run_model(params, folder, root, 1, vdd, f"model_{code:0{BITS}b}.dat", [MODEL_SWEEP], code))
        trips[code] = rising_trip(up, vdd, f"the model at code {code:0{BITS}b}")
    return trips


def whole_trips(folder, vdd):
    """The whole circuit's trip at each of CODES, from codes.sp's windows."""
    trips = {}
    for code in CODES:
        name = f"codes_{code:0{BITS}b}.dat"
        trips[code] = rising_trip(read_table(os.path.join(folder, name)), vdd,
                                  f"{name} ({WINDOW_C:g} C either side of the model's trip)")
    return trips


def room_and_rise(table):
    """The 27 C point and the rise from 75 C of a sweep, as the derate bench records them."""
    temps = column(table, "temp-sweep")
    pick = lambda keep: {name: [v for t, v in zip(temps, values) if keep(t)]
                         for name, values in table.items()}
    return pick(lambda t: abs(t - 27.0) < 1e-6), pick(lambda t: t >= 75.0 - 1e-6)


def analyse(folder, root, vdd):
    """The fit, the model's sweeps and the comparisons, from the tables in folder."""
    path = lambda name: os.path.join(folder, name)
    params, checks = fit(folder)
    # the otp bench's sweep (10 mA, -40 to 150 C and back) and the derate bench's grid, 2 mA
    hi_up, hi_down = split(run_model(params, folder, root, 1, vdd, "model_hi.dat",
                                     [(-40.0, 150.0, 0.5), (150.0, -40.0, 0.5)]))
    lo_up, _ = split(run_model(params, folder, root, 0, vdd, "model_lo.dat", [(-40.0, 150.0, 0.5)]))
    hi, lo = derate(*room_and_rise(hi_up), vdd), derate(*room_and_rise(lo_up), vdd)
    switching = otp(hi_up, hi_down, vdd)
    whole = join(read_table(path("whole_low.dat")), read_table(path("whole_high.dat")))
    figures = compare(whole, hi_up, vdd)
    figures["i120_pct"] = max(hi["i120_pct"], lo["i120_pct"])
    figures["i120_hi_pct"], figures["i120_lo_pct"] = hi["i120_pct"], lo["i120_pct"]
    figures["onset_c"] = hi["onset_c"]
    for name in ("trip_c", "release_c", "hyst_c"):
        if name not in switching:
            raise MeasureError(f"the model has no {name}")
        figures[name] = switching[name]
    model, whole = model_trips(params, folder, root, vdd), whole_trips(folder, vdd)
    figures.update(trim_compare(whole, model))
    # the LSB over the 16 codes from 01000 to 11000
    figures["whole_lsb_c"] = (whole[0b01000] - whole[0b11000]) / 16
    figures["model_lsb_c"] = (model[0b01000] - model[0b11000]) / 16
    figures.update(checks)
    return figures


def read_params(path):
    """A model_params.txt that analyse wrote: NAME = value, one a line."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    params = {}
    with open(path) as handle:
        for number, text in enumerate(handle, start=1):
            name, _, value = text.partition("=")
            try:
                params[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not NAME = number") from None
            if not name.strip().isidentifier() or math.isnan(params[name.strip()]):
                raise MeasureError(f"{path}:{number}: not NAME = number")
    if not params:
        raise MeasureError(f"{path}: no parameters")
    return params


def records(runs, root, step=0.1, vdd=1.8):
    """The long record that CI does not afford: trip and release on a fine grid, 10 mA, with each
    corner's fit from a sign-off run's model bench (runs: that run's model_params.txt folders)."""
    for folder in runs:
        params = read_params(os.path.join(folder, "model_params.txt"))
        up, down = split(run_model(params, folder, root, 1, vdd, "model_fine.dat",
                                   [(-40.0, 150.0, step), (150.0, -40.0, step)]))
        figures = otp(up, down, vdd)
        print(f"{os.path.basename(folder)}: " + ", ".join(
            f"{name} = {figures[name]:.4g}" for name in ("trip_c", "release_c", "hyst_c")))


def main():
    if sys.argv[1:2] == ["records"]:
        if len(sys.argv) < 3:
            raise MeasureError("usage: model.py records RUN_FOLDER...")
        records(sys.argv[2:], os.getcwd())
        return
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name in DECKS:
        simulate(name, root, header, netlist, folder)
    params, _ = fit(folder)
    simulate("codes", root, header, netlist, folder, codes_control(model_trips(params, folder, root, vdd)))
    for name, value in analyse(folder, root, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
